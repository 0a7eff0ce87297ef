namespace import ::tcltest::*

source [file join $root tests cases stress_waveforms.tcl]
set stress_folder [file join $root build test_build stress]
file delete -force $stress_folder
file mkdir $stress_folder

# status, stdout, and the first line of stderr when the post stops
proc stress_run {name folder} {
    global root stress_folder
    set errors [file join $stress_folder errors.txt]
    set status [catch {exec tclsh [file join $root benches $name.tcl] $folder 2> $errors} output]
    set channel [open $errors]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output $message]
}

# figures off their hand values by more than the tolerance, and the lines without
# an equals sign that do not match
proc stress_off {name folder expected {lines {}}} {
    lassign [stress_run $name $folder] status output message
    if {$status} {
        return [list failed $message]
    }
    set printed {}
    set others {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line - figure value]} {
            dict set printed $figure $value
        } else {
            lappend others $line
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
    foreach pattern $lines {
        if {[lsearch -glob $others $pattern] < 0} {
            lappend off "no line $pattern"
        }
    }
    return $off
}

proc stress_failure {folder} {
    lassign [stress_run stress $folder] status output message
    return [list $status $message]
}

# a copy of folder a with one file's text put through a map, and the columns of
# some runs changed further
proc stress_variant {name file map {changes {}}} {
    global stress_folder stress_changes_a
    set merged $stress_changes_a
    dict for {run columns} $changes {
        dict set merged $run [dict merge [expr {[dict exists $merged $run] ? [dict get $merged $run] : {}}] $columns]
    }
    set folder [stress_waveforms::write_folder [file join $stress_folder $name] $merged]
    if {$file ne {}} {
        set path [file join $folder $file]
        set channel [open $path]
        set text [read $channel]
        close $channel
        files::write_text $path [string map $map $text]
    }
    return $folder
}

# the base gives each run a peak of 0.9 V (xm1 drain-source at sp 0.5 V against
# outp at 0.4 V), a junction of 0.9 V (xm1) and a switch peak of 0.75 V (xmb0)
#
# hand values of folder a, each greatest at the earlier device and run
# 31-0.2: sp at 0.8 V gives xm1 1.2 V drain-source, the greatest peak
# 31-1.0: b0 at 1.1 V and the bank plates at 1.3 V +- 0.1 V give xmb0 1.4 V
#   drain-bulk, the greatest junction, and 1.1 V gate-bulk, the greatest switch peak
# 0-0.2: b3 at 1.0 V and the C_off plates at 1.2 V +- 0.1 V give xmco3 1.3 V
#   drain-bulk and 1.0 V gate-bulk, and the gate at -1.5 V before 11 ns would give
#   xm1 2.0 V gate-source if the window started at 0
# 0-1.0: sp at 0.75 V gives xm1 1.15 V, and vreg at 1.14 V over engate at 0 V
#   gives xmen 1.14 V gate-source
set stress_changes_a {
    stress-31-0.2 {v(x1.sp) {0.8 0}}
    stress-31-1.0 {v(b0) {1.1 0} v(x1.pb0p) {1.3 0.1} v(x1.pb0n) {1.3 -0.1}}
    stress-0-0.2 {v(b3) {1.0 0} v(x1.co3p) {1.2 0.1} v(x1.co3n) {1.2 -0.1} v(x1.gate) {0.1 0 -1.5}}
    stress-0-1.0 {v(x1.sp) {0.75 0} v(vreg) {1.14 0} v(x1.engate) {0 0}}
}
set stress_a [stress_waveforms::write_folder [file join $stress_folder a] $stress_changes_a]

set stress_figures_a {
    lv_peak_v 1.200 0.001
    lv_junction_v 1.400 0.001
    lv_peak_switch_v 1.100 0.001
    coil_q_scale 1.000 0.001
}
set stress_lines_a {
    {lv_peak_v at xm1 drain-source, code 31, vtune 0.2 V, *}
    {lv_junction_v at xmb0 drain-bulk junction, code 31, vtune 1.0 V, *}
    {lv_peak_switch_v at xmb0 gate-bulk, code 31, vtune 1.0 V, *}
}

