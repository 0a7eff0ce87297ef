namespace import ::tcltest::*

source [file join $root tests cases noise_waveforms.tcl]
set noise_bench_folder [file join $root build test_build noise_bench]
file delete -force $noise_bench_folder
file mkdir $noise_bench_folder

# status, stdout, and the first line of stderr when the post-processor stops
proc noise_bench_run {name folder} {
    global root noise_bench_folder
    set errors [file join $noise_bench_folder errors.txt]
    set status [catch {exec tclsh [file join $root benches $name.tcl] $folder 2> $errors} output]
    set channel [open $errors]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output $message]
}

# printed figures that differ from hand values by more than their tolerance
proc noise_bench_off {output expected} {
    set printed {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line - name value]} {
            dict set printed $name $value
        }
    }
    set off {}
    foreach {name hand tolerance} $expected {
        if {![dict exists $printed $name]} {
            lappend off "$name not printed"
        } elseif {abs([dict get $printed $name] - $hand) > $tolerance} {
            lappend off "$name [dict get $printed $name] not [format %.6g $hand]"
        }
    }
    return $off
}

proc noise_bench_figures {name folder expected} {
    lassign [noise_bench_run $name $folder] status output message
    if {$status} {
        return [list failed $message]
    }
    return [noise_bench_off $output $expected]
}

proc noise_bench_failure {name folder} {
    lassign [noise_bench_run $name $folder] status output message
    return [list $status $message]
}

# levels in dB added as powers
proc noise_bench_sum {args} {
    set sum 0.0
    foreach level $args {
        set sum [expr {$sum + 10 ** ($level / 10.0)}]
    }
    expr {10 * log10($sum)}
}

proc noise_bench_rewrite {path map} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map $map $text]
    close $channel
}

# each line that matches pattern keeps its first group alone
proc noise_bench_cut {path pattern} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line $pattern $text {\1}]
    close $channel
}

# the noise bench's folder

set noise_frequency 1.81e9
set noise_period [expr {1 / $noise_frequency}]
set noise_sigma 0.42e-12
set noise_seed 7
set noise_periods 1100
set noise_gain 1000.0
set noise_amplitude 0.8

# the record's own mean period and period variance, which the post reads without error,
# as its crossings fall on samples
lassign [noise_waveforms::statistics [noise_waveforms::gaussian $noise_periods $noise_seed]] \
    noise_error_mean noise_error_variance
set noise_mean_period [expr {$noise_period + $noise_sigma * $noise_error_mean}]
set noise_c [expr {$noise_sigma ** 2 * $noise_error_variance / $noise_mean_period}]
set noise_f0 [expr {1 / $noise_mean_period}]
set noise_normalising [expr {20 * log10(1.82e9 / $noise_f0)}]
set noise_wide [expr {10 * log10($noise_f0 ** 2 * $noise_c / $noise_gain / 1e12)}]

set noise_sizing {
    target 1.82e9
    code 12
    vtune 0.6081
    noise_gain 1000
    sample 2E-11
    coil_q_scale 1
    pair_current 0.0014
    tail_resistance 520
    vreg_density 9E-09
    noise_on 3E-08
    shaped_density 0
    tone_amplitude 0
    temperature 27
    stream 1
    vreg_tone 0.005
    tone_periods 6000
    density_1 {4.8E-22 onoise_n.x1.xm1.nsg13_lv_pmos}
    density_2 {4.8E-22 onoise_n.x1.xm2.nsg13_lv_pmos}
    density_3 {2.7E-21 onoise_r.x1.xl.r1}
    density_4 {2.7E-21 onoise_r.x1.xl.r2}
    density_5 3.2E-23
    density_6 3.2E-23
    density_7 {8.9E-24 onoise_r.x1.xl.r_substrate_a}
    density_8 {8.9E-24 onoise_r.x1.xl.r_substrate_b}
    density_9 {5.5E-32 onoise_n.x1.xmb0.nsg13_lv_nmos}
    density_10 {1.3E-31 onoise_n.x1.xmb1.nsg13_lv_nmos}
    density_11 {3.2E-22 onoise_n.x1.xmb2.nsg13_lv_nmos}
    density_12 {2.4E-22 onoise_n.x1.xmb3.nsg13_lv_nmos}
    density_13 {3.4E-31 onoise_n.x1.xmb4.nsg13_lv_nmos}
    density_14 {1.1E-21 onoise_n.x1.xmco3.nsg13_lv_nmos}
    density_15 {1.5E-30 onoise_n.x1.xmco4.nsg13_lv_nmos}
    density_16 {7.7E-26 onoise_n.x1.xvar.nmvcap1}
    density_17 {7.7E-26 onoise_n.x1.xvar.nmvcap2}
    density_18 {5.3E-22 onoise_n.x1.xmswp.nsg13_lv_pmos}
    density_19 {5.3E-22 onoise_n.x1.xmswn.nsg13_lv_pmos}
    tank_left_out_share 0.03
    pair_flicker 3.6E-21
    gate_density 7.5E-09
    tail_total 4.1E-23
    switch_flicker 6.4E-21
    bias_density 1.3E-09
    bias_density_40k 6.7E-08
    replica_density 2.0E-10
    replica_density_40k 5.0E-09
    bias0_density 9.1E-08
    bias0_density_40k 1.2E-07
    bias1_density 1.0E-09
    bias1_density_40k 1.5E-09
    bias2_density 8.0E-08
    bias2_density_40k 1.1E-07
    bias3_density 2.0E-09
    bias3_density_40k 3.0E-09
    bias4_density 6.0E-08
    bias4_density_40k 9.0E-08
}

# the deck names each tail side's ten rppd units as one root sum of squares
foreach {noise_k noise_side} {5 p 6 n} {
    set noise_units [lmap unit {0 1 2 3 4 5 6 7 8 9} {string cat onoise_n.x1.xrt $noise_side $unit .nr1^2}]
    dict set noise_sizing density_$noise_k [list [dict get $noise_sizing density_$noise_k] sqrt([join $noise_units +])]
}

