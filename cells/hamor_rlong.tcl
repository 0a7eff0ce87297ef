set resistors [hamor::place resistor_array {resistors 2 segments 6 grouping series width 1.0 length 20 spacing 0.8 track_width 0.4} 0 0]

foreach {name index} {a1 1 a2 2 b1 3 b2 4} {
    hamor::pin $name metal3 [dict get $resistors ports $name box] $index
}
hamor::pin sub metal1 [dict get $resistors ports sub box] 5
