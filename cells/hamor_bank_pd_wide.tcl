set bank [hamor::place mim_bank {unit 2.3 units {1} plate_length 0.5 pulldown_width 1.7} 0 0]
hamor::mim_bank_pins $bank
