namespace eval measure {
    # cmim_core's area capacitance at each cap corner and its perimeter capacitance, which
    # cornerCAP.lib leaves at 40 aF/um at every corner
    variable cmim_area {typ 1.5e-15 bcs 1.35e-15 wcs 1.65e-15}
    variable cmim_perimeter 40e-18
}

# ac and op files

# a complex value from the real(NAME) and imag(NAME) lines of a deck's print
proc measure::phasor {values name} {
    foreach part {real imag} {
        if {![dict exists $values ${part}($name)]} {
            error "phasor: no ${part}($name)"
        }
    }
    list [dict get $values real($name)] [dict get $values imag($name)]
}

# the differential admittance of one state and each bit's plate ratio; ngspice's current
# of a source flows into its positive terminal, so the current into the bank is its negative
proc measure::bank_state {values bits} {
    set drive [complex_subtract [phasor $values v(outp)] [phasor $values v(outn)]]
    set current [complex_subtract [phasor $values i(vn)] [phasor $values i(vp)]]
    set ratios [dict create]
    foreach bit $bits {
        dict set ratios $bit [complex_divide \
            [complex_subtract [phasor $values v(x1.pb${bit}p)] [phasor $values v(x1.pb${bit}n)]] $drive]
    }
    dict create admittance [complex_divide [complex_multiply $current {0.5 0.0}] $drive] ratios $ratios
}

# the model

# the port's admittance in each state is Y0 + sum T_k (1 - b_k), with T_k the admittance
# from outp to bit k's plate and b_k its plate ratio. On an extracted netlist the wiring
# between the plates moves the other bits' ratios when a bit switches, so a state's row
# holds every bit's ratio in that state.
proc measure::bank_row {ratios bits} {
    set row {{1.0 0.0}}
    foreach bit $bits {
        lappend row [complex_subtract {1.0 0.0} [dict get $ratios $bit]]
    }
    return $row
}

# Y0 and each T_k from all off and each bit on alone
proc measure::bank_model {states bits limit} {
    set matrix {}
    set vector {}
    foreach code [concat 0 [lmap bit $bits {expr {1 << $bit}}]] {
        if {![dict exists $states $code]} {
            error "bank_model: no state of code $code"
        }
        lappend matrix [bank_row [dict get $states $code ratios] $bits]
        lappend vector [dict get $states $code admittance]
    }
    try {
        set solution [complex_solve $matrix $vector $limit]
    } trap {MEASURE SINGULAR} {- options} {
        lassign [lrange [dict get $options -errorcode] 2 end] column pivot largest
        set part [expr {$column == 0 ? "the fixed part" : "bit [lindex $bits $column-1]"}]
        error [format "bank_model: the states do not fix %s, whose pivot %.3g is not above %g of the largest entry %.3g" \
            $part $pivot $limit $largest]
    }
    set tops [dict create]
    foreach bit $bits top [lrange $solution 1 end] {
        dict set tops $bit $top
    }
    dict create fixed [lindex $solution 0] tops $tops
}

proc measure::bank_admittance {model ratios} {
    set admittance [dict get $model fixed]
    dict for {bit top} [dict get $model tops] {
        set admittance [complex_add $admittance \
            [complex_multiply $top [complex_subtract {1.0 0.0} [dict get $ratios $bit]]]]
    }
    return $admittance
}

# the model's miss at a state that it was not solved from, as a fraction of the admittance
proc measure::bank_residual {model state limit} {
    need_positive bank_residual limit $limit
    set admittance [dict get $state admittance]
    set size [magnitude $admittance]
    if {$size == 0} {
        error "bank_residual: the admittance is zero"
    }
    set miss [magnitude [complex_subtract [bank_admittance $model [dict get $state ratios]] $admittance]]
    set residual [expr {$miss / $size}]
    if {$residual > $limit} {
        error [format "bank_residual: the model misses the admittance by %.4g of it, more than %g" \
            $residual $limit]
    }
    return $residual
}

# one bit

proc measure::quality {procedure admittance} {
    lassign $admittance conductance susceptance
    if {$conductance <= 0 || $susceptance <= 0} {
        error "$procedure: admittance $conductance + j $susceptance S is not a lossy capacitance"
    }
    expr {$susceptance / $conductance}
}

# susceptance over conductance with either sign
proc measure::susceptance_ratio {procedure name admittance} {
    lassign $admittance conductance susceptance
    if {$conductance == 0} {
        error "$procedure: $name $conductance + j $susceptance S has no conductance"
    }
    expr {double($susceptance) / $conductance}
}

