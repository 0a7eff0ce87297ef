source [file join [file dirname [info script]] hamor_vco_params.tcl]
set tail [hamor::place resistor_array $hamor::vco::tail 0 0]

foreach {name index} {a1 1 a2 2 b1 3 b2 4} {
    hamor::pin $name metal3 [dict get $tail ports $name box] $index
}
hamor::pin sub metal1 [dict get $tail ports sub box] 5
