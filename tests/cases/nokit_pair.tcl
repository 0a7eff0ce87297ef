set pair [hamor::place pair {device nokit_pmos width 2 fingers 8 rows 1} 0 0]
