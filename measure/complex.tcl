# complex numbers as {real imaginary}

# the real and imaginary parts of two operands, checked
proc measure::complex_parts {procedure a b} {
    foreach value [list $a $b] {
        if {[catch {llength $value} count] || $count != 2
                || ![finite [lindex $value 0]] || ![finite [lindex $value 1]]} {
            error "$procedure: '$value' is not a finite real and imaginary part"
        }
    }
    list {*}$a {*}$b
}

proc measure::complex_add {a b} {
    lassign [complex_parts complex_add $a $b] ar ai br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc measure::complex_subtract {a b} {
    lassign [complex_parts complex_subtract $a $b] ar ai br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::complex_multiply {a b} {
    lassign [complex_parts complex_multiply $a $b] ar ai br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::complex_divide {a b} {
    lassign [complex_parts complex_divide $a $b] ar ai br bi
    # whole-number operands would otherwise divide as integers
    set size [expr {double($br * $br + $bi * $bi)}]
    if {$size == 0} {
        error "complex_divide: divisor '$b' is zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc measure::magnitude {value} {
    expr {hypot([lindex $value 0], [lindex $value 1])}
}

# A x = b by Gaussian elimination with partial pivoting, A as a list of rows. A pivot not
# above limit times the largest entry fails with its column in the error code, so that the
# caller can name the unknown.
proc measure::complex_solve {matrix vector limit} {
    need_positive complex_solve limit $limit
    set size [llength $vector]
    if {$size == 0} {
        error "complex_solve: no unknowns"
    }
    if {[llength $matrix] != $size} {
        error "complex_solve: [llength $matrix] rows for $size unknowns"
    }
    set largest 0.0
    set rows {}
    foreach row $matrix value $vector {
        if {[llength $row] != $size} {
            error "complex_solve: a row of [llength $row] entries for $size unknowns"
        }
        foreach entry $row {
            set largest [expr {max($largest, [magnitude $entry])}]
        }
        lappend rows [linsert $row end $value]
    }

    # elimination
    for {set c 0} {$c < $size} {incr c} {
        set chosen $c
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            if {[magnitude [lindex $rows $r $c]] > [magnitude [lindex $rows $chosen $c]]} {
                set chosen $r
            }
        }
        set pivot [magnitude [lindex $rows $chosen $c]]
        if {$pivot <= $limit * $largest} {
            return -code error -errorcode [list MEASURE SINGULAR $c $pivot $largest] [format \
                "complex_solve: column %d's greatest pivot %.3g is not above %g of the largest entry %.3g" \
                $c $pivot $limit $largest]
        }
        if {$chosen != $c} {
            set swapped [lindex $rows $chosen]
            lset rows $chosen [lindex $rows $c]
            lset rows $c $swapped
        }
        for {set r [expr {$c + 1}]} {$r < $size} {incr r} {
            set factor [complex_divide [lindex $rows $r $c] [lindex $rows $c $c]]
            for {set j $c} {$j <= $size} {incr j} {
                lset rows $r $j [complex_subtract [lindex $rows $r $j] \
                    [complex_multiply $factor [lindex $rows $c $j]]]
            }
        }
    }

    # back substitution
    set solution [lrepeat $size {0.0 0.0}]
    for {set c [expr {$size - 1}]} {$c >= 0} {incr c -1} {
        set sum [lindex $rows $c $size]
        for {set j [expr {$c + 1}]} {$j < $size} {incr j} {
            set sum [complex_subtract $sum [complex_multiply [lindex $rows $c $j] [lindex $solution $j]]]
        }
        lset solution $c [complex_divide $sum [lindex $rows $c $c]]
    }
    return $solution
}
