set bank [hamor::place mim_bank {unit 5.0 units {1 2} ring 2 finger_width 2.5 fingers_per_unit 1 length 0.45 plate_width 0.6 plate_length 10 divider_length 60 divider_segments 3 pulldown_width 0.7 pulldown_length 0.2} 0 0]
hamor::mim_bank_pins $bank