# hand values of folder b, each greatest at the later device and run
# 31-0.2: sp at 0.7 V gives xm1 1.1 V drain-source
# 31-1.0: b0 at 0.9 V and the bank plates at 1.2 V +- 0.1 V give xmb0 1.3 V
#   drain-bulk and 0.9 V gate-bulk
# 0-0.2: b3 at 1.0 V and the C_off plates at 1.3 V +- 0.1 V give xmco3 1.4 V
#   drain-bulk, the greatest junction, and 1.0 V gate-bulk, the greatest switch peak
# 0-1.0: vreg at 1.25 V over engate at 0 V gives xmen 1.25 V gate-source, the
#   greatest peak, and 1.25 V gate-bulk after it
set stress_b [stress_waveforms::write_folder [file join $stress_folder b] {
    stress-31-0.2 {v(x1.sp) {0.7 0}}
    stress-31-1.0 {v(b0) {0.9 0} v(x1.pb0p) {1.2 0.1} v(x1.pb0n) {1.2 -0.1}}
    stress-0-0.2 {v(b3) {1.0 0} v(x1.co3p) {1.3 0.1} v(x1.co3n) {1.3 -0.1}}
    stress-0-1.0 {v(vreg) {1.25 0} v(x1.engate) {0 0} v(x1.tail) {1.22 0}}
}]

test stress-figures {greatest at the earlier device and run} -body {
    stress_off stress $stress_a $stress_figures_a $stress_lines_a
} -result {}

test stress-figures-reordered {greatest at the later device and run} -body {
    stress_off stress $stress_b {
        lv_peak_v 1.250 0.001
        lv_junction_v 1.400 0.001
        lv_peak_switch_v 1.000 0.001
    } {
        {lv_peak_v at xmen gate-source, code 0, vtune 1.0 V, *}
        {lv_junction_v at xmco3 drain-bulk junction, code 0, vtune 0.2 V, *}
        {lv_peak_switch_v at xmco3 gate-bulk, code 0, vtune 0.2 V, *}
    }
} -result {}

# outp falls to -0.4 V first at 12.375 ns, where xm1's drain-source peaks
test stress-worst-time {the time of the worst sample} -body {
    stress_off stress $stress_a {} {{lv_peak_v at xm1 drain-source, code 31, vtune 0.2 V, 12.375 ns}}
} -result {}

# the nmos xmco3 reverse-biases its drain junction when its drain rises over vss;
# with the pmos sign it would read 0.9 V at xm1
test stress-junction-nmos {reverse bias of an nmos} -body {
    set folder [stress_waveforms::write_folder [file join $stress_folder junction_nmos] {
        stress-0-0.2 {v(x1.sp) {0.2 0} v(x1.co3p) {1.35 0} v(x1.co3n) {1.35 0} v(b3) {1.2 0}}
    }]
    stress_off stress $folder {lv_junction_v 1.350 0.001 lv_peak_v 1.200 0.001} \
        {{lv_junction_v at xmco3 drain-bulk junction, code 0, vtune 0.2 V, *}}
} -result {}

# the pmos xm1 reverse-biases its drain junction when outp falls under sp, to
# 1.4 V with sp at 1.0 V; with the nmos sign it would read 0.75 V at xmb0
test stress-junction-pmos {reverse bias of a pmos} -body {
    set folder [stress_waveforms::write_folder [file join $stress_folder junction_pmos] {
        stress-31-1.0 {v(x1.sp) {1.0 0}}
    }]
    stress_off stress $folder {lv_junction_v 1.400 0.001} \
        {{lv_junction_v at xm1 drain-bulk junction, code 31, vtune 1.0 V, *}}
} -result {}

# b0 at 1.2 V over bias0 at -0.3 V gives the pull-down xmd0 1.5 V gate-drain,
# which is no switch's, while the switches stay at 1.2 V (xmb0 gate-bulk)
test stress-pull-down {a bias divider's pull-down is not a switch} -body {
    set folder [stress_waveforms::write_folder [file join $stress_folder pull_down] {
        stress-0-1.0 {v(b0) {1.2 0} v(x1.pb0p) {0.5 0.25} v(x1.pb0n) {0.5 -0.25} v(x1.bias0) {-0.3 0}}
    }]
    stress_off stress $folder {lv_peak_v 1.500 0.001 lv_peak_switch_v 1.200 0.001} \
        {{lv_peak_v at xmd0 gate-drain, code 0, vtune 1.0 V, *}}
} -result {}

