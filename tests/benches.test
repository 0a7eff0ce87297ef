namespace import ::tcltest::*

source [file join $root tests cases bench_waveforms.tcl]
set benches_folder [file join $root build test_build benches]
file delete -force $benches_folder
file mkdir $benches_folder

# stdout, and the first line of stderr when the post-processor stops
proc bench_run {name folder} {
    global root benches_folder
    set script [file join $root benches $name.tcl]
    set errors [file join $benches_folder errors.txt]
    set arguments [expr {$folder eq {} ? {} : [list $folder]}]
    set status [catch {exec tclsh $script {*}$arguments 2> $errors} output]
    set channel [open $errors]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output $message]
}

# printed figures that differ from hand values by more than their tolerance
proc figures_off {output expected} {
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
            lappend off "$name [dict get $printed $name] not $hand"
        }
    }
    return $off
}

proc bench_figures {name folder expected} {
    lassign [bench_run $name $folder] status output message
    if {$status} {
        return [list failed $message]
    }
    return [figures_off $output $expected]
}

# whether the run failed, whether its message names the run, and the message
proc bench_failure {name folder run} {
    lassign [bench_run $name $folder] status output message
    lassign [split $run -] kind code setting
    set named [expr {[string match "code $code at vtune $setting: *" $message]
        || [string match "*$run.txt*" $message]}]
    return [list $status $named $message]
}

# tune

# code n at 2050 - 12 n MHz at 0.2 V and 20 MHz higher at 1.0 V, 0.8 V
# differential, so that codes overlap by 8 MHz and K_VCO is 25 MHz/V
proc tune_plan {shifts amplitudes {currents {}}} {
    set plan {}
    for {set code 0} {$code < 32} {incr code} {
        dict set plan tune-$code-0.2 [list -frequency [expr {(2050 - 12 * $code) * 1e6}]]
        dict set plan tune-$code-1.0 [list -frequency [expr {(2070 - 12 * $code) * 1e6}]]
    }
    foreach {code tunes megahertz} $shifts {
        foreach tune $tunes {
            set frequency [dict get $plan tune-$code-$tune -frequency]
            dict set plan tune-$code-$tune -frequency [expr {$frequency + $megahertz * 1e6}]
        }
    }
    foreach {run amplitude} $amplitudes {
        dict set plan $run -amplitude $amplitude
    }
    foreach {run current} $currents {
        dict set plan $run -current $current
    }
    return $plan
}

# hand values of folder a
# code 0 at 2080 and 2100 MHz gives f_high and a gap of 22 MHz above the band
# code 14 up 5 MHz leaves an overlap of 3 MHz to code 15
# code 20 up 15 MHz opens a gap of 7 MHz to code 21
# code 31 at 1638 and 1658 MHz gives f_low and a gap of 32 MHz below the band
# K_VCO is 18.75 MHz/V at code 5, 37.5 at code 9, 31.25 at code 24 and 21.25 at code 27
# the least amplitude is 0.5 V at code 7, before 0.6 V at code 22
# every run draws 3.2 mA but code 3 at 1.0 V, 4.1 mA, and code 28 at 0.2 V, 2.9 mA
set tune_a [bench_waveforms::write_folder [file join $benches_folder tune_a] [tune_plan {
    0 {0.2 1.0} 30
    14 {0.2 1.0} 5
    20 {0.2 1.0} 15
    31 {0.2 1.0} -40
    5 1.0 -5
    9 1.0 10
    24 1.0 5
    27 1.0 -3
} {tune-7-0.2 0.5 tune-22-1.0 0.6} {tune-3-1.0 4.1e-3 tune-28-0.2 2.9e-3}]]

set figures_a {
    f_low_ghz 1.6380 0.0002
    f_high_ghz 2.1000 0.0002
    overlap_min_mhz -7.00 0.05
    kvco_min_mhz_v 18.75 0.1
    kvco_max_mhz_v 37.50 0.1
    amplitude_min_v 0.500 0.005
    i_core_max_ma 4.100 0.001
    i_core_min_ma 2.900 0.001
}

