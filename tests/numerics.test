namespace import ::tcltest::*
source [file join $root tests cases files.tcl]

# each deck runs in its own folder, with either the benches' numerics or ngspice's own tnom
proc numerics_run {deck choice} {
    global root
    set folder [files::ngspice_folder [file join $root build test_build numerics [file rootname $deck]-$choice]]
    if {$choice eq "benches"} {
        file copy [file join $root models numerics.inc] [file join $folder numerics_choice.inc]
    } else {
        set channel [open [file join $folder numerics_choice.inc] w]
        puts $channel ".options tnom=27"
        close $channel
    }
    catch {exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b [file join $root tests cases $deck] 2>&1"} output
    return $output
}

proc numerics_line {output name} {
    if {![regexp -line "^$name = (.*)$" $output - values]} {
        error "no line '$name' in the ngspice output: $output"
    }
    return $values
}

test numerics-well-diode-stops {the kit's svaricap well diode stops a transient at 125 C with ngspice's tnom of 27 C} -body {
    set output [numerics_run varactor_well_hot.sp plain]
    set points [expr {[regexp -line {^points = (\d+)} $output - count] ? $count : 0}]
    list [regexp {Timestep too small} $output] [expr {$points > 100}]
} -result {1 0}

test numerics-well-diode-runs {the same transient runs with the benches' numerics} -body {
    set output [numerics_run varactor_well_hot.sp benches]
    expr {[numerics_line $output points] > 100}
} -result 1

# tnom moves only models that do not state their own reference temperature,
# which in the core is the svaricap's well diode alone; its leakage is i(vw)
test numerics-tnom-only-the-diode {every other core device is the same at 125 C with either tnom} -body {
    set plain [numerics_run tnom_devices.sp plain]
    set benches [numerics_run tnom_devices.sp benches]
    set differ {}
    foreach name {op ac} {
        foreach a [numerics_line $plain $name] b [numerics_line $benches $name] label [dict get {
            op {v(b) v(c) v(d) i(v1) i(vw)} ac {vr(d) vi(d) vr(c) vi(c)}
        } $name] {
            if {abs($a - $b) > 1e-9 * max(abs($a), abs($b), 1e-15)} {
                lappend differ $label
            }
        }
    }
    set differ
} -result {i(vw)}
