namespace import ::tcltest::*

source [file join $root tests cases startup_waveforms.tcl]
set startup_folder [file join $root build test_build startup]
file delete -force $startup_folder
file mkdir $startup_folder

# stdout, and the first line of stderr when the post-processor stops
proc startup_run {folder} {
    global root startup_folder
    set errors [file join $startup_folder errors.txt]
    set arguments [expr {$folder eq {} ? {} : [list $folder]}]
    set status [catch {exec tclsh [file join $root benches startup.tcl] {*}$arguments 2> $errors} output]
    set channel [open $errors]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output $message]
}

# printed figures that differ from hand values by more than their tolerance
proc startup_figures {folder expected} {
    lassign [startup_run $folder] status output message
    if {$status} {
        return [list failed $message]
    }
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

# whether the run failed, whether it printed a t90, and the message
proc startup_failure {folder} {
    lassign [startup_run $folder] status output message
    return [list $status [regexp {t90} $output] $message]
}

# t90 of seed exp(sigma t) / sqrt(1 + (seed exp(sigma t) / plateau)^2), in us
proc startup_t90 {seed sigma plateau} {
    expr {log(0.9 / sqrt(1 - 0.81) * $plateau / $seed) / $sigma * 1e6}
}

# the planted tanks run at 200 and 250 MHz and grow at 1.5e7 to 4e7 per second, far slower than
# the core, so that a start of 3 us holds about 3000 samples and this file runs in seconds
#
# in folder a, code 31 grows from 0.1 mV at 2e7 per second to 0.8 V and keeps 2 % after en
# falls, and code 0 grows from 0.1 mV at 3e7 per second to 0.7 V and keeps 3 %. Code 31 draws
# 4 mA with 6 mA from 0.10 to 0.15 us, and code 0 draws 3 mA with 5 mA from 0.20 to 0.25 us,
# which the files hold as i(bvreg) of -4 mA, -6 mA and so on. Each plateau holds at least three
# whole windows of 10 ns, so the peaks are 6 and 5 mA, and the settling window from 2.2 to 2.5 us
# holds only the base, 4 and 3 mA.
set startup_a [startup_waveforms::write_folder [file join $startup_folder a] {
    start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -currents {100e-9 150e-9 6e-3}}
    settled-31 {-frequency 2e8 -amplitude 0.8}
    start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -stop 0.03 -current 3e-3 -currents {200e-9 250e-9 5e-3}}
    settled-0 {-frequency 2.5e8 -amplitude 0.7}
}]

set startup_figures_a [list \
    t90_warm_us [startup_t90 1e-4 2e7 0.8] 0.003 \
    t90_warm_code0_us [startup_t90 1e-4 3e7 0.7] 0.002 \
    t90_warm_max_us [startup_t90 1e-4 2e7 0.8] 0.003 \
    amplitude_code31_v 0.800 0.0005 \
    amplitude_code0_v 0.700 0.0005 \
    stop_fraction_max 0.03 0.0003 \
    coil_q_scale 1.000 0.0005]

set startup_currents_a {
    i_ramp_peak_ma 6.000 0.0005
    i_ramp_peak_code31_ma 6.000 0.0005
    i_ramp_peak_code0_ma 5.000 0.0005
    i_settled_code31_ma 4.000 0.0005
    i_settled_code0_ma 3.000 0.0005
}

proc startup_variant {name changes {removed {}}} {
    global startup_a startup_folder
    set changes [dict map {run options} $changes {linsert $options 0 [startup_waveforms::writer $run]}]
    return [files::vary_folder $startup_a [file join $startup_folder $name] $changes $removed]
}

# the measures

test startup-between {samples from 1 to 3 s, both ends included} -body {
    measure::samples_between {0 1 2 3 4} 1 3 {10 11 12 13 14}
} -result {{1 2 3} {11 12 13}}

