proc hamor::guard_ring_defaults {} {
    return {type ptap voltage lv box {0 0 10 10} spacing 0.6 width 0.5}
}

proc hamor::guard_ring_convert {parameters} {
    return $parameters
}

proc hamor::guard_ring_dialog {parameters} {
    magic::add_selectlist type Type {ptap ntap} $parameters
    magic::add_selectlist voltage Voltage {lv hv} $parameters
    magic::add_entry box "Enclosed box (um)" $parameters
    magic::add_entry spacing "Spacing to box (um)" $parameters
    magic::add_entry width "Ring width (um)" $parameters
}

proc hamor::guard_ring_check {parameters} {
    unknown_keys $parameters [guard_ring_defaults]
    need_choice $parameters type {ptap ntap}
    need_choice $parameters voltage {lv hv}
    set box [value_of $parameters box]
    if {[llength $box] != 4} {
        error "box: '$box' is not four numbers x1 y1 x2 y2"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "box: '$box' is not four numbers x1 y1 x2 y2"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "box: '$box' is empty, x2 must exceed x1 and y2 must exceed y1"
    }
    need_distance $parameters spacing 0.6 "clearance to gate ends, pSD.j"
    need_distance $parameters width 0.3 "contact 0.16 with 0.07 of Activ each side"
    return $parameters
}

proc hamor::guard_ring_draw {parameters} {
    set saved [units]
    units internal
    dict with parameters {}

    switch -- $type/$voltage {
        ptap/lv {set diff psd; set contact psc}
        ntap/lv {set diff nsd; set contact nsc}
        ptap/hv {set diff hvpsd; set contact hvpsc}
        ntap/hv {set diff hvnsd; set contact hvnsc}
    }

    set inner [grow $box $spacing]
    set outer [grow $inner $width]
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2
    set sides [list \
        left [list $ox1 $oy1 $ix1 $oy2] \
        right [list $ix2 $oy1 $ox2 $oy2] \
        bottom [list $ox1 $oy1 $ox2 $iy1] \
        top [list $ox1 $iy2 $ox2 $oy2]]

    # well first, so that the tap paints over it
    set extent $outer
    if {$type eq "ntap"} {
        set enclosure [expr {$voltage eq "hv" ? 0.62 : 0.31}]
        set extent [rect nwell {*}[grow $outer $enclosure]]
    }

    # tap, metal, and contacts 0.07 um inside the tap
    dict for {side area} $sides {
        lassign $area x1 y1 x2 y2
        rect $diff {*}$area
        rect m1 {*}$area
        rect $contact [+ $x1 0.07] [+ $y1 0.07] [- $x2 0.07] [- $y2 0.07]
    }

    units {*}$saved
    return [dict create \
        bbox $extent \
        ring $outer \
        inner $inner \
        ports [dict create ring [dict create layer metal1 box [dict get $sides left]]]]
}
