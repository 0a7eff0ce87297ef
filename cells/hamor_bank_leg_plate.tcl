set bank [hamor::place mim_bank {unit 2.3 units {1 2 4} plate_width 2.2 plate_length 40 divider_length 150 divider_segments 3} 0 0]
hamor::mim_bank_pins $bank
