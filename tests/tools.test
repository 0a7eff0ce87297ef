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
