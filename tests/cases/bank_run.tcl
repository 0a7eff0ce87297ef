source [file join [file dirname [file normalize [info script]]] files.tcl]

namespace eval bank_run {
    variable omega 1e10
    variable samples_per_period 8

    # each bit's units per side, its plate ratio on alone and all off, the phase of its top
    # admittance, and the swing of its plates in the transient
    variable bits {
        0 {units 1 on {0.01 0.0099} off {0.75 0.025} phase 0.0 swing 0.70}
        1 {units 2 on {0.01 0.0132} off {0.80 0.010} phase 0.0 swing 0.75}
        2 {units 4 on {0.01 0.0165} off {0.85 0.005} phase 0.0 swing 0.80}
        3 {units 6 on {0.01 0.0110} off {0.85 0.003} phase 0.0 swing 0.85}
        4 {units 13 on {0.01 0.0150} off {0.80 0.004} phase 0.0 swing 0.82}
    }

    # a common-mode current and plate voltage, which the bench must not see
    variable common_current {1e-5 3e-4}
    variable common_plate {0.01 0.002}

    variable defaults {
        unit 20.016e-15 fixed {1e-6 5e-5} coupling {} miss 0.0 bits {} corner cap_typ
        resistance 10.0 returned 1.0 ramp {} window 2 gap 2 periods 5 gate 0.0
    }
}

# T = j w (C / 2)(1 + j phase) with C the bit's units of one side
proc bank_run::top {bit options} {
    variable omega
    set parameters [dict get $options bits $bit]
    set half [expr {$omega * [dict get $parameters units] * [dict get $options unit] / 2}]
    list [expr {-$half * [dict get $parameters phase]}] $half
}

# the bit's own ratio, moved by each other bit that is on and that coupling names
proc bank_run::ratio {bit code options} {
    set state [expr {$code & (1 << $bit) ? "on" : "off"}]
    set ratio [dict get $options bits $bit $state]
    foreach entry [dict get $options coupling] {
        lassign $entry from to shift
        if {$to == $bit && $code & (1 << $from)} {
            set ratio [measure::complex_add $ratio $shift]
        }
    }
    return $ratio
}

proc bank_run::line {name value} {
    format "%s = %.15e\n" $name $value
}

proc bank_run::phasor_lines {name value} {
    lassign $value real imaginary
    return "[line real($name) $real][line imag($name) $imaginary]"
}

# the port's admittance is Y0 + sum T (1 - b), and code 31's is divided by 1 - miss so that
# the model misses it by that fraction
proc bank_run::write_ac {path code options} {
    variable omega
    variable common_current
    variable common_plate
    set admittance [dict get $options fixed]
    set plates {}
    dict for {bit -} [dict get $options bits] {
        set ratio [ratio $bit $code $options]
        set admittance [measure::complex_add $admittance \
            [measure::complex_multiply [top $bit $options] [measure::complex_subtract {1.0 0.0} $ratio]]]
        append plates [phasor_lines v(x1.pb${bit}p) [measure::complex_add $common_plate \
            [measure::complex_multiply $ratio {0.5 0.0}]]]
        append plates [phasor_lines v(x1.pb${bit}m) $common_plate]
        append plates [phasor_lines v(x1.pb${bit}n) [measure::complex_subtract $common_plate \
            [measure::complex_multiply $ratio {0.5 0.0}]]]
    }
    if {$code == 31} {
        set admittance [measure::complex_divide $admittance [list [expr {1 - [dict get $options miss]}] 0.0]]
    }
    set text [line real(frequency) [expr {$omega / (2 * acos(-1))}]]
    append text [phasor_lines v(outp) {0.5 0.0}] [phasor_lines v(outn) {-0.5 0.0}]
    append text [phasor_lines i(vp) [measure::complex_subtract {0.0 0.0} \
        [measure::complex_add $admittance $common_current]]]
    append text [phasor_lines i(vn) [measure::complex_subtract $admittance $common_current]]
    files::write_text $path $text$plates
}

