set bank [hamor::place mim_bank {unit 2.3 units {1 1 1 1 1} finger_width 1.3 fingers_per_unit 1 plate_width 0.5 plate_length 0.5 divider_length 0.5 divider_segments 1 pulldown_width 0.7 pulldown_length 0.13 ring_width 0.3} 0 0]
hamor::mim_bank_pins $bank