test startup-between-inside {ends that fall between samples} -body {
    measure::samples_between {0 1 2 3 4} 0.5 3.5 {10 11 12 13 14}
} -result {{1 2 3} {11 12 13}}

test startup-between-short {a span that holds one sample} -body {
    measure::samples_between {0 1 2 3 4} 1.5 2.5 {10 11 12 13 14}
} -returnCodes error -result {samples_between: needs at least 2 samples from 1.5 s to 2.5 s, found 1}

test startup-between-backwards {an end before the start} -body {
    measure::samples_between {0 1 2 3 4} 3 1 {10 11 12 13 14}
} -returnCodes error -result {samples_between: end time 1 is not after the start time 3}

test startup-between-garbled {a value that is not a number} -body {
    measure::samples_between {0 1 2 3 4} 1 3 {10 11 x 13 14}
} -returnCodes error -result {samples_between: value 'x' at sample 2 is not a finite number}

# 0.9 lies a quarter of the way from 0.6 at 3 ns to 1.8 at 4 ns
test startup-reach {the first time an envelope reaches a level} -body {
    measure::first_reach {1e-9 0.1 2e-9 0.3 3e-9 0.6 4e-9 1.8 5e-9 0.5 6e-9 2.0} 0.9
} -result 3.25e-9

test startup-reach-equal {a point exactly at the level} -body {
    measure::first_reach {1e-9 0.1 2e-9 0.9 3e-9 1.0} 0.9
} -result 2e-9

test startup-reach-starts-over {an envelope whose first point is over the level} -body {
    measure::first_reach {1e-9 0.95 2e-9 1.0} 0.9
} -returnCodes error -result {first_reach: the envelope starts at 0.95, already at or over 0.9, so the time it got there is not known}

test startup-reach-never {an envelope that stays under the level} -body {
    measure::first_reach {1e-9 0.1 2e-9 0.89 3e-9 0.5} 0.9
} -returnCodes error -result {first_reach: the envelope never reaches 0.9, its greatest is 0.89}

test startup-reach-empty {an empty envelope} -body {
    measure::first_reach {} 0.9
} -returnCodes error -result {first_reach: envelope holds no points}

test startup-reach-garbled {an envelope that is not pairs, and a level that is not a number} -body {
    list [catch {measure::first_reach {1e-9 0.1 2e-9} 0.9} message] $message \
        [catch {measure::first_reach {1e-9 0.1 2e-9 1.0} 0.9V} message] $message
} -result {1 {first_reach: envelope of 3 numbers is not time amplitude pairs} 1 {first_reach: level '0.9V' is not a finite number}}

# windows of 2 s counted back from 9 s, from 3 to 5, 5 to 7 and 7 to 9 s
test startup-swing {half the peak-to-peak swing in whole windows from the end} -body {
    measure::swing_envelope {0 1 2 3 4 5 6 7 8 9} {0 9 -9 1 -1 0.5 -0.5 0.2 -0.2 0} 2 -from 2.5
} -result {4.0 1.0 6.0 0.5 8.0 0.2}

test startup-swing-all {windows back to the first sample} -body {
    measure::swing_envelope {0 1 2 3 4 5 6 7 8 9} {0 9 -9 1 -1 0.5 -0.5 0.2 -0.2 0} 3
} -result {1.5 9.0 4.5 1.0 7.5 0.35}

test startup-swing-none {a window longer than the span} -body {
    measure::swing_envelope {0 1 2 3} {0 1 -1 0} 2 -from 2
} -returnCodes error -result {swing_envelope: no whole window of 2 s after 2 s}

test startup-swing-sparse {a window that holds one sample} -body {
    measure::swing_envelope {0 1 5 6} {0 1 -1 0} 2
} -returnCodes error -result {swing_envelope: the window from 2 s to 4 s holds fewer than 2 samples}

test startup-swing-garbled {a time that does not increase} -body {
    measure::swing_envelope {0 1 1 3} {0 1 -1 0} 1
} -returnCodes error -result {swing_envelope: time 1 at sample 2 does not increase on 1}