# the off plates at 0.65 V and the on plates at 1 mV, but for pb2n off at 0.64 V in code 0
# and pb1m on at -3 mV in code 31
proc bank_run::write_op {path code} {
    variable bits
    set text {}
    dict for {bit -} $bits {
        foreach plate {p m n} {
            if {$code & (1 << $bit)} {
                set value [expr {$code == 31 && $bit == 1 && $plate eq "m" ? -0.003 : 0.001}]
            } else {
                set value [expr {$code == 0 && $bit == 2 && $plate eq "n" ? 0.64 : 0.65}]
            }
            append text [line v(x1.pb$bit$plate) $value]
        }
    }
    files::write_text $path $text
}

# each p plate at 0.65 V and each n plate at 0.64 V with the bit's swing, the m plates
# still; ramp gives one column a slope that moves its mean by that many volts over the gap
proc bank_run::write_tran {path options} {
    variable omega
    variable samples_per_period
    set bits [dict get $options bits]
    set period [expr {2 * acos(-1) / $omega}]
    set step [expr {$period / $samples_per_period}]
    set count [expr {[dict get $options periods] * $samples_per_period}]
    set slope 0.0
    if {[dict get $options ramp] ne {}} {
        lassign [dict get $options ramp] ramp_column volts
        set slope [expr {$volts / ([dict get $options gap] * $period)}]
    }
    set names [list v(outp) v(outn)]
    dict for {bit -} $bits {
        lappend names v(b$bit)
    }
    dict for {bit -} $bits {
        lappend names v(x1.pb${bit}p) v(x1.pb${bit}m) v(x1.pb${bit}n)
    }
    set text "time $names\n"
    for {set i 0} {$i <= $count} {incr i} {
        set t [expr {$i * $step}]
        set sine [expr {sin(2 * acos(-1) * $i / $samples_per_period)}]
        set row [list $t [expr {0.99 * $sine}] [expr {-0.99 * $sine}]]
        dict for {bit -} $bits {
            lappend row [dict get $options gate]
        }
        dict for {bit parameters} $bits {
            set swing [dict get $parameters swing]
            lappend row [expr {0.65 + $swing * $sine}] 0.65 [expr {0.64 - $swing * $sine}]
        }
        if {$slope != 0} {
            set index [expr {[lsearch -exact $names $ramp_column] + 1}]
            lset row $index [expr {[lindex $row $index] + $slope * $t}]
        }
        append text [join [lmap value $row {format %.12e $value}] " "]\n
    }
    files::write_text $path $text
}

# a bank run folder; options as in defaults, where fixed is Y0, coupling lists the bit that
# switches, the bit whose ratio it moves and by how much, and bits maps a bit to the
# parameters that it changes
proc bank_run::write_folder {folder args} {
    variable omega
    variable bits
    variable defaults
    set options [dict merge $defaults $args]
    set merged $bits
    dict for {bit change} [dict get $options bits] {
        dict set merged $bit [dict merge [dict get $merged $bit] $change]
    }
    dict set options bits $merged
    file delete -force $folder
    file mkdir $folder

    set sizes "unit_side_um = 3.6\n"
    dict for {bit parameters} $merged {
        append sizes "units_b$bit = [dict get $parameters units]\n"
    }
    append sizes "dc_bit = 4\namplitude = 1.98\n"
    append sizes [format "frequency = %.15e\n" [expr {$omega / (2 * acos(-1))}]]
    foreach name {periods window gap} {
        append sizes "$name = [dict get $options $name]\n"
    }
    files::write_text [file join $folder bank-sizes.txt] $sizes

    foreach code {0 1 2 4 8 16 31} {
        write_ac [file join $folder bank-ac-$code.txt] $code $options
        write_op [file join $folder bank-op-$code.txt] $code
    }

    set current [expr {5e-3 / [dict get $options resistance]}]
    files::write_text [file join $folder bank-dc.txt] [join [list \
        [line v(ra) 2.5e-3] [line v(rc) -2.5e-3] [line i(vra) [expr {-$current}]] \
        [line i(vrc) [expr {$current * [dict get $options returned]}]]] {}]

    write_tran [file join $folder bank-tran.txt] $options
    files::write_text [file join $folder run.sp] [join [list \
        "* generated by tests/cases/bank_run.tcl" \
        ".lib /pdk/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".lib /pdk/libs.tech/ngspice/models/cornerCAP.lib [dict get $options corner]" \
        ".include cells.spice" \
        "x1 outp outn b0 b1 b2 b3 b4 vreg 0 hamor_bank" \
        ".end" {}] \n]
    return $folder
}
