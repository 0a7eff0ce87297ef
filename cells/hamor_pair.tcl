source [file join [file dirname [info script]] hamor_vco_params.tcl]
set pair [hamor::place pair $hamor::vco::pair 0 0]

foreach {name index} {da 1 db 2 ga 3 gb 4 sa 5 sb 6} {
    hamor::pin $name metal4 [dict get $pair ports $name box] $index
}
hamor::pin well metal1 [dict get $pair ports bulk box] 7