test startup-fallen-inside {4.9 % of the level after the time} -body {
    format %.4f [measure::fallen {1 0.8 2 0.2 3 0.049 4 0.03} 1.0 0.05 3]
} -result 0.0490

test startup-fallen-past {5.1 % of the level after the time} -body {
    measure::fallen {1 0.8 2 0.2 3 0.051 4 0.03} 1.0 0.05 3
} -returnCodes error -result {fallen: the envelope is still 5.1 % of 1.0 after 3 s, limit 5 %}

test startup-fallen-rises {an envelope that falls and rises again} -body {
    measure::fallen {1 0.8 2 0.01 3 0.02 4 0.3} 1.0 0.05 2
} -returnCodes error -result {fallen: the envelope is still 30 % of 1.0 after 2 s, limit 5 %}

test startup-fallen-short {an envelope that ends before the time} -body {
    measure::fallen {1 0.8 2 0.01} 1.0 0.05 3
} -returnCodes error -result {fallen: the envelope has no point at or after 3 s}

test startup-agrees-inside {1.9 % over and 1.9 % under the reference} -body {
    list [format %.4f [measure::agrees 1.019 1.0 0.02]] [format %.4f [measure::agrees 0.981 1.0 0.02]]
} -result {0.0190 0.0190}

test startup-agrees-past {2.1 % over and 2.1 % under the reference} -body {
    list [catch {measure::agrees 1.021 1.0 0.02} message] $message \
        [catch {measure::agrees 0.979 1.0 0.02} message] $message
} -result {1 {agrees: 1.021 is 2.1 % from 1.0, limit 2 %} 1 {agrees: 0.979 is 2.1 % from 1.0, limit 2 %}}

test startup-agrees-garbled {a value that is not a number, and a reference of zero} -body {
    list [catch {measure::agrees nan 1.0 0.02} message] $message \
        [catch {measure::agrees 0.5 0 0.02} message] $message
} -result {1 {agrees: value 'nan' is not a finite number} 1 {agrees: reference 0 is not above zero}}

# the bench

test startup-figures {figures of the planted runs against their hand values} -body {
    startup_figures $startup_a [concat $startup_figures_a $startup_currents_a]
} -result {}

# code 31 grows at 4e7 per second and keeps 3 %, code 0 grows at 1.5e7 per second and keeps 2 %
test startup-figures-reordered {the greater t90 and stop at the other code} -body {
    set folder [startup_variant b {
        start-31 {-frequency 2e8 -sigma 4e7 -plateau 0.8 -stop 0.03 -coil_q 0.8}
        start-0 {-frequency 2.5e8 -sigma 1.5e7 -plateau 0.7 -stop 0.02}
    }]
    startup_figures $folder [list \
        t90_warm_us [startup_t90 1e-4 4e7 0.8] 0.002 \
        t90_warm_code0_us [startup_t90 1e-4 1.5e7 0.7] 0.004 \
        t90_warm_max_us [startup_t90 1e-4 1.5e7 0.7] 0.004 \
        stop_fraction_max 0.03 0.0003 \
        coil_q_scale 0.800 0.0005]
} -result {}

# code 31 peaks at 5 mA and code 0 at 7 mA
test startup-current-reordered {the greater current peak at code 0} -body {
    startup_figures [startup_variant current_reordered {
        start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -currents {100e-9 150e-9 5e-3}}
        start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -stop 0.03 -current 3e-3 -currents {200e-9 250e-9 7e-3}}
    }] {i_ramp_peak_ma 7.000 0.0005 i_ramp_peak_code31_ma 5.000 0.0005 i_ramp_peak_code0_ma 7.000 0.0005}
} -result {}