# shift from the base frequency in MHz, and the means of v(x1.gate), v(vreg) and v(x1.nbf)
set noise_steps {
    base 0 0.079 1.30 0.46
    vreg-up 0.363 0.079 1.31 0.46
    vreg-down -0.297 0.079 1.29 0.46
    gate-up 0.026 0.08025 1.30 0.46
    gate-down -0.024 0.07775 1.30 0.46
    pair-up 0.25 0.079 1.30 0.46
    pair-down -0.226 0.079 1.30 0.46
    tail-up 0.35 0.079 1.30 0.46
    tail-down -0.322 0.079 1.30 0.46
    switch-up 0.145 0.079 1.30 0.46
    switch-down -0.135 0.079 1.30 0.46
    bias-up 0.366 0.079 1.30 0.463
    bias-down -0.354 0.079 1.30 0.457
    replica-up -0.437 0.079 1.30 0.456
    replica-down 0.443 0.079 1.30 0.464
}

# each bit's plate bias stepped by 10 mV about 0.6 V: shift in MHz, then the two plates
set noise_bias_steps {
    0 0.0025 -0.0025
    1 0.0001 -0.0001
    2 0.0086 -0.0086
    3 0.0002 -0.0002
    4 0.0377 -0.0377
}

proc noise_bench_jitter {folder args} {
    global noise_frequency noise_amplitude noise_periods noise_sigma noise_seed
    noise_waveforms::write_run [file join $folder jitter.txt] -frequency $noise_frequency \
        -amplitude $noise_amplitude -jitter_from 35e-9 -periods $noise_periods -sigma $noise_sigma \
        -seed $noise_seed {*}$args
}

# the step runs' crossings fall on samples as the jitter record's, so eight samples a period are enough
proc noise_bench_step {folder name shift gate vreg nbf {plates {}}} {
    global noise_frequency noise_amplitude
    set columns [list v(x1.gate) $gate v(vreg) $vreg]
    if {$nbf ne {}} {
        lappend columns v(x1.nbf) $nbf
    }
    noise_waveforms::write_run [file join $folder step-$name.txt] -amplitude $noise_amplitude -samples 8 \
        -frequency [expr {$noise_frequency + $shift * 1e6}] -columns [concat $columns $plates]
}

proc noise_bench_bias_step {folder bit direction shift {plate_p {}} {plate_n {}}} {
    set level [expr {$direction eq "up" ? 0.61 : 0.59}]
    if {$plate_p eq {}} {
        set plate_p $level
        set plate_n $level
    }
    noise_bench_step $folder bias$bit-$direction $shift 0.079 1.30 0.46 [list v(x1.pb${bit}p) $plate_p v(x1.pb${bit}n) $plate_n]
}

# The base run reads 62 clean periods from the first crossing after 12 ns, the 22nd, to the 84th, the
# first after 46 ns, then 60 periods alternately s longer and shorter. Their mean is T and their
# variance 60 s^2 / 121, which sets c at the jitter record's c times 10^(floor / 10).
proc noise_bench_base {folder floor} {
    global noise_frequency noise_period noise_amplitude noise_c
    set spread [expr {sqrt(10 ** ($floor / 10.0) * $noise_c * 121 * $noise_period / 60)}]
    noise_waveforms::write_run [file join $folder step-base.txt] -frequency $noise_frequency \
        -amplitude $noise_amplitude -samples 8 -columns {v(x1.gate) 0.079 v(vreg) 1.30 v(x1.nbf) 0.46} \
        -jitter_from 46e-9 -periods 60 -sigma $spread -pattern alternating
}

# The tone record runs at 1.25 GHz, slow enough to keep it short and fast enough that its envelope
# spans the 18 ns settling window before noise_on. Its frequency follows the 5 mV tone on v(vreg) at
# sensitivity (Hz/V), so that the peak deviation is sensitivity times 5 mV.
proc noise_bench_tone {folder sensitivity args} {
    global noise_amplitude
    noise_waveforms::write_run [file join $folder tone.txt] -frequency 1.25e9 -amplitude $noise_amplitude \
        -samples 4 -duration [expr {30e-9 + 6000 / 1.82e9}] -tone_from 30e-9 -deviation [expr {$sensitivity * 0.005}] \
        -columns {v(vreg) {1.30 0.005}} {*}$args
}

proc noise_bench_sizing {folder changes {removed {}}} {
    global noise_sizing
    set sizing [dict merge $noise_sizing $changes]
    foreach name $removed {
        dict unset sizing $name
    }
    noise_waveforms::write_values [file join $folder sizing.txt] $sizing
}

# folder a, whose tank is 900 ohm, 10 nH and 0.77 pF in parallel, whose base run holds period
# jitter 20 dB under the jitter record's, and whose tone reads 40 MHz/V against the step's 33 MHz/V
set noise_a [file join $noise_bench_folder noise_a]
file mkdir $noise_a
noise_bench_sizing $noise_a {}
noise_bench_jitter $noise_a
noise_waveforms::write_tank [file join $noise_a tank.txt] 900 10e-9 0.77e-12
foreach {noise_step noise_shift noise_gate noise_vreg noise_nbf} $noise_steps {
    noise_bench_step $noise_a $noise_step $noise_shift $noise_gate $noise_vreg $noise_nbf
}
foreach {noise_bit noise_up noise_down} $noise_bias_steps {
    noise_bench_bias_step $noise_a $noise_bit up $noise_up
    noise_bench_bias_step $noise_a $noise_bit down $noise_down
}
noise_bench_base $noise_a -20
noise_bench_tone $noise_a 40e6

proc noise_bench_variant {name} {
    global noise_a noise_bench_folder
    files::vary_folder $noise_a [file join $noise_bench_folder $name]
}

# The printed figures are rounded to their last digit, so each tolerance is a little over half
# of it where the hand value is exact.
set noise_bench_a [noise_bench_run noise $noise_a]

