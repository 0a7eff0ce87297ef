set bank [hamor::place mim_bank {unit 4.1 units {1 1 1 1 1 1} finger_width 1.3 fingers_per_unit 1} 0 0]
hamor::mim_bank_pins $bank