# the ripple of 1 mA is 0, 1, 0 and -1 mA at the samples and drops out over whole periods. A
# window closes at the first sample at or past 10 ns, so it may hold a spare step of 1.25 ns,
# worth at most 1 mA * 1.25 ns / 2 / 10 ns, about 0.06 mA.
test startup-current-ripple {a ripple at the tank frequency on the current} -body {
    startup_figures [startup_variant current_ripple {
        start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -currents {100e-9 150e-9 6e-3} -ripple 1e-3}
    }] {i_ramp_peak_code31_ma 6.000 0.07 i_settled_code31_ma 4.000 0.07}
} -result {}

# plateaus of 8 mA from en rising to 60 ns at code 31, and of 7 mA from 2.45 us to en falling at code 0
test startup-current-inside {current plateaus at the two ends of en's window} -body {
    startup_figures [startup_variant current_inside {
        start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -currents {10e-9 60e-9 8e-3}}
        start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -stop 0.03 -current 3e-3 -currents {4.45e-6 4.5e-6 7e-3}}
    }] {i_ramp_peak_code31_ma 8.000 0.0005 i_ramp_peak_code0_ma 7.000 0.0005}
} -result {}

# plateaus of 8 mA from the start to en rising at code 31, and of 7 mA from en falling to 2.55 us at code 0
test startup-current-outside {current plateaus just outside en's window} -body {
    startup_figures [startup_variant current_outside {
        start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -currents {0 10e-9 8e-3}}
        start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -stop 0.03 -current 3e-3 -currents {4.5e-6 4.55e-6 7e-3}}
    }] {i_ramp_peak_code31_ma 4.000 0.0005 i_ramp_peak_code0_ma 3.000 0.0005 i_settled_code0_ma 3.000 0.0005}
} -result {}

# samples run every 1.25 ns, and each window closes at the first sample whose summed span reaches
# 10 ns, which the rounding of the sums puts at 10 or 11.25 ns. A plateau of 8 mA on the samples
# from 20 to 35 ns holds a whole window either way, so the peak is 8 mA; windows of 20 ns would
# mix it with the 4 mA before it: a copy of the post with 20 ns windows read 6.125 mA here.
test startup-current-window {a plateau of 8 mA that holds one 10 ns window} -body {
    startup_figures [startup_variant current_window {
        start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -currents {19e-9 36e-9 8e-3}}
    }] {i_ramp_peak_code31_ma 8.000 0.0005}
} -result {}

test startup-dead {a start that never grows from 10 uV} -body {
    startup_failure [startup_variant dead {start-31 {-frequency 2e8 -seed 1e-5 -sigma 0}}]
} -match glob -result {1 0 {code 31, start-31.txt: amplitude_floor: amplitude 1*e-*5 is below the floor of 0.2}}

test startup-dead-both {a start and a settled-amplitude run that never grow} -body {
    startup_failure [startup_variant dead_both {
        start-0 {-frequency 2.5e8 -seed 1e-5 -sigma 0}
        settled-0 {-frequency 2.5e8 -amplitude 1e-5}
    }]
} -match glob -result {1 0 {code 0, settled-0.txt: amplitude_floor: amplitude 1*e-*5 is below the floor of 0.2}}

test startup-decaying {a seed that rings down} -body {
    startup_failure [startup_variant decaying {start-31 {-frequency 2e8 -sigma -2e6}}]
} -match glob -result {1 0 {code 31, start-31.txt: settled: envelope changed * % over the last 3e-07 s, limit 2 %}}

# the common mode is 0.6 of the differential amplitude
test startup-even-mode {a start with the tank nodes swinging in phase} -body {
    startup_failure [startup_variant even_mode {start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -even 0.6}}]
} -result {1 0 {code 0, start-0.txt: common_mode: common-mode swing is 60 % of the differential swing, limit 10 %}}

test startup-common-inside {a common mode of 9.5 % of the differential swing} -body {
    startup_figures [startup_variant common_inside {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -even 0.095}}] \
        $startup_figures_a
} -result {}

