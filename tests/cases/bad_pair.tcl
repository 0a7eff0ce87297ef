set pair [hamor::place pair {device sg13_lv_pmos width 2 fingers 143 rows 1} 0 0]