# hand values of folder b, whose extremes come in the other order
# code 1 at 2082 and 2102 MHz gives f_high and a gap of 39 MHz above the band
# code 12 up 17 MHz opens a gap of 9 MHz to code 13
# code 25 up 5 MHz leaves an overlap of 3 MHz to code 26
# code 31 up 20 MHz leaves f_low at code 30 at 1690 MHz
# K_VCO is 21.25 MHz/V at code 2, 31.25 at code 3, 18.75 at code 7 and 37.5 at code 22
# the least amplitude is 0.5 V at code 26, after 0.6 V at code 4
# the greatest current is 4.3 mA at code 29, the least 2.7 mA at code 2
set tune_b [bench_waveforms::write_folder [file join $benches_folder tune_b] [tune_plan {
    1 {0.2 1.0} 44
    12 {0.2 1.0} 17
    25 {0.2 1.0} 5
    31 {0.2 1.0} 20
    2 1.0 -3
    3 1.0 5
    7 1.0 -5
    22 1.0 10
} {tune-4-1.0 0.6 tune-26-0.2 0.5} {tune-2-0.2 2.7e-3 tune-29-1.0 4.3e-3}]]

proc tune_variant {name changes {removed {}}} {
    global tune_a benches_folder
    set changes [dict map {run options} $changes {linsert $options 0 bench_waveforms::write_run}]
    return [files::vary_folder $tune_a [file join $benches_folder $name] $changes $removed]
}

test tune-figures {figures of the 64 planted runs against their hand values} -body {
    bench_figures tune $tune_a $figures_a
} -result {}

test tune-figures-reordered {the extremes at other codes and in the other order} -body {
    bench_figures tune $tune_b {
        f_low_ghz 1.6900 0.0002
        f_high_ghz 2.1020 0.0002
        overlap_min_mhz -9.00 0.05
        kvco_min_mhz_v 18.75 0.1
        kvco_max_mhz_v 37.50 0.1
        amplitude_min_v 0.500 0.005
        i_core_max_ma 4.300 0.001
        i_core_min_ma 2.700 0.001
    }
} -result {}

test tune-file-missing {a run file that is not there} -body {
    bench_failure tune [tune_variant tune_missing {} tune-3-1.0] tune-3-1.0
} -match glob -result {1 1 {code 3 at vtune 1.0: read_wrdata: cannot read '*tune-3-1.0.txt': *}}

test tune-garbled {a run file cut off inside a line} -body {
    set folder [tune_variant tune_garbled {}]
    set path [file join $folder tune-2-0.2.txt]
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 0 500]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines end end [string range [lindex $lines end] 0 19]] \n]
    close $channel
    bench_failure tune $folder tune-2-0.2
} -match glob -result {1 1 {code 2 at vtune 0.2: read_wrdata: '*tune-2-0.2.txt' line 501 has 2 fields, the header has 4}}

test tune-one-node {a run file that holds v(outp) alone} -body {
    set folder [tune_variant tune_one_node {}]
    set path [file join $folder tune-1-0.2.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^(\S+ \S+) \S+ (\S+)$} [string map {" v(outn)" ""} $text] {\1 \2}]
    close $channel
    bench_failure tune $folder tune-1-0.2
} -match glob -result {1 1 *}

test tune-dead {a run that rings down} -body {
    bench_failure tune [tune_variant tune_dead {tune-4-0.2 {-frequency 2002e6 -sigma -2e8}}] tune-4-0.2
} -match glob -result {1 1 {code 4 at vtune 0.2: settled: envelope changed * % over the last 2e-08 s, limit 2 %}}

# 0.55 V and 0.25 V a side in phase, 0.3 V differential
test tune-even-mode {a run whose tank nodes swing in phase} -body {
    bench_failure tune [tune_variant tune_even_mode {tune-1-1.0 {-frequency 2058e6 -amplitude 0.3 -even 0.4}}] tune-1-1.0
} -match glob -result {1 1 {code 1 at vtune 1.0: common_mode: common-mode swing is 133 % of the differential swing, limit 10 %}}

