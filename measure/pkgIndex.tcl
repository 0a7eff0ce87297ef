package ifneeded measure 0.1 [list apply {{dir} {
    foreach name {measure noise startup stress complex bank} {
        source [file join $dir $name.tcl]
    }
}} $dir]