# a bit from its top admittance T and its plate ratios all off and alone on, with the step
# between those two states read from the port without the model
proc measure::bank_bit {omega top all_off bit_on ratio_off ratio_on} {
    need_positive bank_bit omega $omega
    lassign [complex_divide $top [list 0.0 $omega]] half imaginary
    if {$half <= 0} {
        error "bank_bit: C_top / 2 is $half + j $imaginary F, its real part not above zero"
    }
    set on [complex_multiply $top [complex_subtract {1.0 0.0} $ratio_on]]
    set off [complex_multiply $top [complex_subtract {1.0 0.0} $ratio_off]]
    set series [lindex [complex_divide {1.0 0.0} $on] 0]
    if {$series <= 0} {
        error "bank_bit: the on state's series resistance $series ohm is not above zero"
    }
    set step [complex_subtract $bit_on $all_off]
    dict create capacitance [expr {2 * $half}] top_phase [expr {$imaginary / $half}] \
        c_on [expr {[lindex $on 1] / $omega}] c_off [expr {[lindex $off 1] / $omega}] \
        q_on [quality bank_bit $on] q_off [quality bank_bit $off] series $series \
        step [expr {[lindex $step 1] / $omega}] step_q [susceptance_ratio bank_bit step $step]
}

# hand values

# from a deck's ".lib .../cornerCAP.lib cap_wcs", with or without _mismatch or _stat
proc measure::cap_corner {text} {
    set found [regexp -all -inline -line -nocase {^\s*\.lib\s+\S*cornerCAP\.lib\s+(\S+)} $text]
    if {[llength $found] != 2} {
        error "cap_corner: the deck names cornerCAP.lib [expr {[llength $found] / 2}] times, not once"
    }
    set section [string tolower [lindex $found 1]]
    if {![regexp {^cap_(typ|bcs|wcs)(_mismatch|_stat)?$} $section - corner]} {
        error "cap_corner: section '$section' of cornerCAP.lib is not cap_typ, cap_bcs or cap_wcs"
    }
    return $corner
}

# the model's temperature coefficients move a unit by under 0.05 % from -40 to 125 C and
# are left out
proc measure::cmim_hand {width length corner} {
    variable cmim_area
    variable cmim_perimeter
    need_positive cmim_hand width $width
    need_positive cmim_hand length $length
    if {![dict exists $cmim_area $corner]} {
        error "cmim_hand: corner '$corner' is not one of [join [dict keys $cmim_area] {, }]"
    }
    expr {[dict get $cmim_area $corner] * $width * $length + $cmim_perimeter * 2 * ($width + $length)}
}

proc measure::hand_ratio {value hand band} {
    need_finite hand_ratio value $value
    need_positive hand_ratio hand $hand
    need_positive hand_ratio band $band
    set ratio [expr {$value / $hand}]
    if {abs($ratio - 1) > $band} {
        error [format "hand_ratio: %.4g is %.4f of the hand value %.4g, outside 1 +- %g" \
            $value $ratio $hand $band]
    }
    return $ratio
}

# the switch pair's DC case, v(ra) over v(rc) with the current through both
proc measure::on_resistance {values limit} {
    foreach name {v(ra) v(rc) i(vra) i(vrc)} {
        if {![dict exists $values $name]} {
            error "on_resistance: no $name"
        }
    }
    set current [expr {-[dict get $values i(vra)]}]
    set returned [dict get $values i(vrc)]
    if {$current <= 0} {
        error "on_resistance: the current $current A into the pair is not above zero"
    }
    if {abs($current - $returned) > $limit * $current} {
        error "on_resistance: $current A flows in and $returned A out, more than [expr {100 * $limit}] % apart"
    }
    set drop [expr {[dict get $values v(ra)] - [dict get $values v(rc)]}]
    if {$drop <= 0} {
        error "on_resistance: the drop $drop V is not above zero"
    }
    expr {$drop / $current}
}

# extremes

# the key and value of the least or greatest, the first of equal values
proc measure::least {values} {
    extreme least $values <
}

proc measure::greatest {values} {
    extreme greatest $values >
}

proc measure::extreme {procedure values order} {
    if {[dict size $values] == 0} {
        error "$procedure: no values"
    }
    dict for {key value} $values {
        need_finite $procedure $key $value
        if {![info exists best] || [::tcl::mathop::$order $value $best]} {
            set best $value
            set chosen $key
        }
    }
    list $chosen $best
}

# switch voltages

# the greatest abs(Vgs), abs(Vgd) and abs(Vds) of a switch, each as value and time
proc measure::switch_peaks {times drain gate source args} {
    set bulk [lrepeat [llength $times] 0.0]
    set peaks [terminal_peaks $times $drain $gate $source $bulk nmos {*}$args]
    dict filter $peaks key vgs vgd vds
}

# the change of a plate's mean between the last window of periods and the window that
# ends gap periods earlier
proc measure::plate_drift {times values period window gap} {
    need_positive plate_drift period $period
    need_positive plate_drift window $window
    need_positive plate_drift gap $gap
    need_series plate_drift $times $values
    set end [lindex $times end]
    set first [expr {$end - ($gap + $window) * $period}]
    if {$first < [lindex $times 0]} {
        error "plate_drift: the record starts at [lindex $times 0] s, after $first s,\
            [expr {$gap + $window}] periods before its end"
    }
    set means {}
    foreach stop [list [expr {$end - $gap * $period}] $end] {
        lassign [samples_between $times [expr {$stop - $window * $period}] $stop $values] \
            window_times window_values
        lappend means [mean $window_times $window_values]
    }
    expr {[lindex $means 1] - [lindex $means 0]}
}
