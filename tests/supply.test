namespace import ::tcltest::*

source [file join $root tests cases supply_waveforms.tcl]
set supply_folder [file join $root build test_build supply]
file delete -force $supply_folder
file mkdir $supply_folder

# status, stdout, and the first line of stderr when the post stops
proc supply_run {folder} {
    global root supply_folder
    set errors [file join $supply_folder errors.txt]
    set status [catch {exec tclsh [file join $root benches supply.tcl] $folder 2> $errors} output]
    set channel [open $errors]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output $message]
}

proc supply_off {folder expected} {
    lassign [supply_run $folder] status output message
    if {$status} {
        return [list failed $message]
    }
    set printed {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line - figure value]} {
            dict set printed $figure $value
        }
    }
    set off {}
    foreach {figure hand tolerance} $expected {
        if {![dict exists $printed $figure]} {
            lappend off "$figure not printed"
        } elseif {abs([dict get $printed $figure] - $hand) > $tolerance} {
            lappend off "$figure [dict get $printed $figure] not $hand"
        }
    }
    return $off
}

proc supply_failure {folder} {
    lassign [supply_run $folder] status output message
    return [list $status $message]
}

# the 2 GHz and 1.625 GHz runs sample 12 ns and 40 ns, so the mean's window is whole
# folder a: code 0 draws the greater current and code 31 pushes harder, downward
set supply_plan_a {
    0 {-frequency 2e9 -slope 30e6 -curvature 2e8 -current 3.0e-3 -rise 0.5e-3 -ripple 0.4e-3}
    31 {-frequency 1.625e9 -slope -45e6 -curvature -1e8 -current 2.8e-3 -rise 0.6e-3}
}
set supply_a [supply_waveforms::write_folder [file join $supply_folder a] $supply_plan_a]

proc supply_variant {name changes} {
    global supply_folder supply_plan_a
    return [supply_waveforms::write_folder [file join $supply_folder $name] [dict merge $supply_plan_a $changes]]
}

# the ramp's mean is its middle, the ripple's 56 whole periods add nothing; three
# vreg values 50 mV apart give the least-squares slope (f(+50) - f(-50)) / 0.1 V,
# which the curvature leaves at the planted slope
test supply-hand {current and pushing at code 0 against the planted shape} -body {
    set slope [expr {((2e9 + 30e6 * 0.05 + 2e8 * 0.05 ** 2) - (2e9 - 30e6 * 0.05 + 2e8 * 0.05 ** 2)) / 0.1}]
    supply_off $supply_a [list \
        i_core_code0_ma [expr {(3.0e-3 + 0.5e-3 / 2) * 1e3}] 0.0005 \
        push_vreg_code0_mhz_v [expr {$slope * 1e-6}] 0.005 \
        f_code0_ghz [expr {2e9 * 1e-9}] 0.00005]
} -result {}

test supply-figures {greatest current at code 0, greatest pushing at code 31} -body {
    supply_off $supply_a {
        i_core_max_ma 3.250 0.0005
        i_core_code0_ma 3.250 0.0005
        i_core_code31_ma 3.100 0.0005
        push_vreg_mhz_v 45.00 0.005
        push_vreg_code0_mhz_v 30.00 0.005
        push_vreg_code31_mhz_v -45.00 0.005
        f_code31_ghz 1.6250 0.00005
        vreg_fixture_v 1.3000 0.00005
        coil_q_scale 1.000 0.0005
    }
} -result {}

test supply-figures-reordered {greatest current at code 31, greatest pushing at code 0} -body {
    supply_off [supply_waveforms::write_folder [file join $supply_folder b] {
        0 {-frequency 2e9 -slope -50e6 -curvature 1e8 -current 2.8e-3 -rise 0.4e-3 -ripple 0.3e-3}
        31 {-frequency 1.625e9 -slope 20e6 -curvature 3e8 -current 3.2e-3 -rise 0.4e-3}
    }] {
        i_core_max_ma 3.400 0.0005
        i_core_code0_ma 3.000 0.0005
        i_core_code31_ma 3.400 0.0005
        push_vreg_mhz_v 50.00 0.005
        push_vreg_code0_mhz_v -50.00 0.005
        push_vreg_code31_mhz_v 20.00 0.005
    }
} -result {}