# exp(1.478e6 t) grows by 3 % over 20 ns, which reads as 2.9 % of the last amplitude
test tune-growing {a run whose envelope still grows} -body {
    bench_failure tune [tune_variant tune_growing {tune-5-1.0 {-frequency 2005e6 -amplitude 0.75 -sigma 1.478e6}}] tune-5-1.0
} -match glob -result {1 1 {code 5 at vtune 1.0: settled: envelope changed 2.9* % over the last 2e-08 s, limit 2 %}}

test tune-floor-over {a run of 0.25 V, just over the floor} -body {
    set folder [tune_variant tune_floor_over {tune-29-0.2 {-frequency 1702e6 -amplitude 0.25}}]
    bench_figures tune $folder [string map {"amplitude_min_v 0.500" "amplitude_min_v 0.250"} $figures_a]
} -result {}

test tune-floor-under {a run of 0.19 V, just under the floor} -body {
    bench_failure tune [tune_variant tune_floor_under {tune-3-0.2 {-frequency 2014e6 -amplitude 0.19}}] tune-3-0.2
} -match glob -result {1 1 {code 3 at vtune 0.2: amplitude_floor: amplitude 0.19* is below the floor of 0.2}}

test tune-off-ground {the last run, starting 0.2 V off ground} -body {
    bench_failure tune [tune_variant tune_off_ground {tune-31-1.0 {-frequency 1658e6 -offset 0.2}}] tune-31-1.0
} -match glob -result {1 1 {code 31 at vtune 1.0: at_rest: the run starts at 0.2 V, beyond 0.1 V of the operating point}}

