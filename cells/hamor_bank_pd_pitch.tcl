set bank [hamor::place mim_bank {unit 4.1 units {1 2} finger_width 1.3 fingers_per_unit 3 length 0.42 pulldown_width 0.7 pulldown_length 0.42} 0 0]
hamor::mim_bank_pins $bank
