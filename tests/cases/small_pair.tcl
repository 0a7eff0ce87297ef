set pair [hamor::place pair {device sg13_lv_pmos width 2 fingers 8 rows 2} 0 0]

hamor::pair_pins $pair well
