namespace import ::tcltest::*

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set folder [file join $root build test_build tools]
file delete -force $folder
file mkdir $folder

proc run_python {script args} {
    global python root
    set code [catch {exec $python [file join $root hamor $script] {*}$args 2>@1} output]
    return [list $code $output]
}

# a 10 um by 4 um rectangle and one rppd of 2 um by 1.2 um, written by Magic
units internal
box values 0 0 0 0
cellname create tools_box
load tools_box
hamor::rect m1 0 0 10 4
gds write [file join $folder tools_box.gds]
cellname create tools_rppd
load tools_rppd
set rppd [magic::gencell_makecell sg13g2::rppd w 2 l 1.2 m 1 nx 1 bar 0 guard 0 snake 0 dummy 0 full_metal 1 vias 1 doports 0]
hamor::kit_device_at $rppd 0 0
gds write [file join $folder tools_rppd.gds]

test table-hand {the table's size and area of a 10 um by 4 um cell} -body {
    lassign [run_python cell_table.py [file join $folder tools_box.gds]] code output
    list $code [lrange [lindex [split $output \n] 1] 1 end]
} -result {0 {10.00 4.00 40.0}}

test table-missing {a GDS that is not there fails} -body {
    lindex [run_python cell_table.py [file join $folder nothing.gds]] 0
} -result 1

test table-garbled {a file that is not GDS fails} -body {
    lindex [run_python cell_table.py [file join $root tests cases garbled.gds]] 0
} -result 1

test table-empty {no file at all fails} -body {
    lindex [run_python cell_table.py] 0
} -result 1

# body 1.2 um and heads of 0.43 um each, grown by 0.18 um on every side
test extblock-hand {EXTBlock over one rppd of 2 um by 1.2 um} -body {
    set gds [file join $folder tools_rppd.gds]
    lassign [run_python extblock.py $gds] code
    set measure "import klayout.db as db; l = db.Layout(); l.read('$gds'); r = db.Region(l.top_cell().begin_shapes_rec(l.layer(111, 0))); b = r.bbox(); print(r.count(), round(b.width() * l.dbu, 3), round(b.height() * l.dbu, 3))"
    list $code [exec $python -c $measure]
} -result {0 {1 2.36 2.42}}

test extblock-missing {a GDS that is not there fails} -body {
    lindex [run_python extblock.py [file join $folder nothing.gds]] 0
} -result 1

# a stand-in signoff on PATH, so the target's verdict check runs without a sign-off
proc signoff_target {lines args} {
    global root folder
    set bin [file join $folder bin]
    file mkdir $bin
    set script [file join $bin signoff]
    set channel [open $script w]
    puts $channel "#!/bin/sh"
    foreach line $lines {
        puts $channel "echo '$line'"
    }
    puts $channel "exit 0"
    close $channel
    file attributes $script -permissions 0755
    set code [catch {
        exec env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL PATH=$bin:$::env(PATH) \
            make --no-print-directory -C $root -o gds signoff \
            SIGNOFF_LOG=[file join $folder signoff.log] {*}$args 2>@1
    } output]
    return $code
}

test verdict-silent {a signoff that prints nothing and exits 0 fails the target} -body {
    signoff_target {}
} -result 1

test verdict-open {a last line of SIGNOFF OPEN passes} -body {
    signoff_target {{checks ran} {SIGNOFF OPEN hamor (not signed off): 3 passed}}
} -result 0

test verdict-pass {a last line of SIGNOFF PASS passes} -body {
    signoff_target {{SIGNOFF PASS hamor}}
} -result 0

test verdict-fail {a last line of SIGNOFF FAIL fails, though the stand-in exits 0} -body {
    signoff_target {{SIGNOFF FAIL hamor (not signed off): 0 passed}}
} -result 1

test verdict-not-last {a verdict followed by another line fails} -body {
    signoff_target {{SIGNOFF OPEN hamor} {Traceback (most recent call last):}}
} -result 1

test verdict-partial-whole {SIGNOFF PARTIAL fails a whole run} -body {
    signoff_target {{SIGNOFF PARTIAL hamor}}
} -result 1

test verdict-partial-only {SIGNOFF PARTIAL passes under ONLY} -body {
    signoff_target {{SIGNOFF PARTIAL hamor}} ONLY=lvs
} -result 0

test verdict-prefix {a line that only begins like a verdict fails} -body {
    signoff_target {{SIGNOFF OPENED}}
} -result 1