test tune-signoff-dir {the folder given by SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [file join $benches_folder tune_floor_under]
    bench_failure tune {} tune-3-0.2
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {1 1 {code 3 at vtune 0.2: amplitude_floor: *}}

# loop gain

# active runs start at 0.5 mV and are squashed toward 0.4 V, passive runs start at 1 mV
# code 31 grows as exp(1.3e8 t) against exp(-4.45e8 t), a loop gain of 1.292
# code 0 grows at 2.2e8 against -5.5e8, a loop gain of 1.400
# codes 7, 15 and 23 give 1.240, 1.3125 and 1.348, so the least is code 7's
# the passive tanks' Q, pi f / |sigma|, is 12.00 at code 31 and 11.88 at code 0
# at a coil Q of 80 %, code 31 decays at -0.6e8 against -5.0e8, a loop gain of 0.880
# and code 0 grows at 0.7e8 against -6.0e8, a loop gain of 1.117
# codes 7, 15 and 23 give 1.091, 1.075 and 1.059, so the least is code 31's
proc growth_plan {} {
    set plan {}
    foreach {code frequency scale active passive} {
        31 1.70e9 1.0 1.3e8 -4.45e8
        0 2.08e9 1.0 2.2e8 -5.5e8
        7 1.95e9 1.0 1.2e8 -5.0e8
        15 1.85e9 1.0 1.5e8 -4.8e8
        23 1.76e9 1.0 1.6e8 -4.6e8
        31 1.70e9 0.8 -0.6e8 -5.0e8
        0 2.08e9 0.8 0.7e8 -6.0e8
        7 1.95e9 0.8 0.5e8 -5.5e8
        15 1.85e9 0.8 0.4e8 -5.3e8
        23 1.76e9 0.8 0.3e8 -5.1e8
    } {
        dict set plan growth-$code-1.2-$scale [list -frequency $frequency -amplitude 0.5e-3 \
            -sigma $active -limit 0.4 -duration 25e-9]
        dict set plan growth-$code-0-$scale [list -frequency $frequency -amplitude 1e-3 \
            -sigma $passive -duration 25e-9]
    }
    return $plan
}

set growth [bench_waveforms::write_folder [file join $benches_folder growth] [growth_plan]]
bench_waveforms::write_admittance [file join $growth admittance-31-1.2.txt] 1.3e8
bench_waveforms::write_admittance [file join $growth admittance-31-0.txt] -4.45e8

proc growth_variant {name changes {removed {}}} {
    global growth benches_folder
    set changes [dict map {run options} $changes {linsert $options 0 bench_waveforms::write_run}]
    return [files::vary_folder $growth [file join $benches_folder $name] $changes $removed]
}

test loop-gain-figures {rates and loop gains against their hand values} -body {
    bench_figures loop_gain $growth {
        loop_gain_low 1.292 0.013
        growth_low_per_us 130.0 1.3
        decay_low_per_us -445.0 4.5
        f_small_low_ghz 1.7000 0.0005
        loop_gain_high 1.400 0.014
        growth_high_per_us 220.0 2.2
        decay_high_per_us -550.0 5.5
        f_small_high_ghz 2.0800 0.0005
        loop_gain_low_q80 0.880 0.009
        growth_low_q80_per_us -60.0 0.6
        decay_low_q80_per_us -500.0 5.0
        f_small_low_q80_ghz 1.7000 0.0005
        loop_gain_high_q80 1.117 0.011
        growth_high_q80_per_us 70.0 0.7
        decay_high_q80_per_us -600.0 6.0
        f_small_high_q80_ghz 2.0800 0.0005
        loop_gain_min 1.240 0.012
        loop_gain_min_code 7 0
        loop_gain_min_q80 0.880 0.009
        loop_gain_min_q80_code 31 0
        loop_gain_low_ac 1.292 0.013
        q_tank_low 12.00 0.12
        q_tank_high 11.88 0.12
    }
} -result {}

# the admittance's pole at half the growth rate gives 1.146, 50 % short in its excess over 1
test loop-gain-methods-disagree {the admittance's loop gain far from the growth's} -body {
    set folder [growth_variant growth_disagree {}]
    bench_waveforms::write_admittance [file join $folder admittance-31-1.2.txt] 0.65e8
    lassign [bench_run loop_gain $folder] status output message
    list $status $message
} -result {1 {code 31: loop gain 1.146 from the admittance against 1.292 from the growth, more than 10 % apart in their excess over 1}}

# 1.320 from the admittance is 9.6 % over the growth's 0.292 excess, just inside
test loop-gain-methods-agree {the admittance's loop gain just inside the agreement} -body {
    set folder [growth_variant growth_agree {}]
    bench_waveforms::write_admittance [file join $folder admittance-31-1.2.txt] [expr {0.320 * 4.45e8}]
    bench_figures loop_gain $folder {loop_gain_low_ac 1.320 0.001}
} -result {}

test loop-gain-admittance-missing {an admittance file that is not there} -body {
    set folder [growth_variant growth_no_admittance {}]
    file delete [file join $folder admittance-31-0.txt]
    lassign [bench_run loop_gain $folder] status output message
    list $status $message
} -match glob -result {1 {admittance-31-0.txt: read_wrdata: cannot read *}}

test loop-gain-passive-grows {a passive run that grows} -body {
    lassign [bench_run loop_gain [growth_variant growth_passive_grows {growth-31-0-0.8
        {-frequency 1.70e9 -amplitude 1e-3 -sigma 1e8 -duration 25e-9}}]] status output message
    list $status $message
} -match glob -result {1 {code 31, coil at 0.8 of its Q: loop_gain: passive rate 1000000* 1/s is not negative, the tank with the pair off must decay}}

test loop-gain-missing {a growth file that is not there} -body {
    bench_failure loop_gain [growth_variant growth_missing {} growth-0-0-0.8] growth-0-0-0.8
} -match glob -result {1 1 {growth-0-0-0.8.txt: read_wrdata: cannot read '*growth-0-0-0.8.txt': *}}

# exp(1e9 t) from 0.3 mV passes 25 mV at 4.4 ns, 6 periods after the fit starts,
# and reaches 0.4 V, where the frequency has fallen 3 %, a loop gain of 2.818
set growth_fast [growth_variant growth_fast {growth-0-1.2-1.0
    {-frequency 2.08e9 -amplitude 0.3e-3 -sigma 1e9 -limit 0.4 -pull 0.03 -duration 25e-9}}]

test loop-gain-fast {a growth that passes 25 mV within a few periods} -body {
    bench_figures loop_gain $growth_fast {
        growth_high_per_us 1000.0 20.0
        loop_gain_high 2.818 0.056
    }
} -result {}

test loop-gain-fast-frequency {the small-signal frequency of the fast growth} -body {
    bench_figures loop_gain $growth_fast {
        f_small_high_ghz 2.0800 0.0021
    }
} -result {}
