set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root hamor]

set status [catch {
    package require hamor
    hamor::check_kit [tech name]
    hamor::check_grid [cif scale output]
    set cell $env(HAMOR_CELL)
    set script [file join $root cells $cell.tcl]
    if {[info exists env(HAMOR_SCRIPT)]} {
        set script [file normalize $env(HAMOR_SCRIPT)]
    }
    set folder [file normalize $env(HAMOR_MAG)]
    set gds [file normalize $env(HAMOR_GDS)]

    # stale cells would be drawn over
    file mkdir $folder [file dirname $gds]
    foreach stale [glob -nocomplain -directory $folder *.mag *.ext] {
        file delete $stale
    }
    file delete -force $gds
    cd $folder

    units internal
    box values 0 0 0 0
    cellname create $cell
    load $cell
    namespace eval ::hamor::cell {namespace path {::tcl::mathop ::tcl::mathfunc}}
    namespace eval ::hamor::cell [list source $script]
    load $cell
    set written [lsearch -all -inline -not -exact [cellname list allcells] (UNNAMED)]
    writeall force {*}$written
    gds write $gds.part
    file rename -force $gds.part $gds
} message]

if {$status} {
    puts stderr "ERROR: $message"
    puts stderr $::errorInfo
    exit 1
}
exit 0