test noise-bench-figures {figures of folder a against their hand values} -body {
    lassign $noise_bench_a status output message
    if {$status} {
        return $message
    }
    noise_bench_off $output [list \
        f0_ghz [expr {$noise_f0 * 1e-9}] 0.000006 \
        pn_wide_1mhz_dbc [expr {$noise_wide + $noise_normalising}] 0.006 \
        code 12 0 \
        vtune_v 0.6081 0.00006 \
        amplitude_v 0.8 0.00006 \
        coil_q_scale 1.0 0.0006 \
        stream 1 0 \
        noise_gain_db 30.0 0.06 \
        noise_on_ns 30.0 0.0006 \
        jitter_periods $noise_periods 0 \
        numerical_floor_db -20.0 0.06 \
        tank_left_out_pct 3.0 0.006 \
        k_vreg_mhz_v 40.0 0.0006 \
        k_vreg_step_mhz_v [expr {(0.363 + 0.297) / (1.31 - 1.29)}] 0.0006 \
        k_gate_mhz_v [expr {(0.026 + 0.024) / (0.08025 - 0.07775)}] 0.0006 \
        k_pair_mhz_ma [expr {(0.25 + 0.226) / (2 * 0.01 * 1.4) / 2}] 0.00006 \
        k_tail_mhz_ma [expr {(0.35 + 0.322) / (2 * 0.01 * 1.4) / 2}] 0.00006 \
        step_curvature [expr {(0.363 - 0.297) / (0.363 + 0.297)}] 0.0006 \
        gate_density_nv 7.5 0.0006 \
        vreg_density_nv 9.0 0.0006 \
        pair_flicker_pa [expr {sqrt(3.6e-21) * 1e12}] 0.0006 \
        tail_flicker_pa [expr {sqrt(4.1e-23 - 3.2e-23) * 1e12}] 0.0006 \
        k_switch_mhz_ma [expr {(0.145 + 0.135) / (2 * 0.01 * 1.4) / 2}] 0.00006 \
        k_bias0_mhz_v 0.25 0.00006 \
        k_bias4_mhz_v 3.77 0.00006 \
        switch_flicker_pa 80.0 0.0006 \
        bias0_density_nv 91.0 0.0006 \
        bias4_density_nv 60.0 0.0006 \
        bias2_step_mv 10.0 0.0006 \
        tank_resistance_ohm 900.0 0.06 \
        q_loaded [expr {900 * sqrt(0.77e-12 / 10e-9)}] 0.006 \
        tank_power_mw [expr {0.8 ** 2 / (2 * 900) * 1e3}] 0.00006]
} -result {}

# The sample variance of N gaussian periods has a relative standard deviation of sqrt(2 / N),
# 4.3 % for 1100 periods. The tolerance is three of them, 0.52 dB.
test noise-bench-wide-jitter {the wide-band level against the planted period jitter} -body {
    noise_bench_off [lindex $noise_bench_a 1] [list pn_wide_1mhz_dbc \
        [expr {10 * log10($noise_frequency ** 3 * $noise_sigma ** 2 / $noise_gain / 1e12)
            + 20 * log10(1.82e9 / $noise_frequency)}] \
        [expr {10 * log10(1 + 3 * sqrt(2.0 / $noise_periods))}]]
} -result {}

# Each source gives (K_s v_n)^2 / (2 df^2) at 1 MHz, twice that for the pair's two devices, the
# tail's two resistors and the two tail switches. At 40 kHz white terms rise by 20 log10(25) and
# flicker terms by 30 log10(25), and the bias node, the reference and the plate bias nodes take their
# 40 kHz densities. vreg's sensitivity is the tone's.
proc noise_bench_level {sensitivity density offset} {
    expr {10 * log10(($sensitivity * $density) ** 2 / (2 * $offset ** 2))}
}

proc noise_bench_low_offset {{vreg_sensitivity 40e6} {changes {}}} {
    global noise_wide noise_normalising noise_sizing
    set sizing [dict merge $noise_sizing $changes]
    set vreg [noise_bench_level $vreg_sensitivity 9e-9 1e6]
    set gate [noise_bench_level 20e6 7.5e-9 1e6]
    set pair [expr {10 * log10(8.5e9 ** 2 * 3.6e-21 / 2e12 * 2)}]
    set tail [expr {10 * log10(12e9 ** 2 * (4.1e-23 - 3.2e-23) / 2e12 * 2)}]
    set switch [expr {10 * log10(5e9 ** 2 * [dict get $sizing switch_flicker] / 2e12 * 2)}]
    set terms [list $vreg $gate $pair $tail $switch]
    set own_40k {}
    set expected {}
    foreach {name k} {bias 120e6 replica -110e6 bias0 0.25e6 bias1 0.01e6 bias2 0.86e6 bias3 0.02e6 bias4 3.77e6} {
        set term($name) [noise_bench_level $k [dict get $sizing ${name}_density] 1e6]
        lappend terms $term($name)
        lappend own_40k [noise_bench_level $k [dict get $sizing ${name}_density_40k] 40e3]
        lappend expected pn_${name}_1mhz_dbc [expr {$term($name) + $noise_normalising}] 0.006
    }
    set low [noise_bench_sum {*}$terms]
    set white [noise_bench_sum $noise_wide $vreg $gate]
    set flicker [noise_bench_sum $pair $tail $switch]
    set at_40k [noise_bench_sum [expr {$white + 20 * log10(25)}] [expr {$flicker + 30 * log10(25)}] {*}$own_40k]
    concat $expected [list \
        pn_vreg_1mhz_dbc [expr {$vreg + $noise_normalising}] 0.006 \
        pn_gate_1mhz_dbc [expr {$gate + $noise_normalising}] 0.006 \
        pn_pair_1mhz_dbc [expr {$pair + $noise_normalising}] 0.006 \
        pn_tail_1mhz_dbc [expr {$tail + $noise_normalising}] 0.006 \
        pn_switch_1mhz_dbc [expr {$switch + $noise_normalising}] 0.006 \
        pn_low_offset_1mhz_dbc [expr {$low + $noise_normalising}] 0.006 \
        pn_1mhz_dbc [expr {[noise_bench_sum $noise_wide $low] + $noise_normalising}] 0.006 \
        pn_40khz_dbc [expr {$at_40k + $noise_normalising}] 0.006 \
        flicker_corner_khz [expr {1e3 * 10 ** (($flicker - $noise_wide) / 10)}] 0.06]
}

proc noise_bench_pick {expected names} {
    concat {*}[lmap {name hand tolerance} $expected {
        expr {$name in $names ? [list $name $hand $tolerance] : [continue]}
    }]
}

test noise-bench-low-offset {the low-offset terms, their sum, the total and the 40 kHz level} -body {
    noise_bench_off [lindex $noise_bench_a 1] [noise_bench_low_offset]
} -result {}