test startup-common-past {a common mode of 10.5 % of the differential swing} -body {
    startup_failure [startup_variant common_past {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -even 0.105}}]
} -result {1 0 {code 31, start-31.txt: common_mode: common-mode swing is 10.5 % of the differential swing, limit 10 %}}

test startup-common-after {a common-mode step of 0.5 V 20 ns after en falls} -body {
    startup_figures [startup_variant common_after {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.02 -bump 0.5}}] \
        $startup_figures_a
} -result {}

# a plateau still rising by 10 %, and by 2.1 % and 1.9 %, over the 0.3 us before en falls
test startup-creeping {an envelope still creeping at en falling} -body {
    startup_failure [startup_variant creeping {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -creep 0.10}}]
} -match glob -result {1 0 {code 31, start-31.txt: settled: envelope changed 10 % over the last 3e-07 s, limit 2 %}}

test startup-settling-past {an envelope that changes 2.1 % over the window} -body {
    startup_failure [startup_variant settling_past {start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -creep 0.021}}]
} -match glob -result {1 0 {code 0, start-0.txt: settled: envelope changed 2.07 % over the last 3e-07 s, limit 2 %}}

test startup-settling-inside {an envelope that changes 1.9 % over the window} -body {
    startup_figures [startup_variant settling_inside {start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -stop 0.03 -creep 0.019}}] \
        {amplitude_code0_v 0.700 0.0005 stop_fraction_max 0.03 0.0003}
} -result {}

test startup-agreement-past {a start 2.1 % over the settled-amplitude run} -body {
    startup_failure [startup_variant agreement_past {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8168}}]
} -result {1 0 {code 31, start-31.txt: amplitude at en falling against the settled-amplitude run: agrees: 0.8168 is 2.1 % from 0.8, limit 2 %}}

test startup-agreement-inside {a start 1.9 % under the settled-amplitude run} -body {
    startup_figures [startup_variant agreement_inside {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.7848 -stop 0.02}}] \
        {amplitude_code31_v 0.800 0.0005}
} -result {}

test startup-not-stopping {an oscillation that goes on after en falls} -body {
    startup_failure [startup_variant not_stopping {start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.7 -stop 1.0}}]
} -match glob -result {1 0 {code 0, start-0.txt: fallen: the envelope is still 100 % of 0.7 after 4.995*e-6 s, limit 5 %}}

test startup-stop-past {5.1 % of the settled amplitude left at the end} -body {
    startup_failure [startup_variant stop_past {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.051}}]
} -match glob -result {1 0 {code 31, start-31.txt: fallen: the envelope is still 5.1 % of 0.8 after 4.995*e-6 s, limit 5 %}}

test startup-stop-inside {4.9 % of the settled amplitude left at the end} -body {
    startup_figures [startup_variant stop_inside {start-31 {-frequency 2e8 -sigma 2e7 -plateau 0.8 -stop 0.049}}] \
        {stop_fraction_max 0.049 0.0003}
} -result {}

test startup-floor-under {a start of 0.199 V against a settled run of 0.201 V} -body {
    startup_failure [startup_variant floor_under {
        start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.199}
        settled-0 {-frequency 2.5e8 -amplitude 0.201}
    }]
} -result {1 0 {code 0, start-0.txt: amplitude_floor: amplitude 0.199 is below the floor of 0.2}}

test startup-floor-settled-under {a settled-amplitude run of 0.199 V} -body {
    startup_failure [startup_variant floor_settled_under {
        start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.199}
        settled-0 {-frequency 2.5e8 -amplitude 0.199}
    }]
} -result {1 0 {code 0, settled-0.txt: amplitude_floor: amplitude 0.199 is below the floor of 0.2}}

