namespace import ::tcltest::*

test union-order {the union takes the least and greatest edges in either order} -body {
    list [hamor::union {0 1 4 5} {-1 2 3 6}] [hamor::union {-1 2 3 6} {0 1 4 5}]
} -result {{-1 1 4 6} {-1 1 4 6}}

test union-empty {an empty box leaves the other} -body {
    list [hamor::union {} {1 2 3 4}] [hamor::union {1 2 3 4} {}]
} -result {{1 2 3 4} {1 2 3 4}}

test snap-grid {values snap to the 5 nm grid} -body {
    list [hamor::snap 1.2024] [hamor::snap 1.2026] [hamor::snap -0.0026]
} -result {1.200 1.205 -0.005}

test grow-box {a box grown on every side} -body {
    hamor::grow {0 0 1 2} 0.5
} -result {-0.500 -0.500 1.500 2.500}

test mirrored-two {two resistors of two segments} -body {
    hamor::resistor_array_mirrored 2 2
} -result ABBA

test mirrored-three {three resistors of three segments} -body {
    hamor::resistor_array_mirrored 3 3
} -result ABCCBAABC

test nets-series {two series segments per resistor: bottoms are the terminals, tops the links} -body {
    set heads [hamor::resistor_array_nets ABBA series]
    lmap index {0 1 2 3} {
        list [dict get $heads $index bottom] [dict get $heads $index top]
    }
} -result {{a1 a_1} {b1 b_1} {b2 b_1} {a2 a_1}}

test nets-series-three {three series segments: the chain ends at a top} -body {
    set heads [hamor::resistor_array_nets ABBAAB series]
    lmap index {0 3 4} {
        list [dict get $heads $index bottom] [dict get $heads $index top]
    }
} -result {{a1 a_1} {a_2 a_1} {a_2 a2}}

test nets-parallel {parallel segments share both terminals} -body {
    set heads [hamor::resistor_array_nets ABCCBA parallel]
    lsort -unique [lmap index {0 1 2 3 4 5} {
        list [dict get $heads $index bottom] [dict get $heads $index top]
    }]
} -result {{a1 a2} {b1 b2} {c1 c2}}
