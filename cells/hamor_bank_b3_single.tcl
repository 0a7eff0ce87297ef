set bank [hamor::place mim_bank {unit 3.6 units {1 2 4} switch single} 0 0]
hamor::mim_bank_pins $bank
