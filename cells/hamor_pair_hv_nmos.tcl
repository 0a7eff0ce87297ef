set pair [hamor::place pair {device sg13_hv_nmos width 4 length 1.0 fingers 8 rows 2} 0 0]

hamor::pair_pins $pair sub
