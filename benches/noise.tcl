set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

set offset 1e6
set leeson_offset 40e3
set floor 0.2
set settle_from 10e-9
set step_from 12e-9
set step_to 45e-9
set jitter_delay 5e-9
set floor_margin 10.0
set left_out_limit 0.05
set pair_share 0.01
set tail_share 0.01
set switch_share 0.01
set reference_share 0.01
set tone_frequency 1e6
set bits {0 1 2 3 4}
set segment 8192
set shaped_corner 1e6
set fit_low 300e3
set fit_high 10e6
set slope_low 300e3
set slope_high 3e6
set leeson_high 30e6

namespace eval noise {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

# rising crossings of the differential output between from and to
proc noise::rises {data from to} {
    measure::crossings [dict get $data time] [measure::differential [dict get $data v(outp)] [dict get $data v(outn)]] \
        -from $from -to $to
}

# the checks every oscillating run passes, on the window up to settle_to
proc noise::oscillating {data settle_from settle_to floor} {
    set times [dict get $data time]
    set outp [dict get $data v(outp)]
    set outn [dict get $data v(outn)]
    measure::at_rest $outp 0.1
    measure::at_rest $outn 0.1
    set envelope [lmap {time amplitude} [measure::envelope $times [measure::differential $outp $outn] -from $settle_from] {
        expr {$time <= $settle_to ? [list $time $amplitude] : [continue]}
    }]
    set envelope [concat {*}$envelope]
    measure::settled $envelope [expr {$settle_to - $settle_from - 2e-9}] 0.02
    set amplitude [lindex $envelope end]
    measure::amplitude_floor $amplitude $floor
    measure::common_mode $times $outp $outn 0.10 -from $settle_from
    return $amplitude
}

proc noise::read {folder name args} {
    set path [file join $folder $name]
    if {[catch {measure::read_wrdata $path {*}$args} data]} {
        error "$name: $data"
    }
    return $data
}

set wanted {target code vtune noise_gain sample coil_q_scale pair_current tail_resistance vreg_density noise_on
    shaped_density tone_amplitude temperature stream vreg_tone tone_periods tank_left_out_share pair_flicker
    gate_density tail_total switch_flicker bias_density bias_density_40k replica_density replica_density_40k}
for {set k 1} {$k <= 19} {incr k} {
    lappend wanted density_$k
}
foreach bit $bits {
    lappend wanted bias${bit}_density bias${bit}_density_40k
}
set sizing [measure::read_values [file join $folder sizing.txt] $wanted]
set target [dict get $sizing target]
set gain [dict get $sizing noise_gain]
# this share sees only the tank's differential noise at the target, not the low-offset paths
if {[dict get $sizing tank_left_out_share] > $left_out_limit} {
    error [format "the injected sources leave out %.1f %% of the tank's differential noise at the target, over %.0f %%" \
        [expr {100 * [dict get $sizing tank_left_out_share]}] [expr {100 * $left_out_limit}]]
}
set gain_db [expr {10 * log10($gain)}]
set pair_current [dict get $sizing pair_current]

# wide-band part from the period jitter
# the sources' 20 ps breakpoints leave time points closer than the printed digits
set jitter [noise::read $folder jitter.txt -repeated drop]
set noise_on [dict get $sizing noise_on]
if {[catch {
    set amplitude [noise::oscillating $jitter $settle_from $noise_on $floor]
    set rises [noise::rises $jitter [expr {$noise_on + $jitter_delay}] {}]
    set jitter_figures [measure::period_jitter $rises]
} message]} {
    error "jitter.txt: $message"
}
set f0 [dict get $jitter_figures frequency]
# K comes off c before the reading, so that the Lorentzian check sees the real oscillator
set wide [measure::jitter_level [expr {[dict get $jitter_figures c] / $gain}] $f0 $offset]

# the passive tank's resistance and loaded Q at its resonance
set tank [noise::read $folder tank.txt]
if {[catch {measure::resonance [dict get $tank frequency] [dict get $tank conductance] [dict get $tank susceptance]} resonance]} {
    error "tank.txt: $resonance"
}
set tank_resistance [expr {1.0 / [dict get $resonance conductance]}]
set q_loaded [expr {acos(-1) * [dict get $resonance frequency] * [dict get $resonance slope] / [dict get $resonance conductance]}]
set tank_power [expr {$amplitude ** 2 / (2 * $tank_resistance)}]

# static steps
set plate_sources [lmap bit $bits {string cat bias $bit}]
set sources [concat {vreg gate pair tail switch bias replica} $plate_sources]
set step_names [concat base {*}[lmap source $sources {list $source-up $source-down}]]
foreach name $step_names {
    set data [noise::read $folder step-$name.txt]
    if {[catch {
        noise::oscillating $data $settle_from $step_to $floor
        set frequency($name) [measure::crossings_frequency [noise::rises $data $step_from $step_to] 20]
        set times [dict get $data time]
        set gate($name) [measure::mean $times [dict get $data v(x1.gate)] -from $step_from]
        set vreg($name) [measure::mean $times [dict get $data v(vreg)] -from $step_from]
        set nbf($name) [measure::mean $times [dict get $data v(x1.nbf)] -from $step_from]
        if {[regexp {^bias(\d)-} $name - bit]} {
            set plates [lmap p [dict get $data v(x1.pb${bit}p)] n [dict get $data v(x1.pb${bit}n)] {expr {($p + $n) / 2}}]
            set plate($name) [measure::mean $times $plates -from $step_from]
        }
    } message]} {
        error "step-$name.txt: $message"
    }
    if {$name eq "base"} {
        set base_rises [noise::rises $data $step_from {}]
    }
}

# the simulator's own period jitter against the injected one
set floor_figures [measure::period_jitter $base_rises]
set floor_db [expr {10 * log10([dict get $floor_figures c] / [dict get $jitter_figures c])}]
if {$floor_db > -$floor_margin} {
    error "the period jitter without injection is only [format %.1f [expr {-$floor_db}]] dB under the injected one, less than $floor_margin dB"
}

proc pair_of {name} {
    global frequency
    list $frequency($name-down) $frequency($name-up)
}
set curvature 0
foreach name $sources {
    lassign [pair_of $name] down up
    if {$up == $down} {
        error "$name: the steps up and down give the same frequency, [format %.6g $up] Hz"
    }
    set bend [expr {abs($up + $down - 2 * $frequency(base)) / abs($up - $down)}]
    set curvature [expr {max($curvature, $bend)}]
}

set static_vreg [measure::sensitivity [list $vreg(vreg-down) $vreg(vreg-up)] [pair_of vreg]]
set sensitivity(gate) [measure::sensitivity [list $gate(gate-down) $gate(gate-up)] [pair_of gate]]

# both devices and both resistors were stepped together, so one takes half the shift
set current_step [expr {$pair_share * $pair_current}]
set sensitivity(pair) [expr {[measure::sensitivity [list -$current_step $current_step] [pair_of pair]] / 2}]
set current_step [expr {$tail_share * $pair_current}]
set sensitivity(tail) [expr {[measure::sensitivity [list -$current_step $current_step] [pair_of tail]] / 2}]

set current_step [expr {$switch_share * $pair_current}]
set sensitivity(switch) [expr {[measure::sensitivity [list -$current_step $current_step] [pair_of switch]] / 2}]

# the bias node and the reference are both read at the bias node, and each plate bias
# at its plates
foreach name {bias replica} {
    if {[catch {measure::sensitivity [list $nbf($name-down) $nbf($name-up)] [pair_of $name]} value]} {
        error "$name: $value"
    }
    set sensitivity($name) $value
}
set reference_sensitivity [measure::sensitivity [list -$reference_share $reference_share] [pair_of replica]]
foreach bit $bits {
    if {[catch {measure::sensitivity [list $plate(bias$bit-down) $plate(bias$bit-up)] [pair_of bias$bit]} value]} {
        error "bias$bit: $value"
    }
    set sensitivity(bias$bit) $value
}

# vreg from the 1 MHz tone, because the replica tracks a static step and the filter
# capacitor on vreg carries the tone to the tail switches' gates
set tone_record [noise::read $folder tone.txt -repeated drop]
set vreg_tone [dict get $sizing vreg_tone]
if {$vreg_tone <= 0} {
    error "sizing.txt: vreg_tone is $vreg_tone, not above zero"
}
if {[catch {
    noise::oscillating $tone_record $settle_from [dict get $sizing noise_on] $floor
    set tone_rises [noise::rises $tone_record [expr {[dict get $sizing noise_on] + $jitter_delay}] {}]
    set sensitivity(vreg) [expr {[measure::tone_deviation $tone_rises $tone_frequency] / $vreg_tone}]
} message]} {
    error "tone.txt: $message"
}

# low-offset part, each source counted whole at 1 MHz
set tail_flicker [expr {[dict get $sizing tail_total] - [dict get $sizing density_5]}]
if {$tail_flicker <= 0} {
    error "the tail resistor's density at 1 MHz is not above its white density"
}
set density(vreg) [dict get $sizing vreg_density]
set density(gate) [dict get $sizing gate_density]
set density(pair) [expr {sqrt([dict get $sizing pair_flicker])}]
set density(tail) [expr {sqrt($tail_flicker)}]
set density(switch) [expr {sqrt([dict get $sizing switch_flicker])}]
set density(bias) [dict get $sizing bias_density]
set density(replica) [dict get $sizing replica_density]
foreach bit $bits {
    set density(bias$bit) [dict get $sizing bias${bit}_density]
}
set two [expr {10 * log10(2)}]
foreach name $sources {
    if {[catch {measure::low_offset_level $sensitivity($name) $density($name) $offset} level]} {
        error "$name: $level"
    }
    set term($name) [expr {$level + ($name in {pair tail switch} ? $two : 0)}]
}
set low [measure::level_sum [lmap name $sources {set term($name)}]]
set total [measure::level_sum [list $wide $low]]

# at 40 kHz white terms rise as 1/df^2 and flicker terms as 1/df^3, and the
# bias node, the reference and the plate bias nodes take their own densities there
set ratio [expr {$offset / $leeson_offset}]
set white_40k [measure::level_sum [list $wide $term(vreg) $term(gate)]]
set flicker_40k [measure::level_sum [list $term(pair) $term(tail) $term(switch)]]
set own_40k {}
foreach name [concat bias replica $plate_sources] {
    set density_40k [dict get $sizing ${name}_density_40k]
    if {[catch {measure::low_offset_level $sensitivity($name) $density_40k $leeson_offset} level]} {
        error "$name at 40 kHz: $level"
    }
    lappend own_40k $level
}
set at_40k [measure::level_sum [concat [list [expr {$white_40k + 20 * log10($ratio)}] [expr {$flicker_40k + 30 * log10($ratio)}]] $own_40k]]
set corner [expr {$offset * 10 ** (($flicker_40k - $wide) / 10)}]

# the method checks on a long record, read from the same crossings
set periods [expr {[llength $rises] - 1}]
set long [expr {$periods >= 2 * $segment}]
if {$long} {
    set phase [measure::phase_spectrum $rises $segment]
    set spectrum [lmap {offset level} [dict get $phase spectrum] {list $offset [expr {$level - $gain_db}]}]
    set spectrum [concat {*}$spectrum]
    set welch_1mhz [measure::band_level $spectrum 0.8e6 1.25e6]
    set slope [measure::slope $spectrum $slope_low $slope_high]
    set fit [measure::leeson_fit $spectrum $f0 $q_loaded $slope_low $leeson_high]
    set fit_band [measure::leeson_fit $spectrum $f0 $q_loaded $slope_low $slope_high]
    set temperature [expr {[dict get $sizing temperature] + 273.15}]
    set noise_factor [measure::leeson_factor [dict get $fit level] $tank_power $temperature]
}

# a shaped source on vreg: the record's spectrum fitted as a white part and the
# source's own shape, against the white part from the jitter and the source's term
set shaped [dict get $sizing shaped_density]
if {$shaped > 0} {
    if {!$long} {
        error "the shaped source needs a record of more than [expr {2 * $segment}] periods"
    }
    proc shaped_term {offset} {
        global sensitivity shaped shaped_corner
        set density [expr {$shaped / sqrt(1 + ($offset / $shaped_corner) ** 2)}]
        expr {($sensitivity(vreg) * $density) ** 2 / (2.0 * $offset ** 2)}
    }
    proc white_term {offset} {
        global wide
        expr {10 ** ($wide / 10) * (1e6 / $offset) ** 2}
    }
    lassign {0.0 0.0 0.0 0.0 0.0} ww wr rr wm rm
    foreach {offset level} $spectrum {
        if {$offset < $fit_low || $offset > $fit_high} {
            continue
        }
        set w [white_term $offset]
        set r [shaped_term $offset]
        set m [expr {10 ** ($level / 10)}]
        set weight [expr {1.0 / ($w + $r) ** 2}]
        set ww [expr {$ww + $weight * $w * $w}]
        set wr [expr {$wr + $weight * $w * $r}]
        set rr [expr {$rr + $weight * $r * $r}]
        set wm [expr {$wm + $weight * $w * $m}]
        set rm [expr {$rm + $weight * $r * $m}]
    }
    lassign [measure::solve_linear shaped [list [list $ww $wr] [list $wr $rr]] [list $wm $rm]] white_scale shaped_scale
    if {$shaped_scale <= 0} {
        error "the record shows no part of the shaped source's shape"
    }
    set predicted [expr {10 * log10([white_term 1e6] + [shaped_term 1e6])}]
    set read [expr {10 * log10($white_scale * [white_term 1e6] + $shaped_scale * [shaped_term 1e6])}]
    set shaped_level [expr {10 * log10([shaped_term 1e6])}]
}

# a tone on vreg read as frequency modulation
set tone [dict get $sizing tone_amplitude]
if {$tone > 0} {
    set tone_sensitivity [expr {[measure::tone_deviation $rises 1e6] / $tone}]
}

measure::show pn_1mhz_dbc [measure::normalised $total $f0 $target] %.2f
measure::show pn_40khz_dbc [measure::normalised $at_40k $f0 $target] %.2f
measure::show pn_wide_1mhz_dbc [measure::normalised $wide $f0 $target] %.2f
measure::show pn_low_offset_1mhz_dbc [measure::normalised $low $f0 $target] %.2f
foreach name $sources {
    measure::show pn_${name}_1mhz_dbc [measure::normalised $term($name) $f0 $target] %.2f
}
measure::show flicker_corner_khz [expr {$corner * 1e-3}] %.1f
measure::show f0_ghz [expr {$f0 * 1e-9}] %.5f
measure::show code [dict get $sizing code] %d
measure::show vtune_v [dict get $sizing vtune] %.4f
measure::show amplitude_v $amplitude %.4f
measure::show coil_q_scale [dict get $sizing coil_q_scale] %.3f
measure::show stream [dict get $sizing stream] %d
measure::show noise_gain_db $gain_db %.1f
measure::show noise_on_ns [expr {$noise_on * 1e9}] %.3f
measure::show jitter_periods [dict get $jitter_figures count] %d
measure::show numerical_floor_db $floor_db %.1f
measure::show tank_left_out_pct [expr {100 * [dict get $sizing tank_left_out_share]}] %.2f
measure::show k_vreg_mhz_v [expr {$sensitivity(vreg) * 1e-6}] %.3f
measure::show k_vreg_step_mhz_v [expr {$static_vreg * 1e-6}] %.3f
measure::show vreg_tone_over_step [expr {$sensitivity(vreg) / $static_vreg}] %.3f
measure::show k_gate_mhz_v [expr {$sensitivity(gate) * 1e-6}] %.3f
measure::show k_pair_mhz_ma [expr {$sensitivity(pair) * 1e-9}] %.4f
measure::show k_tail_mhz_ma [expr {$sensitivity(tail) * 1e-9}] %.4f
measure::show k_switch_mhz_ma [expr {$sensitivity(switch) * 1e-9}] %.4f
measure::show k_bias_mhz_v [expr {$sensitivity(bias) * 1e-6}] %.3f
measure::show k_replica_mhz_v [expr {$sensitivity(replica) * 1e-6}] %.3f
measure::show k_reference_mhz_pct [expr {$reference_sensitivity * 1e-8}] %.4f
measure::show bias_step_mv [expr {($nbf(bias-up) - $nbf(bias-down)) / 2 * 1e3}] %.3f
measure::show replica_step_mv [expr {($nbf(replica-up) - $nbf(replica-down)) / 2 * 1e3}] %.3f
foreach bit $bits {
    measure::show k_bias${bit}_mhz_v [expr {$sensitivity(bias$bit) * 1e-6}] %.4f
}
measure::show step_curvature $curvature %.3f
measure::show gate_density_nv [expr {$density(gate) * 1e9}] %.3f
measure::show vreg_density_nv [expr {$density(vreg) * 1e9}] %.3f
measure::show pair_flicker_pa [expr {$density(pair) * 1e12}] %.3f
measure::show tail_flicker_pa [expr {$density(tail) * 1e12}] %.3f
measure::show switch_flicker_pa [expr {$density(switch) * 1e12}] %.3f
measure::show bias_density_nv [expr {$density(bias) * 1e9}] %.3f
measure::show replica_density_nv [expr {$density(replica) * 1e9}] %.3f
foreach bit $bits {
    measure::show bias${bit}_density_nv [expr {$density(bias$bit) * 1e9}] %.3f
    measure::show bias${bit}_step_mv [expr {($plate(bias$bit-up) - $plate(bias$bit-down)) / 2 * 1e3}] %.3f
}
if {$long} {
    measure::show welch_1mhz_dbc [measure::normalised $welch_1mhz $f0 $target] %.2f
    measure::show welch_slope_db_dec $slope %.2f
    measure::show leeson_1mhz_dbc [measure::normalised [dict get $fit at] $f0 $target] %.2f
    measure::show leeson_deviation_db [dict get $fit_band deviation] %.2f
    measure::show leeson_factor_db $noise_factor %.2f
    measure::show welch_against_jitter_db [expr {$welch_1mhz - $wide}] %.2f
    measure::show leeson_against_jitter_db [expr {[dict get $fit at] - $wide}] %.2f
} else {
    puts "welch: not read, the record holds $periods periods, fewer than [expr {2 * $segment}]"
}
measure::show tank_resistance_ohm $tank_resistance %.1f
measure::show q_loaded $q_loaded %.2f
measure::show tank_power_mw [expr {$tank_power * 1e3}] %.4f
if {$shaped > 0} {
    measure::show shaped_term_1mhz_dbc $shaped_level %.2f
    measure::show shaped_sum_1mhz_dbc $predicted %.2f
    measure::show shaped_welch_1mhz_dbc $read %.2f
    measure::show shaped_against_sum_db [expr {$read - $predicted}] %.2f
    measure::show shaped_sensitivity_ratio [expr {sqrt($shaped_scale)}] %.3f
}
if {$tone > 0} {
    measure::show k_vreg_tone_mhz_v [expr {$tone_sensitivity * 1e-6}] %.3f
    measure::show tone_against_step [expr {$tone_sensitivity / $static_vreg}] %.3f
}
