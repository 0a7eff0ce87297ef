namespace import ::tcltest::*

set spread_folder [file join $root build test_build spread]
file delete -force $spread_folder
file mkdir $spread_folder

# one supply figure file per corner, as make core-benches writes them
proc spread_files {name currents} {
    global spread_folder
    set paths {}
    foreach {corner code0 code31} $currents {
        set path [file join $spread_folder $name.$corner.out]
        set channel [open $path w]
        puts $channel "supply $corner: i_core_max_ma = 4.5"
        puts $channel "supply $corner: i_core_code0_ma = $code0"
        puts $channel "supply $corner: push_vreg_code0_mhz_v = 5.2"
        puts $channel "supply $corner: i_core_code31_ma = $code31"
        close $channel
        lappend paths $path
    }
    return $paths
}

proc spread_run {paths} {
    global root
    set status [catch {exec tclsh [file join $root benches spread.tcl] {*}$paths} output]
    list $status $output
}

proc spread_corners {fast_hot slow_cold} {
    list tt 3.9 3.9 slow_hot 3.5 3.5 slow_cold {*}$slow_cold fast_hot {*}$fast_hot fast_cold 4.2 4.2
}

# 4.3 / 3.44 = 1.25; just under and just over it
test spread-inside {a spread just under 1.25} -body {
    spread_run [spread_files inside [spread_corners {4.3 4.29} {3.4401 3.45}]]
} -result {0 {i_core_greatest_ma = 4.300 (fast_hot code 0)
i_core_least_ma = 3.440 (slow_cold code 0)
i_core_spread = 1.2500 against 1.25
i_core_fast_hot_ma = 4.300 against 4.4}}

test spread-past {a spread just over 1.25} -body {
    lindex [spread_run [spread_files past [spread_corners {4.3 4.29} {3.4399 3.45}]]] 1
} -match glob -result {*i_core_spread = 1.2500 against 1.25
i_core_fast_hot_ma = 4.300 against 4.4
i_core: over its budget}

# the greatest and least on the other code
test spread-other-code {greatest and least on code 31} -body {
    lindex [spread_run [spread_files other [spread_corners {4.2 4.3} {3.6 3.49}]]] 1
} -match glob -result {*i_core_greatest_ma = 4.300 (fast_hot code 31)
i_core_least_ma = 3.490 (slow_cold code 31)
i_core_spread = 1.2321 against 1.25*}

test spread-fast-hot-past {fast_hot just over 4.4 mA with the spread inside} -body {
    lindex [spread_run [spread_files over [list tt 4.0 4.0 slow_hot 3.6 3.6 slow_cold 3.6 3.6 fast_hot 4.401 4.3 fast_cold 4.2 4.2]]] 1
} -match glob -result {*i_core_spread = 1.2225 against 1.25
i_core_fast_hot_ma = 4.401 against 4.4
i_core: over its budget}

test spread-missing-corner {no fast_cold file} -body {
    spread_run [lrange [spread_files missing [spread_corners {4.3 4.3} {3.5 3.5}]] 0 3]
} -result {1 {spread: no i_core_code0_ma for fast_cold}}

test spread-garbled {a current that is not a number} -body {
    spread_run [spread_files garbled [spread_corners {4.3 abc} {3.5 3.5}]]
} -match glob -result {1 {spread: garbled.fast_hot.out: i_core_code31_ma of fast_hot is 'abc', not a current above zero*}}

test spread-unparsed {a line of another form} -body {
    set paths [spread_files unparsed [spread_corners {4.3 4.3} {3.5 3.5}]]
    set channel [open [lindex $paths 0] a]
    puts $channel "supply tt i_core_code0_ma 3.9"
    close $channel
    spread_run $paths
} -result {1 {spread: unparsed.tt.out: unparsed line 'supply tt i_core_code0_ma 3.9'}}

test spread-twice {a corner given twice} -body {
    set paths [spread_files twice [spread_corners {4.3 4.3} {3.5 3.5}]]
    spread_run [concat $paths [lindex $paths 0]]
} -result {1 {spread: twice.tt.out: i_core_code0_ma of tt is given twice}}
