set pair [hamor::place pair {device sg13_hv_pmos width 5 length 0.5 fingers 12 rows 1 dummy_fingers 1} 0 0]

hamor::pair_pins $pair well
