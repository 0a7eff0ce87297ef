package ifneeded hamor 0.1 [list apply {{dir} {
    lappend ::auto_path [file join [file dirname $dir] measure]
    package require measure 0.1
    foreach part {hamor guard_ring pair resistor_array mim_bank spiral_model} {
        source [file join $dir $part.tcl]
    }
    package provide hamor 0.1
}} $dir]
