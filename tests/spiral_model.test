namespace import ::tcltest::*
source [file join $root tests cases files.tcl]

proc spiral {args} {
    return [hamor::spiral_model [dict merge {w 10 s 2.5 d 200 nr_r 4 q 8} $args]]
}

proc spiral_figure {key args} {
    return [dict get [spiral {*}$args] $key]
}

proc spiral_within {value reference tolerance} {
    return [expr {abs($value - $reference) / abs($reference) < $tolerance}]
}

# the block's coil as the defaults of models/inductor3.lib give it, in um
proc spiral_block {} {
    global root
    set channel [open [file join $root models inductor3.lib]]
    set text [read $channel]
    close $channel
    regexp -line {^\.subckt inductor3 LA LB LC (.*)$} $text - defaults
    set parameters [dict create]
    foreach pair $defaults {
        lassign [split $pair =] key value
        if {[regsub {u$} $value {} value]} {
            set value [expr {$value * 1.0}]
        }
        dict set parameters $key $value
    }
    return $parameters
}

proc spiral_ngspice {deck} {
    global root
    set folder [files::ngspice_folder [file join $root build test_build spiral]]
    set output [exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b [file join $root tests cases $deck] 2>&1"]
    set runs [dict create]
    set name {}
    foreach line [split $output \n] {
        if {[regexp {^run (\w+)$} $line - name]} {
            dict set runs $name {}
        } elseif {$name ne {} && [regexp {= ([-+0-9.e]+)} $line - value]} {
            dict lappend runs $name $value
        }
    }
    if {[dict size $runs] == 0} {
        error "no runs in the ngspice output: $output"
    }
    return $runs
}

# inductance

# four turns of w = 10 and s = 2.5 around d = 200 give d_out = 200 + 2*4*10 + 2*3*2.5 = 295 um,
# d_avg = 247.5 um, fill = 95 / 495 = 0.19192, ln(2.29 / 0.19192) = 2.47923,
# 0.19 * 0.19192^2 = 0.00700, L = 4 pi 1e-7 * 16 * 247.5e-6 * 1.07 / 2 * 2.48623 = 6.619 nH
test spiral-inductance-hand {current sheet inductance against the hand calculation of 6.619 nH} -body {
    spiral_within [spiral_figure l_diff] 6.619e-9 0.01
} -result 1

test spiral-geometry-hand {outer and average diameter, fill ratio and wire length of the same coil} -body {
    set model [spiral]
    list [dict get $model outer_diameter] [dict get $model average_diameter] \
        [format %.5f [dict get $model fill_ratio]] [format %.1f [dict get $model length]]
} -result {295.0 247.5 0.19192 3280.6}

test spiral-wheeler-hand {modified Wheeler estimate within 10 % of the current sheet} -body {
    set model [spiral]
    spiral_within [dict get $model l_wheeler] [dict get $model l_diff] 0.10
} -result 1

test spiral-wheeler-block {modified Wheeler estimate within 10 % for the block's coil} -body {
    set model [hamor::spiral_model [spiral_block]]
    spiral_within [dict get $model l_wheeler] [dict get $model l_diff] 0.10
} -result 1

test spiral-halves {the halves and their coupling make up the differential inductance} -body {
    set model [spiral k 0.7]
    dict with model {}
    list [spiral_within [expr {2 * ($l_half + $mutual)}] $l_diff 1e-9] [spiral_within $mutual [expr {0.7 * $l_half}] 1e-9]
} -result {1 1}

# partial inductances summed over the centre lines of the drawn halves
test spiral-halves-coupling {the default k against a sum over the block's drawn halves, within 0.02} -body {
    global root env
    set block [spiral_block]
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set output [exec $python [file join $root tests cases spiral_halves.py] \
        [dict get $block w] [dict get $block s] [dict get $block d] [dict get $block nr_r]]
    regexp {k = ([0-9.]+)} $output - coupling
    regexp {l_diff = ([0-9.e+-]+)} $output - summed
    set model [hamor::spiral_model $block]
    list [expr {abs($coupling - [dict get $model k]) < 0.02}] [spiral_within $summed [dict get $model l_diff] 0.10]
} -result {1 1}

test spiral-block {the block's coil gives 13 nH within 1 % with its Q bound at 19.5 or more and 30 % over its q} -body {
    set model [hamor::spiral_model [spiral_block]]
    set bound [dict get $model q_bound]
    list [spiral_within [dict get $model l_diff] 13e-9 0.01] [expr {$bound >= 19.5}] \
        [expr {$bound / [dict get $model q] >= 1.3}]
} -result {1 1 1}

# conductor loss

# rho = 11 mohm/sq * 3 um, skin depth sqrt(rho / (pi f mu0)) = 2.1431 um at 1.82 GHz,
# 2.1431 * (1 - exp(-3 / 2.1431)) = 1.6145 um, half length 1640.3 um over 9.86 um,
# R = 0.011 * 1640.3 / 9.86 * 3 / 1.6145 = 3.400 ohm, Q = 2 pi 1.82e9 * 6.619e-9 / 6.800 = 11.13
test spiral-bound-hand {conductor-loss bound against the hand calculation of 11.13} -body {
    list [format %.4f [spiral_figure skin_depth]] [spiral_within [spiral_figure q_bound] 11.13 0.01]
} -result {2.1431 1}

test spiral-bound-under {a stated q just under the bound is accepted} -body {
    set bound [spiral_figure q_bound]
    expr {[spiral_figure q q [expr {$bound * 0.999}]] < $bound}
} -result 1

test spiral-bound-over {a stated q just over the bound is refused} -body {
    spiral q [expr {[spiral_figure q_bound] * 1.001}]
} -returnCodes error -match glob -result {q: * is above 11.13, the conductor-loss bound of this geometry at 1.82 GHz}

test spiral-block-bound-over {a 16 um coil at d = 261 with a stated q just over its bound is refused} -body {
    set coil {w 16 s 2.1 d 261 nr_r 5 q 14.9}
    set bound [dict get [hamor::spiral_model $coil] q_bound]
    hamor::spiral_model [dict set coil q [expr {$bound * 1.001}]]
} -returnCodes error -match glob -result {q: * is above 19.94, the conductor-loss bound of this geometry at 1.82 GHz}

test spiral-resistance {series resistance per half from the stated q} -body {
    set model [spiral]
    spiral_within [dict get $model r_half] [expr {2 * acos(-1) * 1.82e9 * [dict get $model l_diff] / 16}] 1e-9
} -result 1

# parameters

test spiral-w-under {w just under the kit PCell's minimum} -body {
    spiral w 1.995
} -returnCodes error -result {w: 1.995 is below 2.0 (minimum width of the kit's inductor PCell)}

test spiral-s-under {s just under the kit PCell's minimum} -body {
    spiral s 2.095
} -returnCodes error -result {s: 2.095 is below 2.1 (minimum spacing of the kit's inductor PCell)}

test spiral-turns-one {one turn has no centre tap} -body {
    spiral nr_r 1
} -returnCodes error -result {nr_r: 1 is below 2 (a centre-tapped coil needs two turns)}

test spiral-turns-garbled {turns that are not whole} -body {
    spiral nr_r 4.5
} -returnCodes error -result {nr_r: '4.5' is not a whole number}

test spiral-diameter-kit {the smallest inner diameter equals the kit PCell's 25.84 um for two turns of 2 um} -body {
    hamor::spiral_minimum_diameter 2.0 2.1 2
} -result 25.84

test spiral-diameter-under {turns that do not fit the inner diameter} -body {
    spiral d 150
} -returnCodes error -match glob -result {d: 150 is below 153.* the inner diameter in which 4 turns of w = 10 and s = 2.5 fit with their crossings}

test spiral-w-garbled {a width that is not a number} -body {
    spiral w 10um
} -returnCodes error -result {w: '10um' is not a number}

test spiral-q-zero {a stated q of zero} -body {
    spiral q 0
} -returnCodes error -result {q: 0 must be above 0}

test spiral-k-one {a coupling of one} -body {
    spiral k 1
} -returnCodes error -result {k: 1 must lie between 0 and 1}

foreach key {substrate_resistivity substrate_depth} {
    test spiral-$key-zero "a $key of zero" -body {
        spiral $key 0
    } -returnCodes error -result "$key: 0 must be above 0"
}

foreach key {w s d nr_r q} {
    test spiral-missing-$key "no $key" -body {
        hamor::spiral_model [dict remove {w 10 s 2.5 d 200 nr_r 4 q 8} $key]
    } -returnCodes error -result "$key: missing value"
}

test spiral-unknown {a parameter the model does not have} -body {
    spiral colour blue
} -returnCodes error -result {colour: unknown parameter}

test spiral-plain-tclsh {the model runs in plain tclsh} -body {
    global root
    set script [join [list \
        [list lappend auto_path [file join $root measure]] \
        {package require measure} \
        [list source [file join $root hamor hamor.tcl]] \
        [list source [file join $root hamor spiral_model.tcl]] \
        {puts [format %.3e [dict get [hamor::spiral_model {w 10 s 2.5 d 200 nr_r 4 q 8}] l_diff]]}] \n]
    exec tclsh << $script
} -result 6.619e-09

# simulation

test spiral-ngspice {inductor3 in ngspice against the procedure within 2 %, at 100 % and 80 % of q and at 125 C} -body {
    set block [spiral_block]
    set model [hamor::spiral_model $block]
    set runs [spiral_ngspice spiral_model_ac.sp]
    set low [hamor::spiral_port $model 10e6]
    set high [hamor::spiral_port $model 1.82e9]
    set scaled [hamor::spiral_port [hamor::spiral_model [dict set block q [expr {0.8 * [dict get $block q]}]]] 1.82e9]
    lassign [dict get $runs low] low_l low_r
    lassign [dict get $runs high] high_l high_q
    lassign [dict get $runs scaled] scaled_l scaled_q
    lassign [dict get $runs hot] - hot_r
    list [spiral_within $low_l [dict get $low l] 0.02] \
        [spiral_within $low_r [expr {2 * [dict get $model r_half]}] 0.02] \
        [spiral_within $high_l [dict get $high l] 0.02] [spiral_within $high_q [dict get $high q] 0.02] \
        [spiral_within $scaled_l [dict get $scaled l] 0.02] [spiral_within $scaled_q [dict get $scaled q] 0.02] \
        [spiral_within $hot_r [expr {$low_r * (1 + 3.8e-3 * 98)}] 0.02]
} -result {1 1 1 1 1 1 1}

test spiral-ngspice-scale {coil_q_scale takes effect from a .param after the include and from alterparam with reset only} -body {
    set block [spiral_block]
    set stated [dict get [hamor::spiral_port [hamor::spiral_model $block] 1.82e9] q]
    set scaled [dict get [hamor::spiral_port [hamor::spiral_model [dict set block q [expr {0.8 * [dict get $block q]}]]] 1.82e9] q]
    set runs [dict merge [spiral_ngspice spiral_scale_before.sp] [spiral_ngspice spiral_scale_after.sp]]
    lmap {run expected} [list before $stated unreset $stated reset $scaled after $scaled] {
        spiral_within [lindex [dict get $runs $run] 0] $expected 0.02
    }
} -result {1 1 1 1}
