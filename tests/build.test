namespace import ::tcltest::*
source [file join $root tests cases files.tcl]

set magicrc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]

proc build_case {name} {
    global root magicrc
    set folder [file join $root build test_build $name]
    file delete -force $folder
    file mkdir $folder
    set gds [file join $folder $name.gds]
    set code [catch {
        exec env HAMOR_CELL=$name HAMOR_SCRIPT=[file join $root tests cases $name.tcl] \
            HAMOR_MAG=$folder HAMOR_GDS=$gds \
            magic -dnull -noconsole -rcfile $magicrc [file join $root hamor build.tcl] \
            < /dev/null 2>@1
    } output]
    return [list $code [file exists $gds] [regexp -inline {ERROR: [^\n]*} $output]]
}

test build-bad-fingers {a bad parameter stops the build with the rule's message and no GDS} -body {
    build_case bad_pair
} -result {1 0 {{ERROR: fingers: 143 must be even, each row holds two units of each device}}}

test build-nokit-device {a device of another kit stops the build} -body {
    lrange [build_case nokit_pair] 0 1
} -result {1 0}

test build-redraw {a built pair, loaded from its saved cell, is redrawn by Magic's toolkit with fewer rows} -body {
    lassign [build_case small_pair] code written
    set folder [file join $root build test_build small_pair]
    path search [concat [path search] $folder]
    load small_pair
    select top cell
    set instance [lindex [instance list children] 0]
    set before [instance list celldef $instance]
    magic::gencell hamor::pair $instance rows 1
    select top cell
    set after [instance list celldef [lindex [instance list children] 0]]
    pushstack $after
    set parameters [property parameters]
    popstack
    list $code $written [expr {$after ne $before}] [dict get $parameters rows] [dict get $parameters fingers]
} -result {0 1 1 1 8}

# 260 ohm/sq over 1.2 um by 2.012 um effective, 17.5 ohm at each end, twice
test rtail-resistance {one tail resistor against the hand calculation of 380.1 ohm} -body {
    set folder [files::ngspice_folder [file join $root build test_build ngspice]]
    set deck [file join $root tests cases rtail_resistance.sp]
    set output [exec sh -c "cd $folder && PDK=ihp-sg13g2 ngspice -b $deck 2>&1"]
    if {![regexp {resistance = ([-+0-9.e]+)} $output - resistance]} {
        error "no resistance in the ngspice output"
    }
    set hand [expr {2 * (260.0 * 1.2 / 2.012 + 2 * 17.5)}]
    expr {abs($resistance - $hand) / $hand < 0.01}
} -result 1
