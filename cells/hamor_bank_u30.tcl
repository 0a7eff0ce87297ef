set bank [hamor::place mim_bank {unit 30 units {1} switch single finger_width 10 fingers_per_unit 3 length 0.2 plate_width 1.0 plate_length 5 divider_length 15 divider_segments 3 pulldown_width 2 pulldown_length 0.5} 0 0]
hamor::mim_bank_pins $bank