# One switch gives (5 GHz/A x 80 pA)^2 / (2 x 1 MHz^2) = 8e-14, -130.97 dB, and the two twice that,
# -127.96 dB. The bias node gives (120 MHz/V x 1.3 nV)^2 / 2e12 = 1.2168e-14, -139.15 dB, and the
# reference (110 MHz/V x 0.2 nV)^2 / 2e12 = 2.42e-16, -156.16 dB.
test noise-bench-new-terms {the switch, bias and replica terms of folder a} -body {
    noise_bench_off [lindex $noise_bench_a 1] [list \
        k_switch_mhz_ma 5.0 0.00006 \
        switch_flicker_pa 80.0 0.0006 \
        pn_switch_1mhz_dbc [expr {10 * log10(2 * 8e-14) + $noise_normalising}] 0.006 \
        k_bias_mhz_v [expr {(0.366 + 0.354) / (0.463 - 0.457)}] 0.0006 \
        bias_step_mv 3.0 0.0006 \
        bias_density_nv 1.3 0.0006 \
        pn_bias_1mhz_dbc [expr {10 * log10(1.2168e-14) + $noise_normalising}] 0.006 \
        k_replica_mhz_v [expr {(-0.437 - 0.443) / (0.456 - 0.464)}] 0.0006 \
        k_reference_mhz_pct [expr {(-0.437 - 0.443) / 2}] 0.00006 \
        replica_step_mv -4.0 0.0006 \
        replica_density_nv 0.2 0.0006 \
        pn_replica_1mhz_dbc [expr {10 * log10(2.42e-16) + $noise_normalising}] 0.006]
} -result {}

# Switches of 800 pA give 2 x (5 GHz/A x 800 pA)^2 / 2e12 = 1.6e-11, -107.96 dB, which rises as a
# flicker term by 30 log10(25) to -66.02 dB at 40 kHz, 11 dB over the next term there.
test noise-bench-switch-flicker-40k {loud switches lead the 40 kHz level and the flicker corner} -body {
    set folder [noise_bench_variant switch_flicker_40k]
    noise_bench_sizing $folder {switch_flicker 6.4E-19}
    set expected [noise_bench_low_offset 40e6 {switch_flicker 6.4E-19}]
    noise_bench_figures noise $folder [concat [list pn_switch_1mhz_dbc [expr {10 * log10(1.6e-11) + $noise_normalising}] 0.006] \
        [noise_bench_pick $expected {pn_1mhz_dbc pn_40khz_dbc flicker_corner_khz}]]
} -result {}

# In folder a the bias node's own 67 nV gives (120 MHz/V x 67 nV)^2 / (2 x 40 kHz^2) = 2.02e-8,
# -76.95 dB, the greatest term at 40 kHz. A reference of 200 nV there gives
# (110 MHz/V x 200 nV)^2 / 3.2e9 = 1.5125e-7, -68.20 dB, which leads instead.
test noise-bench-replica-own-40k {the reference's own 40 kHz density} -body {
    set folder [noise_bench_variant replica_own_40k]
    noise_bench_sizing $folder {replica_density_40k 2.0E-07}
    set expected [noise_bench_low_offset 40e6 {replica_density_40k 2.0E-07}]
    noise_bench_figures noise $folder [concat [noise_bench_pick $expected pn_40khz_dbc] \
        [list pn_replica_1mhz_dbc [expr {10 * log10(2.42e-16) + $noise_normalising}] 0.006]]
} -result {}

# 200 kHz of deviation on the 5 mV tone is 40 MHz/V, over the step's (0.363 + 0.297) MHz / 20 mV
# = 33 MHz/V, and vreg's term is (40 MHz/V x 9 nV)^2 / 2e12 = 6.48e-14, -131.88 dB.
test noise-bench-tone-over-step {a tone sensitivity greater than the step's} -body {
    noise_bench_off [lindex $noise_bench_a 1] [list \
        k_vreg_mhz_v 40.0 0.0006 \
        k_vreg_step_mhz_v 33.0 0.0006 \
        vreg_tone_over_step [expr {40 / 33.0}] 0.0006 \
        pn_vreg_1mhz_dbc [expr {10 * log10(6.48e-14) + $noise_normalising}] 0.006]
} -result {}

# 125 kHz is 25 MHz/V, and vreg's term (25 MHz/V x 9 nV)^2 / 2e12 = 2.53125e-14, -135.97 dB.
test noise-bench-tone-under-step {a tone sensitivity smaller than the step's} -body {
    set folder [noise_bench_variant tone_under_step]
    noise_bench_tone $folder 25e6
    set expected [noise_bench_low_offset 25e6]
    noise_bench_figures noise $folder [concat [noise_bench_pick $expected {pn_1mhz_dbc pn_40khz_dbc}] [list \
        k_vreg_mhz_v 25.0 0.0006 \
        k_vreg_step_mhz_v 33.0 0.0006 \
        vreg_tone_over_step [expr {25 / 33.0}] 0.0006 \
        pn_vreg_1mhz_dbc [expr {10 * log10(2.53125e-14) + $noise_normalising}] 0.006]]
} -result {}

test noise-bench-short-record {a record of 1100 periods is not read as a spectrum} -body {
    lassign $noise_bench_a status output message
    regexp -line -inline {^welch: .*$} $output
} -result {{welch: not read, the record holds 1100 periods, fewer than 16384}}

# vreg bends by 0.05 of its shift and tail by 0.15, the greatest now on a middle source
test noise-bench-curvature-middle {the greatest step curvature on the tail} -body {
    set folder [noise_bench_variant curvature_middle]
    noise_bench_step $folder vreg-up 0.3465 0.079 1.31 0.46
    noise_bench_step $folder vreg-down -0.3135 0.079 1.29 0.46
    noise_bench_step $folder tail-up 0.3864 0.079 1.30 0.46
    noise_bench_step $folder tail-down -0.2856 0.079 1.30 0.46
    noise_bench_figures noise $folder [list \
        step_curvature [expr {(0.3864 - 0.2856) / (0.3864 + 0.2856)}] 0.0006 \
        k_vreg_step_mhz_v 33.0 0.0006 \
        k_tail_mhz_ma 12.0 0.00006]
} -result {}

# vreg bends by 0.05 of its shift and bit 4's plate bias by 0.2, the greatest now last
test noise-bench-curvature-last {the greatest step curvature on the last bit's plate bias} -body {
    set folder [noise_bench_variant curvature_last]
    noise_bench_step $folder vreg-up 0.3465 0.079 1.31 0.46
    noise_bench_step $folder vreg-down -0.3135 0.079 1.29 0.46
    noise_bench_bias_step $folder 4 up 0.045
    noise_bench_bias_step $folder 4 down -0.030
    noise_bench_figures noise $folder [list \
        step_curvature [expr {0.015 / 0.075}] 0.0006 \
        k_bias4_mhz_v [expr {0.075 / 0.02}] 0.00006]
} -result {}

