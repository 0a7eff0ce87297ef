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