test startup-floor-over {a start and a settled run of 0.201 V} -body {
    startup_figures [startup_variant floor_over {
        start-0 {-frequency 2.5e8 -sigma 3e7 -plateau 0.201 -stop 0.03}
        settled-0 {-frequency 2.5e8 -amplitude 0.201}
    }] [list amplitude_code0_v 0.201 0.0005 t90_warm_code0_us [startup_t90 1e-4 3e7 0.201] 0.002]
} -result {}

test startup-full-at-once {a start at full swing the moment en rises} -body {
    startup_failure [startup_variant full_at_once {start-31 {-frequency 2e8 -seed 1e3 -sigma 0 -plateau 0.8}}]
} -match glob -result {1 0 {code 31, start-31.txt: first_reach: the envelope starts at 0.*, already at or over 0.72*, so the time it got there is not known}}

test startup-off-ground {a start 0.2 V off ground} -body {
    startup_failure [startup_variant off_ground {start-31 {-frequency 2e8 -offset 0.2}}]
} -result {1 0 {code 31, start-31.txt: at_rest: the run starts at 0.2 V, beyond 0.1 V of the operating point}}

test startup-missing {a settled-amplitude run that is not there} -body {
    startup_failure [startup_variant missing {} settled-0]
} -match glob -result {1 0 {code 0, settled-0.txt: read_wrdata: cannot read '*settled-0.txt': *}}

test startup-start-missing {a start run that is not there} -body {
    startup_failure [startup_variant start_missing {} start-31]
} -match glob -result {1 0 {code 31, start-31.txt: read_wrdata: cannot read '*start-31.txt': *}}

test startup-garbled {a start run cut off inside a line} -body {
    set folder [startup_variant garbled {}]
    set path [file join $folder start-0.txt]
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 0 3000]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines end end [string range [lindex $lines end] 0 19]] \n]
    close $channel
    startup_failure $folder
} -match glob -result {1 0 {code 0, start-0.txt: read_wrdata: '*start-0.txt' line 3001 has 2 fields, the header has 6}}

test startup-short {a start run that ends before en falls} -body {
    set folder [startup_variant short {}]
    set path [file join $folder start-31.txt]
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 0 1000]
    close $channel
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    startup_failure $folder
} -match glob -result {1 0 {code 31, start-31.txt: the run ends at 1.2475e-6 s, short of 5.0e-6 s}}

test startup-no-coil-column {a start run without v(coil_q)} -body {
    set folder [startup_variant no_coil_column {}]
    set path [file join $folder start-31.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^(\S+ \S+ \S+) \S+( \S+ \S+)$} [string map {" v(coil_q)" ""} $text] {\1\2}]
    close $channel
    startup_failure $folder
} -result {1 0 {code 31, start-31.txt: no column v(coil_q)}}

test startup-no-current-column {a start run without i(bvreg)} -body {
    set folder [startup_variant no_current_column {}]
    set path [file join $folder start-0.txt]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^(\S+ \S+ \S+ \S+) \S+( \S+)$} [string map {" i(bvreg)" ""} $text] {\1\2}]
    close $channel
    startup_failure $folder
} -result {1 0 {code 0, start-0.txt: no column i(bvreg)}}

test startup-current-garbled {a start run with a current that is not a number} -body {
    set folder [startup_variant current_garbled {}]
    set path [file join $folder start-31.txt]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set fields [lreplace [lindex $lines 1002] 4 4 nan]
    set channel [open $path w]
    puts -nonewline $channel [join [lreplace $lines 1002 1002 [join $fields]] \n]
    close $channel
    startup_failure $folder
} -match glob -result {1 0 {code 31, start-31.txt: read_wrdata: '*start-31.txt' line 1003 field 'nan' is not a finite number}}

test startup-signoff-dir {the folder given by SIGNOFF_DIR} -body {
    set env(SIGNOFF_DIR) [file join $startup_folder stop_past]
    startup_failure {}
} -cleanup {
    unset env(SIGNOFF_DIR)
} -match glob -result {1 0 {code 31, start-31.txt: fallen: *}}