# plates 0.58 and 0.62 against 0.59 and 0.61 read the same mean, so only the mean counts
test noise-bench-bias-plates-mean {a bit whose two plates differ reads their mean} -body {
    set folder [noise_bench_variant bias_plates_mean]
    noise_bench_bias_step $folder 2 up 0.0086 0.60 0.62
    noise_bench_bias_step $folder 2 down -0.0086 0.57 0.61
    noise_bench_figures noise $folder {k_bias2_mhz_v 0.86 0.00006 bias2_step_mv 10.0 0.0006}
} -result {}

test noise-bench-bias-plate-missing {a bias step run without its plates} -body {
    set folder [noise_bench_variant bias_plate_missing]
    noise_bench_step $folder bias3-up 0.0002 0.079 1.30 0.46
    noise_bench_failure noise $folder
} -result {1 {step-bias3-up.txt: key "v(x1.pb3p)" not known in dictionary}}

test noise-bench-bias-flat {a plate bias step that moves no plate} -body {
    set folder [noise_bench_variant bias_flat]
    noise_bench_bias_step $folder 1 up 0.0001 0.6 0.6
    noise_bench_bias_step $folder 1 down -0.0001 0.6 0.6
    noise_bench_failure noise $folder
} -match glob -result {1 {bias1: sensitivity: all steps are 0.5999*}}

test noise-bench-switch-zero-shift {tail switch steps that move no frequency} -body {
    set folder [noise_bench_variant switch_zero_shift]
    noise_bench_step $folder switch-up 0 0.079 1.30 0.46
    noise_bench_step $folder switch-down 0 0.079 1.30 0.46
    noise_bench_failure noise $folder
} -match glob -result {1 {switch: the steps up and down give the same frequency, *}}

test noise-bench-bias-zero-shift {bias node steps that move no frequency} -body {
    set folder [noise_bench_variant bias_zero_shift]
    noise_bench_step $folder bias-up 0 0.079 1.30 0.463
    noise_bench_step $folder bias-down 0 0.079 1.30 0.457
    noise_bench_failure noise $folder
} -match glob -result {1 {bias: the steps up and down give the same frequency, *}}

test noise-bench-replica-zero-shift {reference steps that move no frequency} -body {
    set folder [noise_bench_variant replica_zero_shift]
    noise_bench_step $folder replica-up 0 0.079 1.30 0.456
    noise_bench_step $folder replica-down 0 0.079 1.30 0.464
    noise_bench_failure noise $folder
} -match glob -result {1 {replica: the steps up and down give the same frequency, *}}

test noise-bench-nbf-flat {bias node steps that move no bias node} -body {
    set folder [noise_bench_variant nbf_flat]
    noise_bench_step $folder bias-up 0.366 0.079 1.30 0.46
    noise_bench_step $folder bias-down -0.354 0.079 1.30 0.46
    noise_bench_failure noise $folder
} -match glob -result {1 {bias: sensitivity: all steps are 0.46*}}

test noise-bench-nbf-missing {a reference step run without the bias node} -body {
    set folder [noise_bench_variant nbf_missing]
    noise_bench_step $folder replica-down 0.443 0.079 1.30 {}
    noise_bench_failure noise $folder
} -result {1 {step-replica-down.txt: key "v(x1.nbf)" not known in dictionary}}

test noise-bench-tone-missing {a tone run that is not there} -body {
    set folder [noise_bench_variant tone_missing]
    file delete [file join $folder tone.txt]
    noise_bench_failure noise $folder
} -match glob -result {1 {tone.txt: read_wrdata: cannot read '*tone.txt': *}}

test noise-bench-vreg-tone-zero {a tone of zero on vreg} -body {
    set folder [noise_bench_variant vreg_tone_zero]
    noise_bench_sizing $folder {vreg_tone 0}
    noise_bench_failure noise $folder
} -result {1 {sizing.txt: vreg_tone is 0, not above zero}}

test noise-bench-tone-floor {a tone run of 0.199 V} -body {
    set folder [noise_bench_variant tone_floor]
    noise_bench_tone $folder 40e6 -amplitude 0.199
    noise_bench_failure noise $folder
} -result {1 {tone.txt: amplitude_floor: amplitude 0.199 is below the floor of 0.2}}

# the post reads the rises from 35.2 ns
test noise-bench-tone-short {a tone run of 2.99 periods of the tone} -body {
    set folder [noise_bench_variant tone_short]
    noise_bench_tone $folder 40e6 -duration [expr {35.2e-9 + 2.99e-6}]
    noise_bench_failure noise $folder
} -match glob -result {1 {tone.txt: tone_deviation: the record of * s holds 2.99 periods of the 1e6 Hz tone, needs at least 3}}

test noise-bench-bias-density-zero {a plate bias density of zero at 40 kHz} -body {
    set folder [noise_bench_variant bias_density_zero]
    noise_bench_sizing $folder {bias0_density_40k 0}
    noise_bench_failure noise $folder
} -result {1 {bias0 at 40 kHz: low_offset_level: density 0 is not above zero}}

test noise-bench-sizing-bias-missing {a sizing file without bit 4's density at 40 kHz} -body {
    set folder [noise_bench_variant sizing_bias_missing]
    noise_bench_sizing $folder {} bias4_density_40k
    noise_bench_failure noise $folder
} -result {1 {sizing.txt: bias4_density_40k is missing}}

