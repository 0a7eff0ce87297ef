set pair [hamor::place pair {device sg13_lv_pmos width 2 fingers 8 rows 2} 0 0]

foreach {name index} {da 1 db 2 ga 3 gb 4 sa 5 sb 6} {
    hamor::pin $name metal4 [dict get $pair ports $name box] $index
}
hamor::pin well metal1 [dict get $pair ports bulk box] 7
