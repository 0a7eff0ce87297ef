set resistors [hamor::place resistor_array {resistors 3 segments 2 grouping parallel width 1.0 length 4.0 dummies 2 order ABCCBA track_width 0.5} 0 0]

foreach {name index} {a1 1 a2 2 b1 3 b2 4 c1 5 c2 6} {
    hamor::pin $name metal3 [dict get $resistors ports $name box] $index
}
hamor::pin sub metal1 [dict get $resistors ports sub box] 7
