set bank [hamor::place mim_bank {units {1 2 3 4 5 6 7}} 0 0]
hamor::mim_bank_pins $bank