test noise-bench-left-out-past {sources that leave out 5.1 % of the tank's differential noise} -body {
    set folder [noise_bench_variant left_out_past]
    noise_bench_sizing $folder {tank_left_out_share 0.051}
    noise_bench_failure noise $folder
} -result {1 {the injected sources leave out 5.1 % of the tank's differential noise at the target, over 5 %}}

test noise-bench-left-out-inside {sources that leave out 4.9 % of the tank's differential noise} -body {
    set folder [noise_bench_variant left_out_inside]
    noise_bench_sizing $folder {tank_left_out_share 0.049}
    noise_bench_figures noise $folder {tank_left_out_pct 4.9 0.006 amplitude_v 0.8 0.00006}
} -result {}

test noise-bench-floor-past {a base run whose jitter is 9.9 dB under the jitter record's} -body {
    set folder [noise_bench_variant floor_past]
    noise_bench_base $folder -9.9
    noise_bench_failure noise $folder
} -result {1 {the period jitter without injection is only 9.9 dB under the injected one, less than 10.0 dB}}

test noise-bench-floor-inside {a base run whose jitter is 10.1 dB under the jitter record's} -body {
    set folder [noise_bench_variant floor_inside]
    noise_bench_base $folder -10.1
    noise_bench_figures noise $folder {numerical_floor_db -10.1 0.06}
} -result {}

# the periods before 20 ns swing 2.1 % wider than the rest
test noise-bench-creep-past {a jitter record whose envelope changes 2.1 % before noise_on} -body {
    set folder [noise_bench_variant creep_past]
    noise_bench_jitter $folder -creep 0.021
    noise_bench_failure noise $folder
} -result {1 {jitter.txt: settled: envelope changed 2.1 % over the last 1.8e-08 s, limit 2 %}}

test noise-bench-floor-under {a jitter record of 0.199 V} -body {
    set folder [noise_bench_variant floor_under]
    noise_bench_jitter $folder -amplitude 0.199
    noise_bench_failure noise $folder
} -result {1 {jitter.txt: amplitude_floor: amplitude 0.199 is below the floor of 0.2}}

# outp and outn each carry 0.105 of the differential voltage in phase
test noise-bench-common-past {a jitter record whose common mode is 10.5 % of its swing} -body {
    set folder [noise_bench_variant common_past]
    noise_bench_jitter $folder -even 0.105
    noise_bench_failure noise $folder
} -result {1 {jitter.txt: common_mode: common-mode swing is 10.5 % of the differential swing, limit 10 %}}

test noise-bench-tail-white {a tail density at 1 MHz equal to its white density} -body {
    set folder [noise_bench_variant tail_white]
    noise_bench_sizing $folder {tail_total 3.2E-23}
    noise_bench_failure noise $folder
} -result {1 {the tail resistor's density at 1 MHz is not above its white density}}

test noise-bench-zero-shift {vreg steps that move no frequency} -body {
    set folder [noise_bench_variant zero_shift]
    noise_bench_step $folder vreg-up 0 0.079 1.31 0.46
    noise_bench_step $folder vreg-down 0 0.079 1.29 0.46
    noise_bench_failure noise $folder
} -match glob -result {1 {vreg: the steps up and down give the same frequency, *}}

# up and down equal but off the base
test noise-bench-zero-shift-off-base {vreg steps that move the frequency alike} -body {
    set folder [noise_bench_variant zero_shift_off_base]
    noise_bench_step $folder vreg-up 0.3 0.079 1.31 0.46
    noise_bench_step $folder vreg-down 0.3 0.079 1.29 0.46
    noise_bench_failure noise $folder
} -match glob -result {1 {vreg: the steps up and down give the same frequency, *}}

test noise-bench-sizing-line {a sizing line without an equals sign} -body {
    set folder [noise_bench_variant sizing_line]
    noise_bench_rewrite [file join $folder sizing.txt] {"code = 12" "code 12"}
    noise_bench_failure noise $folder
} -result {1 {sizing.txt: line 'code 12' is not name = value}}

test noise-bench-sizing-missing {a sizing file without tail_total} -body {
    set folder [noise_bench_variant sizing_missing]
    noise_bench_sizing $folder {} tail_total
    noise_bench_failure noise $folder
} -result {1 {sizing.txt: tail_total is missing}}

test noise-bench-sizing-new-missing {sizing files without the switch, bias node or reference density} -body {
    lmap name {switch_flicker bias_density replica_density} {
        set folder [noise_bench_variant sizing_${name}_missing]
        noise_bench_sizing $folder {} $name
        noise_bench_failure noise $folder
    }
} -result {{1 {sizing.txt: switch_flicker is missing}} {1 {sizing.txt: bias_density is missing}} {1 {sizing.txt: replica_density is missing}}}

test noise-bench-sizing-garbled {a sizing value that is not a number} -body {
    set folder [noise_bench_variant sizing_garbled]
    noise_bench_sizing $folder {noise_gain 1OOO}
    noise_bench_failure noise $folder
} -match glob -result {1 {*sizing.txt*noise_gain '1OOO' is not a finite number}}

test noise-bench-step-garbled {a step run with a value that is not a number} -body {
    set folder [noise_bench_variant step_garbled]
    noise_bench_rewrite [file join $folder step-pair-up.txt] {1.3000000000e+00 1.30000OOOOOe+00}
    noise_bench_failure noise $folder
} -match glob -result {1 {step-pair-up.txt: read_wrdata: '*step-pair-up.txt' line 3 field '1.30000OOOOOe+00' is not a finite number}}

test noise-bench-step-missing {a step run that is not there} -body {
    set folder [noise_bench_variant step_missing]
    file delete [file join $folder step-tail-down.txt]
    noise_bench_failure noise $folder
} -match glob -result {1 {step-tail-down.txt: read_wrdata: cannot read '*step-tail-down.txt': *}}

test noise-bench-jitter-missing {a jitter record that is not there} -body {
    set folder [noise_bench_variant jitter_missing]
    file delete [file join $folder jitter.txt]
    noise_bench_failure noise $folder
} -match glob -result {1 {jitter.txt: read_wrdata: cannot read '*jitter.txt': *}}

# the static case's folder

set static_sizing {
    device_current 0.00136553
    noise_gain 1000
    sample 2E-11
    density_1 4.97452E-22
    density_2 3.18994E-23
}
set static_rows {
    100e6 7.2e-9 1.8e-9
    200e6 7.0e-9 1.8e-9
    400e6 6.8e-9 1.7e-9
    700e6 6.2e-9 1.6e-9
    1e9 5.6e-9 1.4e-9
}
set static_seed 12

# band means of the squared densities over the five rows, all within 100 MHz to 1 GHz
array set static_expected {device 0.0 resistor 0.0 both 0.0}
foreach {static_frequency static_device static_resistor} $static_rows {
    set static_expected(device) [expr {$static_expected(device) + $static_device ** 2 / 5}]
    set static_expected(resistor) [expr {$static_expected(resistor) + $static_resistor ** 2 / 5}]
    set static_expected(both) [expr {$static_expected(both) + ($static_device ** 2 + $static_resistor ** 2) / 5}]
}

# The three runs share one seed, so that their readings differ by their planted offsets
# exactly and the pick of the worst does not hang on the statistics.
proc noise_bench_static_write {folder run offset} {
    global static_expected static_seed
    noise_waveforms::write_static [file join $folder static-$run.txt] \
        [expr {$static_expected($run) * 10 ** ($offset / 10.0)}] 1000 $static_seed
}

# folder a plants the device 0.2 dB over its density, the resistor 0.1 dB under and both at it
set static_a [file join $noise_bench_folder static_a]
file mkdir $static_a
noise_waveforms::write_values [file join $static_a sizing.txt] $static_sizing
noise_waveforms::write_noise [file join $static_a noise.txt] $static_rows
noise_bench_static_write $static_a device 0.2
noise_bench_static_write $static_a resistor -0.1
noise_bench_static_write $static_a both 0.0

proc noise_bench_static_variant {name} {
    global static_a noise_bench_folder
    files::vary_folder $static_a [file join $noise_bench_folder $name]
}

# the printed worst against the greatest of the printed offsets, and whether it is within
proc noise_bench_static_worst {output} {
    foreach name {device resistor both worst} {
        regexp -line "^(?:static_)?${name}(?:_against_noise)?_db = (\\S+)$" $output - value($name)
    }
    regexp -line {^static_within_tolerance = (\S+)$} $output - within
    set greatest [tcl::mathfunc::max {*}[lmap name {device resistor both} {expr {abs($value($name))}}]]
    set first [lsearch [lmap name {device resistor both} {expr {abs($value($name)) == $greatest}}] 1]
    list [lindex {device resistor both} $first] [expr {$value(worst) == [format %.3f $greatest]}] $within
}

# The band mean of the 36 bins from 100 MHz to 1 GHz over 47 half-overlapping Hann segments has a
# relative standard deviation near 3.5 %, as the window ties each bin's power to its neighbours'
# with a correlation of 4/9. Three of them, 0.43 dB, are held as 0.45 dB. Seed 12's noise reads
# 0.003 dB under its density, which leaves the 0.6 dB case clear of the limit of 0.5 dB.
set static_bench_a [noise_bench_run noise_static $static_a]

test noise-bench-static-figures {figures of the static folder a against their hand values} -body {
    lassign $static_bench_a status output message
    if {$status} {
        return $message
    }
    noise_bench_off $output [list \
        device_density_a2 4.975e-22 0.0006e-22 \
        resistor_density_a2 3.190e-23 0.0006e-23 \
        device_current_ma 1.3655 0.00006 \
        device_noise_nv [expr {sqrt($static_expected(device)) * 1e9}] 0.00006 \
        resistor_noise_nv [expr {sqrt($static_expected(resistor)) * 1e9}] 0.00006 \
        both_noise_nv [expr {sqrt($static_expected(both)) * 1e9}] 0.00006 \
        device_against_noise_db 0.2 0.45 \
        resistor_against_noise_db -0.1 0.45 \
        both_against_noise_db 0.0 0.45 \
        static_within_tolerance 1 0]
} -result {}

# each printed offset is rounded to 0.001 dB, so a difference of two is held to 0.0011 dB
proc noise_bench_static_offsets {output} {
    foreach name {device resistor both} {
        regexp -line "^${name}_against_noise_db = (\\S+)$" $output - value($name)
    }
    set off {}
    foreach {name planted} {device 0.2 resistor -0.1} {
        set difference [expr {$value($name) - $value(both)}]
        if {abs($difference - $planted) > 0.0011} {
            lappend off "$name against both $difference not $planted"
        }
    }
    return $off
}

test noise-bench-static-offsets {the runs' offsets from one another} -body {
    noise_bench_static_offsets [lindex $static_bench_a 1]
} -result {}

test noise-bench-static-worst-first {the worst offset on the device, the first run} -body {
    noise_bench_static_worst [lindex $static_bench_a 1]
} -result {device 1 1}

test noise-bench-static-off {the run of both sources 0.6 dB under its density, the worst now last} -body {
    set folder [noise_bench_static_variant static_off]
    noise_bench_static_write $folder both -0.6
    lassign [noise_bench_run noise_static $folder] status output message
    list $status [noise_bench_static_worst $output]
} -result {0 {both 1 0}}

test noise-bench-static-row {a noise.txt row cut short} -body {
    set folder [noise_bench_static_variant static_row]
    noise_bench_cut [file join $folder noise.txt] {^(4e\+08 \S+) .*$}
    noise_bench_failure noise_static $folder
} -result {1 {noise.txt: row '4e+08 7.009280E-09' is not frequency total device resistor}}

test noise-bench-static-garbled {a noise.txt value that is not a number} -body {
    set folder [noise_bench_static_variant static_garbled]
    noise_bench_rewrite [file join $folder noise.txt] {7.200000E-09 7.2OOOOOE-09}
    noise_bench_failure noise_static $folder
} -match glob -result {1 {*noise.txt*'7.2OOOOOE-09' is not a finite number}}

# the method's folder

# the records' levels at 1 MHz on 1.82 GHz, as their post printed them
set method_wide {wide0 -119.50 wide1 -120.50}
set method_periods 12288

# the period jitter that gives a level at 1 MHz on 1.82 GHz at the gain of 30 dB
proc noise_bench_method_sigma {level} {
    global noise_frequency
    set at_f0 [expr {$level - 20 * log10(1.82e9 / $noise_frequency)}]
    expr {sqrt(10 ** ($at_f0 / 10) * 1000 * 1e12 / $noise_frequency ** 3)}
}

proc noise_bench_method_post {folder name run figures} {
    set path [file join $folder $name spec [lindex $run 0] [lindex $run 1]]
    file mkdir $path
    noise_waveforms::write_values [file join $path post.log] $figures
    return $path
}

# the records hold the fewest periods the script takes, 12288, and their crossings fall on
# samples, so that four samples a period are enough
proc noise_bench_method_record {folder name periods seed} {
    global method_wide noise_frequency
    set run [list noise tt_periods_40000.0_stream_[string index $name end].0]
    set path [noise_bench_method_post $folder $name $run [list pn_wide_1mhz_dbc [dict get $method_wide $name] \
        noise_on_ns 30.000 noise_gain_db 30.0 q_loaded 7.90 f0_ghz 1.81000]]
    noise_waveforms::write_run [file join $path jitter.txt] -frequency $noise_frequency -samples 4 \
        -jitter_from 35e-9 -periods $periods -sigma [noise_bench_method_sigma [dict get $method_wide $name]] -seed $seed
}

set method_a [file join $noise_bench_folder method_a]
noise_bench_method_post $method_a static {noise_static tt} {
    device_against_noise_db -0.210 resistor_against_noise_db -0.071 both_against_noise_db -0.213
    static_worst_db 0.213
}
noise_waveforms::write_values [file join [noise_bench_method_post $method_a base {noise tt} \
    {pn_wide_1mhz_dbc -119.82 noise_gain_db 30.0 f0_ghz 1.81000}] sizing.txt] {target 1.82e9}
noise_bench_method_post $method_a gain {noise tt_noise_gain_10000.0} {pn_wide_1mhz_dbc -119.64 noise_gain_db 40.0}
noise_bench_method_record $method_a wide0 $method_periods 21
noise_bench_method_record $method_a wide1 $method_periods 22
noise_bench_method_post $method_a shaped {noise tt_periods_40000.0_shaped_density_100n} {
    shaped_sum_1mhz_dbc -117.31 shaped_welch_1mhz_dbc -117.52 shaped_against_sum_db -0.21
    shaped_sensitivity_ratio 0.962
}
# The noise post reads k_vreg_mhz_v from its own 1 MHz tone on vreg and prints the static step's
# figure as k_vreg_step_mhz_v, which the method takes as the step.
noise_bench_method_post $method_a tone {noise tt_periods_6000.0_tone_amplitude_20m} {
    k_vreg_mhz_v 31.212 k_vreg_step_mhz_v 32.584 vreg_tone_over_step 0.958 k_vreg_tone_mhz_v 31.907
    tone_against_step 0.979
}

proc noise_bench_method_variant {name} {
    global method_a noise_bench_folder
    files::vary_folder $method_a [file join $noise_bench_folder $name]
}

set method_bench_a [noise_bench_run noise_method $method_a]

test noise-bench-method-figures {figures of the method folder a that its runs printed} -body {
    lassign $method_bench_a status output message
    if {$status} {
        return $message
    }
    noise_bench_off $output {
        records 2 0
        record_wide0_wide_1mhz_dbc -119.50 0.006
        record_wide1_wide_1mhz_dbc -120.50 0.006
        leeson_q_loaded 7.90 0.006
        static_device_db -0.210 0.0006
        static_resistor_db -0.071 0.0006
        static_both_db -0.213 0.0006
        gain_low_db 30.0 0.06
        gain_high_db 40.0 0.06
        wide_at_low_gain_dbc -119.82 0.006
        wide_at_high_gain_dbc -119.64 0.006
        gain_linearity_db 0.18 0.006
        shaped_sum_1mhz_dbc -117.31 0.006
        shaped_welch_1mhz_dbc -117.52 0.006
        shaped_against_sum_db -0.21 0.006
        shaped_sensitivity_ratio 0.962 0.0006
        k_vreg_step_mhz_v 32.584 0.0006
        k_vreg_tone_mhz_v 31.907 0.0006
        tone_against_step 0.979 0.0006
    }
} -result {}

# the records' levels are already on 1.82 GHz, so their mean power is the hand value
test noise-bench-method-jitter {the two records' wide-band levels averaged} -body {
    lassign $method_bench_a status output message
    noise_bench_off $output [list jitter_1mhz_dbc [expr {10 * log10((10 ** (-119.50 / 10) + 10 ** (-120.50 / 10)) / 2)}] 0.006]
} -result {}

test noise-bench-method-periods {the periods of each record} -body {
    lassign $method_bench_a status output message
    noise_bench_off $output [list record_wide0_periods $method_periods 0 record_wide1_periods $method_periods 0]
} -result {}

test noise-bench-method-static-missing {a method folder without the static run} -body {
    set folder [noise_bench_method_variant method_static_missing]
    file delete -force [file join $folder static]
    noise_bench_failure noise_method $folder
} -match glob -result {1 {static: 0 run folders under *static/spec, not 1}}

test noise-bench-method-two-runs {a base run with two run folders} -body {
    set folder [noise_bench_method_variant method_two_runs]
    file copy [file join $folder base spec noise tt] [file join $folder base spec noise tt_noise_gain_1000.0]
    noise_bench_failure noise_method $folder
} -match glob -result {1 {base: 2 run folders under *base/spec, not 1}}

test noise-bench-method-target-missing {a base run without the sizing that holds the target} -body {
    set folder [noise_bench_method_variant method_target_missing]
    file delete [glob [file join $folder base spec * * sizing.txt]]
    noise_bench_failure noise_method $folder
} -match glob -result {1 {read_values: cannot read '*base*sizing.txt': *}}

test noise-bench-method-figure-missing {a gain run whose post.log lacks the wide-band level} -body {
    set folder [noise_bench_method_variant method_figure_missing]
    noise_bench_method_post $folder gain {noise tt_noise_gain_10000.0} {noise_gain_db 40.0}
    noise_bench_failure noise_method $folder
} -result {1 {gain: pn_wide_1mhz_dbc was not printed}}

test noise-bench-method-no-record {a method folder without wide-band records} -body {
    set folder [noise_bench_method_variant method_no_record]
    file delete -force [file join $folder wide0] [file join $folder wide1]
    noise_bench_failure noise_method $folder
} -match glob -result {1 {no wide-band record under *method_no_record}}

test noise-bench-method-record-missing {a wide-band run without its record} -body {
    set folder [noise_bench_method_variant method_record_missing]
    file delete [glob [file join $folder wide0 spec * * jitter.txt]]
    noise_bench_failure noise_method $folder
} -match glob -result {1 {read_wrdata: cannot read '*wide0*jitter.txt': *}}

test noise-bench-method-short-record {a record one period short of two segments of 8192} -body {
    set folder [noise_bench_method_variant method_short_record]
    noise_bench_method_record $folder wide1 [expr {$method_periods - 1}] 22
    noise_bench_failure noise_method $folder
} -result {1 {phase_spectrum: 12287 phase steps hold 1 segment of 8192, needs at least 2}}
