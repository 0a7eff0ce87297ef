set bank [hamor::place mim_bank {unit 2.3 units {1 1 1 1 1} pulldown_length 0.8} 0 0]
hamor::mim_bank_pins $bank