test supply-coil-q {the coil's Q scale of the runs} -body {
    set changes {}
    foreach code {0 31} {
        foreach shift {-50 0 50} {
            dict set changes supply-$code-$shift {v(coil_q) {0.8 0}}
        }
    }
    supply_off [supply_variant coil_q $changes] {coil_q_scale 0.800 0.0005}
} -result {}

test supply-coil-q-mixed {runs at two coil Q scales} -body {
    supply_failure [supply_variant coil_q_mixed {supply-31-0 {v(coil_q) {0.8 0}}}]
} -result {1 {code 31 at vreg 0 mV: coil_q_scale is 0.8, the first run's is 1.0}}

test supply-not-stepped {three runs at the same vreg} -body {
    supply_failure [supply_variant not_stepped {supply-31--50 {v(vreg) {1.30 0}} supply-31-50 {v(vreg) {1.30 0}}}]
} -result {1 {code 31 at vreg -50 mV: vreg reads 1.3000 V where the fixture's 1.3000 V and the step make 1.2500 V}}

# 0.9 mV off its step is inside the tolerance of 1 mV; vreg at 1.25, 1.30 and
# 1.3509 V lies -50.3, -0.3 and 50.6 mV about its mean, and the frequencies -1, 0
# and 2 MHz from 2 GHz lie -4/3, -1/3 and 5/3 MHz about theirs
test supply-step-inside {a run 0.9 mV off its step} -body {
    supply_off [supply_variant step_inside {supply-0-50 {v(vreg) {1.3509 0}}}] [list push_vreg_code0_mhz_v \
        [expr {(0.0503 * 4 / 3 + 0.0003 / 3 + 0.0506 * 5 / 3) / (0.0503 ** 2 + 0.0003 ** 2 + 0.0506 ** 2)}] 0.005]
} -result {}

# 1.1 mV off is not
test supply-step-outside {a run 1.1 mV off its step} -body {
    supply_failure [supply_variant step_outside {supply-0-50 {v(vreg) {1.3511 0}}}]
} -result {1 {code 0 at vreg 50 mV: vreg reads 1.3511 V where the fixture's 1.3000 V and the step make 1.3500 V}}

test supply-column-missing {a run without v(vreg)} -body {
    set folder [supply_variant column_missing {}]
    set path [file join $folder supply-0-50.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set kept [lmap line $lines {
        if {[string index $line 0] eq "*"} {
            set line
        } else {
            join [lreplace [regexp -all -inline {\S+} $line] 4 4] " "
        }
    }]
    files::write_text $path [join $kept \n]\n
    supply_failure $folder
} -result {1 {code 0 at vreg 50 mV: no column v(vreg) in supply-0-50.txt}}

test supply-file-missing {a run that is not there} -body {
    set folder [supply_variant file_missing {}]
    file delete [file join $folder supply-31--50.txt]
    supply_failure $folder
} -match glob -result {1 {code 31 at vreg -50 mV: read_wrdata: cannot read '*supply-31--50.txt': *}}

test supply-garbled {a run cut off inside a line} -body {
    set folder [supply_variant garbled {}]
    set path [file join $folder supply-0-0.txt]
    set channel [open $path]
    set lines [lrange [split [read $channel] \n] 0 300]
    close $channel
    files::write_text $path [join [lreplace $lines end end [string range [lindex $lines end] 0 30]] \n]
    supply_failure $folder
} -match glob -result {1 {code 0 at vreg 0 mV: read_wrdata: '*supply-0-0.txt' line 301 has 2 fields, the header has 6}}

# 28 ns at 1.13 GHz holds 32 rising crossings after 12 ns
test supply-few-periods {a run too slow for 40 periods in the window} -body {
    supply_failure [supply_variant few_periods {supply-0-50 {-frequency 1.13e9}}]
} -result {1 {code 0 at vreg 50 mV: frequency: 40 periods need 41 rising crossings after 12e-9 s, found 32}}

test supply-floor-under {a run of 0.19 V, just under the floor} -body {
    supply_failure [supply_variant floor_under {supply-31-50 {v(outp) {0 0.095} v(outn) {0 -0.095}}}]
} -match glob -result {1 {code 31 at vreg 50 mV: amplitude_floor: amplitude 0.19* is below the floor of 0.2}}

test supply-floor-over {a run of 0.21 V, just over the floor} -body {
    supply_off [supply_variant floor_over {supply-31-50 {v(outp) {0 0.105} v(outn) {0 -0.105}}}] \
        {push_vreg_mhz_v 45.00 0.005}
} -result {}

# exp(1.12e6 t) grows by 2.2 % over 20 ns, exp(0.92e6 t) by 1.8 %
test supply-growing {a run whose envelope still grows} -body {
    supply_failure [supply_variant growing {supply-0--50 {-sigma 1.12e6}}]
} -match glob -result {1 {code 0 at vreg -50 mV: settled: envelope changed 2.[12]* % over the last 2e-08 s, limit 2 %}}

test supply-settled {a run that grows just inside the settling limit} -body {
    supply_off [supply_variant settled {supply-0--50 {-sigma 0.92e6}}] {push_vreg_code0_mhz_v 30.00 0.005}
} -result {}

# outp 0.4808 V and outn -0.3192 V: common mode 0.0808 V against 0.8 V, 10.1 %
test supply-common-mode {a run with a common mode just over 10 %} -body {
    supply_failure [supply_variant common_mode {supply-0-0 {v(outp) {0 0.4808} v(outn) {0 -0.3192}}}]
} -result {1 {code 0 at vreg 0 mV: common_mode: common-mode swing is 10.1 % of the differential swing, limit 10 %}}

test supply-common-mode-inside {a run with a common mode of 9.9 %} -body {
    supply_off [supply_variant common_mode_inside {supply-0-0 {v(outp) {0 0.4792} v(outn) {0 -0.3208}}}] \
        {i_core_code0_ma 3.250 0.0005}
} -result {}

test supply-off-ground {a run that starts away from its operating point} -body {
    supply_failure [supply_variant off_ground {supply-31-0 {v(outn) {-0.15 -0.4}}}]
} -result {1 {code 31 at vreg 0 mV: at_rest: the run starts at -0.15 V, beyond 0.1 V of the operating point}}

# the procedure

test supply-slope {least-squares slope of four points} -body {
    format %.6f [measure::sensitivity {1 2 3 5} {2.0 2.9 4.2 6.1}]
} -result [format %.6f [expr {(-1.75 * -1.8 + -0.75 * -0.9 + 0.25 * 0.4 + 2.25 * 2.3) / (1.75 ** 2 + 0.75 ** 2 + 0.25 ** 2 + 2.25 ** 2)}]]

test supply-slope-uneven {more x than y} -body {
    measure::sensitivity {1 2 3} {1 2}
} -returnCodes error -result {sensitivity: 3 steps but 2 frequencies}

test supply-slope-equal {x values equal but for rounding} -body {
    measure::sensitivity {1.3 1.2999999999999998 1.3000000000000003} {1 2 3}
} -returnCodes error -result {sensitivity: all steps are 1.3}

test supply-slope-not-number {a y that is not a number} -body {
    measure::sensitivity {1 2} {1 nan}
} -returnCodes error -result {sensitivity: frequency 'nan' is not a finite number}