test stress-pull-down-reversed {a pull-down written with its drain on vss} -body {
    set folder [stress_waveforms::write_folder [file join $stress_folder pull_down_reversed] {
        stress-0-1.0 {v(b0) {1.2 0} v(x1.pb0p) {0.5 0.25} v(x1.pb0n) {0.5 -0.25} v(x1.bias0) {-0.3 0}}
    }]
    set path [file join $folder cells.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    files::write_text $path [string map {"xmd0 bias0 b0 vss vss" "xmd0 vss b0 bias0 vss"} $text]
    stress_off stress $folder {lv_peak_v 1.500 0.001 lv_peak_switch_v 1.200 0.001} \
        {{lv_peak_v at xmd0 gate-source, code 0, vtune 1.0 V, *}}
} -result {}

test stress-coil-q {the coil's Q scale of the runs} -body {
    set folder [stress_waveforms::write_folder [file join $stress_folder coil_q] {
        stress-31-0.2 {v(coil_q) {0.8 0}} stress-31-1.0 {v(coil_q) {0.8 0}}
        stress-0-0.2 {v(coil_q) {0.8 0}} stress-0-1.0 {v(coil_q) {0.8 0}}
    }]
    stress_off stress $folder {coil_q_scale 0.800 0.001}
} -result {}

test stress-coil-q-mixed {runs at two coil Q scales} -body {
    stress_failure [stress_waveforms::write_folder [file join $stress_folder coil_q_mixed] {
        stress-0-1.0 {v(coil_q) {0.8 0}}
    }]
} -result {1 {code 0 at vtune 1.0: coil_q_scale is 0.8, the first run's is 1.0}}

# the core's vreg port on a bench net of another name
test stress-port-map {ports mapped through the x1 line} -body {
    set folder [stress_variant port_map run.sp {"x1 vreg" "x1 vcore"}]
    foreach file [glob -directory $folder stress-*.txt] {
        set channel [open $file]
        set text [read $channel]
        close $channel
        files::write_text $file [string map {v(vreg) v(vcore)} $text]
    }
    stress_off stress $folder $stress_figures_a $stress_lines_a
} -result {}

# a pair device one level down, its inner node as ngspice names it; at code 31 and
# vtune 0.2 V the inner node at 1.25 V +- 0.4 V gives 1.55 V gate-source
test stress-hierarchy {a device inside a subcircuit of the core} -body {
    set folder [stress_variant hierarchy cells.spice {
        "xm1 outp gate sp sp sg13_lv_pmos w=680u l=0.13u ng=136"
        "xpair outp gate sp half\n"
        ".ends hamor_core"
        ".ends hamor_core\n.subckt half d g s\nxm d g inner s sg13_lv_pmos w=680u l=0.13u ng=136\n.ends half"
    } {
        stress-31-0.2 {v(x1.xpair.inner) {1.25 0.4}} stress-31-1.0 {v(x1.xpair.inner) {0.5 0}}
        stress-0-0.2 {v(x1.xpair.inner) {0.5 0}} stress-0-1.0 {v(x1.xpair.inner) {0.5 0}}
    }]
    stress_off stress $folder {lv_peak_v 1.550 0.001} {{lv_peak_v at xpair.xm gate-source, code 31, vtune 0.2 V, *}}
} -result {}

test stress-column-missing {a device node that the run did not save} -body {
    set folder [stress_variant column_missing {} {}]
    set path [file join $folder stress-0-0.2.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set index [lsearch [regexp -all -inline {\S+} [lindex $lines 1]] v(x1.co3n)]
    set kept [lmap line $lines {
        if {[string index $line 0] eq "*"} {
            set line
        } else {
            join [lreplace [regexp -all -inline {\S+} $line] $index $index] " "
        }
    }]
    files::write_text $path [join $kept \n]\n
    stress_failure $folder
} -result {1 {code 0 at vtune 0.2: xmco3 source on co3n: no column v(x1.co3n) in stress-0-0.2.txt}}

test stress-no-core {a cells.spice without hamor_core} -body {
    stress_failure [stress_variant no_core cells.spice {hamor_core hamor_core_old}]
} -result {1 {cells.spice: netlist_devices: no .subckt hamor_core}}

test stress-few-nodes {a device line with three nodes} -body {
    stress_failure [stress_variant few_nodes cells.spice {"xmb0 pb0p b0 pb0n vss" "xmb0 pb0p b0 pb0n"}]
} -result {1 {cells.spice: netlist_devices: xmb0 of hamor_core has 3 nodes before sg13_lv_nmos, a MOS device needs drain, gate, source and bulk}}

test stress-no-ends {a cells.spice cut off inside hamor_core} -body {
    stress_failure [stress_variant no_ends cells.spice {".ends hamor_core" ""}]
} -result {1 {cells.spice: subcircuits: hamor_core has no .ends}}

test stress-cells-missing {no cells.spice in the folder} -body {
    set folder [stress_variant cells_missing {} {}]
    file delete [file join $folder cells.spice]
    stress_failure $folder
} -match glob -result {1 {cells.spice: stress: cannot read '*cells.spice': *}}

test stress-no-instance {a deck without x1} -body {
    stress_failure [stress_variant no_instance run.sp {"x1 vreg" "xdut vreg"}]
} -result {1 {run.sp: instance_nets: the deck holds 0 lines of x1, not one}}

test stress-instance-short {an x1 line one net short} -body {
    stress_failure [stress_variant instance_short run.sp {"outp outn 0" "outp outn"}]
} -result {1 {run.sp: x1 has 10 nets, hamor_core has 11 ports}}

test stress-no-switch {a core whose bank and C_off switches are gone} -body {
    stress_failure [stress_variant no_switch cells.spice {
        "xmb0 pb0p b0 pb0n vss sg13_lv_nmos" "xmb0 pb0p b0 pb0n vss cap_cmim"
        "xmco3 co3p b3 co3n vss sg13_lv_nmos" "xmco3 co3p b3 co3n vss cap_cmim"
    }]
} -result {1 {hamor_core holds no bank or C_off switch, a device gated by a bit of the code with neither drain nor source on ground}}

test stress-file-missing {a run that is not there} -body {
    set folder [stress_variant file_missing {} {}]
    file delete [file join $folder stress-31-1.0.txt]
    stress_failure $folder
} -match glob -result {1 {code 31 at vtune 1.0: read_wrdata: cannot read '*stress-31-1.0.txt': *}}

test stress-floor-under {a run of 0.19 V, just under the floor} -body {
    stress_failure [stress_variant floor_under {} {} {stress-31-1.0 {v(outp) {0 0.095} v(outn) {0 -0.095}}}]
} -match glob -result {1 {code 31 at vtune 1.0: amplitude_floor: amplitude 0.19* is below the floor of 0.2}}

test stress-floor-over {a run of 0.21 V, just over the floor} -body {
    stress_off stress [stress_variant floor_over {} {} {stress-31-1.0 {v(outp) {0 0.105} v(outn) {0 -0.105}}}] \
        {lv_peak_v 1.200 0.001}
} -result {}

# exp(1.12e6 t) grows by 2.2 % over 20 ns, exp(0.92e6 t) by 1.8 %
test stress-growing {a run whose envelope still grows} -body {
    stress_failure [stress_variant growing {} {} {stress-0-0.2 {-sigma 1.12e6}}]
} -match glob -result {1 {code 0 at vtune 0.2: settled: envelope changed 2.[12]* % over the last 2e-08 s, limit 2 %}}

test stress-settled {a run that grows just inside the settling limit} -body {
    stress_off stress [stress_variant settled {} {} {stress-0-0.2 {-sigma 0.92e6}}] {lv_peak_v 1.200 0.001}
} -result {}

# outp 0.4808 V and outn -0.3192 V: common mode 0.0808 V against 0.8 V, 10.1 %
test stress-common-mode {a run with a common mode just over 10 %} -body {
    stress_failure [stress_variant common_mode {} {} {stress-31-1.0 {v(outp) {0 0.4808} v(outn) {0 -0.3192}}}]
} -result {1 {code 31 at vtune 1.0: common_mode: common-mode swing is 10.1 % of the differential swing, limit 10 %}}

test stress-common-mode-inside {a run with a common mode of 9.9 %} -body {
    stress_off stress [stress_variant common_mode_inside {} {} {stress-31-1.0 {v(outp) {0 0.4792} v(outn) {0 -0.3208}}}] \
        {lv_peak_v 1.200 0.001}
} -result {}

test stress-off-ground {a run that starts away from its operating point} -body {
    stress_failure [stress_variant off_ground {} {} {stress-0-1.0 {v(outp) {0.2 0.4}}}]
} -result {1 {code 0 at vtune 1.0: at_rest: the run starts at 0.2 V, beyond 0.1 V of the operating point}}

# the procedures

test stress-peaks-pmos {terminal peaks of a pmos} -body {
    lmap {name peak} [measure::terminal_peaks {0 1 2 3} {-2.0 -0.5 0.2 0.3} {0 0 0 0} {1.0 1.1 0.9 1.0} \
        {1.2 1.2 1.2 1.2} pmos -from 1] {format "%s %.2f %g" $name {*}$peak}
} -result {{vgs 1.10 1} {vgd 0.50 1} {vgb 1.20 1} {vds 1.60 1} {db 1.70 1} {sb 0.30 2}}

test stress-peaks-nmos {terminal peaks of an nmos} -body {
    lmap {name peak} [measure::terminal_peaks {0 1 2} {0.9 0.7 -0.1} {1.2 0.1 1.2} {0 0.2 0.3} \
        {0 0 0} nmos] {format "%s %.2f %g" $name {*}$peak}
} -result {{vgs 1.20 0} {vgd 1.30 2} {vgb 1.20 0} {vds 0.90 0} {db 0.90 0} {sb 0.30 2}}

test stress-peaks-type {a device type that is neither} -body {
    measure::terminal_peaks {0 1} {0 0} {0 0} {0 0} {0 0} pnp
} -returnCodes error -result {terminal_peaks: type 'pnp' is not one of pmos, nmos}

test stress-peaks-window {a window after the last sample} -body {
    measure::terminal_peaks {0 1} {0 0} {0 0} {0 0} {0 0} nmos -from 2
} -returnCodes error -result {terminal_peaks: no samples after 2 s}

test stress-peaks-uneven {terminals of unequal length} -body {
    measure::terminal_peaks {0 1 2} {0 0 0} {0 0} {0 0 0} {0 0 0} nmos
} -returnCodes error -result {terminal_peaks: 3 times but 2 values}

test stress-instance-nets {an instance line with continuation and parameters} -body {
    measure::instance_nets "title\nX1 a b\n+ c core params: w = 2\nr1 a 0 1k\n" x1
} -result {model core nets {a b c}}

test stress-instance-no-model {an instance line with parameters only} -body {
    measure::instance_nets "title\nx1 w=1\n" x1
} -returnCodes error -result {instance_nets: instance x1 names no model}

test stress-recursive {a subcircuit that holds itself} -body {
    measure::netlist_devices ".subckt top a\nxloop a top\n.ends\n" top sg13_lv_nmos
} -returnCodes error -result {netlist_devices: top holds itself through top}

test stress-port-count {a subcircuit instance one node short} -body {
    measure::netlist_devices ".subckt top a b\nxinner a inner\n.ends\n.subckt inner p q\nxm p q 0 0 sg13_lv_nmos\n.ends\n" \
        top sg13_lv_nmos
} -returnCodes error -result {netlist_devices: xinner of top has 1 nodes, inner has 2 ports}

test stress-no-devices {a subcircuit without devices of the models} -body {
    measure::netlist_devices ".subckt top a\nr1 a 0 1k\n.ends\n" top sg13_lv_nmos
} -returnCodes error -result {netlist_devices: top holds no device of the models sg13_lv_nmos}

test stress-limits-short {limits that leave out the settling window} -body {
    measure::steady_oscillation {0 1} {0 0} {0 0} 0 {rest 0.1 settling 0.02 floor 0.2 common 0.1}
} -returnCodes error -result {steady_oscillation: limits 'rest 0.1 settling 0.02 floor 0.2 common 0.1' name no window}
