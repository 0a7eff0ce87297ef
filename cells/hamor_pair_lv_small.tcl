set pair [hamor::place pair {device sg13_lv_pmos width 2 length 0.13 fingers 16 rows 2} 0 0]

hamor::pair_pins $pair well
