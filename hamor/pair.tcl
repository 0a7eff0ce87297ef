proc hamor::pair_defaults {} {
    return {device sg13_lv_pmos width 5 length 0.13 fingers 144 rows 4 \
        dummy_fingers 2 gap 0.5 ring_spacing 0.6 ring_width 0.5 trunk_width 1.0}
}

proc hamor::pair_convert {parameters} {
    set converted [convert_names $parameters]
    if {[dict exists $converted nf]} {
        dict set converted fingers [dict get $converted nf]
        set converted [dict remove $converted nf]
    }
    return $converted
}

proc hamor::pair_dialog {parameters} {
    magic::add_selectlist device Device {sg13_lv_pmos sg13_hv_pmos sg13_lv_nmos sg13_hv_nmos} $parameters
    magic::add_entry width "Finger width (um)" $parameters
    magic::add_entry length "Length (um)" $parameters
    magic::add_entry fingers "Fingers per device" $parameters
    magic::add_entry rows "Rows" $parameters
    magic::add_entry dummy_fingers "Fingers per dummy" $parameters
    magic::add_entry gap "Gap between units (um)" $parameters
    magic::add_entry ring_spacing "Guard ring spacing (um)" $parameters
    magic::add_entry ring_width "Guard ring width (um)" $parameters
    magic::add_entry trunk_width "Trunk width (um)" $parameters
}

proc hamor::pair_check {parameters} {
    unknown_keys $parameters [pair_defaults]
    set rules [device_rules [value_of $parameters device]]
    need_distance $parameters length [dict get $rules lmin] "minimum gate length of [dict get $parameters device]"
    need_distance $parameters width 2.0 "four Metal3 tracks of at least 0.21 um over each finger"
    need_generator_step $parameters length "gate"
    need_generator_step $parameters width "diffusion"
    set rows [need_integer $parameters rows 1]
    set fingers [need_integer $parameters fingers 1]
    if {$fingers % 2 != 0} {
        error "fingers: $fingers must be even, each row holds two units of each device"
    }
    if {$fingers % (2 * $rows) != 0} {
        error "fingers: $fingers must be a multiple of 2 x rows ([expr {2 * $rows}]) for the ABBA order"
    }
    need_integer $parameters dummy_fingers 1
    need_distance $parameters gap 0.3 "Metal1 space 0.18 between the units' outer contacts, M1.b"
    need_ring $parameters "clearance to gate ends, pSD.j"
    need_distance $parameters trunk_width 0.5 "trunk vias"

    # every part of each row within 20 um of the ring's tap, LU.a and LU.b
    set width [dict get $parameters width]
    set distance [pair_latchup_distance $rules $width $rows [dict get $parameters ring_spacing]]
    if {$distance > 20.0 + 1e-9} {
        error "rows: $rows rows of width $width put diffusion [format %.3f $distance] um from the ring's tap, over 20 um (LU.a, LU.b)"
    }
    return $parameters
}

# worst distance from diffusion to tap
# the ring's sides are not counted, so a short row that they hold within
# 20 um is refused as well. tests/misses lists the case
proc hamor::pair_latchup_distance {rules width rows ring_spacing} {
    set pitch [expr {$width + [dict get $rules row_extra]}]
    set bottom [expr {-$ring_spacing - [dict get $rules below]}]
    set top [expr {($rows - 1) * $pitch + $width + [dict get $rules above] + $ring_spacing}]
    set middle [expr {($bottom + $top) / 2.0}]
    set worst 0.0
    for {set row 0} {$row < $rows} {incr row} {
        set y1 [expr {$row * $pitch}]
        set y [max $y1 [min $middle [+ $y1 $width]]]
        set worst [max $worst [min [- $y $bottom] [- $top $y]]]
    }
    return $worst
}

# the geometry of a kit transistor cell, measured in its own coordinates
proc hamor::pair_unit_geometry {cell rules fingers} {
    set extent [cell_extent $cell]
    set diff [paint_extent $cell "[dict get $rules diff],[dict get $rules contact]" $extent]
    lassign $diff dx1 dy1 dx2 dy2
    set middle [expr {($dy1 + $dy2) / 2.0}]
    lassign [paint_extent $cell m2,via1 [list $dx1 [- $middle 0.01] $dx2 [+ $middle 0.01]]] sx1 - sx2 -
    # span less one via stripe, the kit's via_size of 0.2 um
    set pitch [expr {($sx2 - $sx1 - 0.2) / $fingers}]
    set stripes {}
    for {set index 0} {$index <= $fingers} {incr index} {
        # stripe centre, half the 0.2 um via stripe in from its edge
        lappend stripes [snap [expr {$sx1 + 0.1 + $index * $pitch}]]
    }
    set first [lindex $stripes 0]
    # a 0.1 um window that lies inside the first 0.2 um via stripe
    lassign [paint_extent $cell m2,via1 [list [- $first 0.05] $dy1 [+ $first 0.05] $dy2]] - sy1 - sy2
    lassign $extent - - - ey2
    set gate2 [paint_extent $cell m2,via1 [list $dx1 $dy2 $dx2 $ey2]]
    set gate1 [paint_extent $cell m1 [list $dx1 [lindex $gate2 1] $dx2 [lindex $gate2 3]]]
    return [dict create extent $extent diff $diff stripes $stripes \
        stripe_y [list $sy1 $sy2] gate2 $gate2 gate1 $gate1]
}

proc hamor::pair_draw {parameters} {
    set saved [units]
    units internal
    dict with parameters {}
    set rules [device_rules $device]
    set per_unit [expr {$fingers / (2 * $rows)}]

    # unit and dummy cells from the kit generator
    # at l >= 0.42 um shorten the via stripes to the 0.135 um inset that the
    # kit keeps at shorter lengths. At these lengths the kit runs them up to
    # 0.03 um from the diffusion edge, 0.15 um under the gate bar
    set coverage 100
    if {$length >= 0.42} {
        set stripe [expr {$width - 0.15}]
        set coverage [expr {int(floor(100.0 * ($stripe - 0.22) / $stripe))}]
    }
    set kit [list w $width l $length m 1 guard 0 doports 0 topc 1 botc 0 \
        conn_gates 1 gate_ring 0 viasrc $coverage viadrn $coverage viagate 100 \
        diffcov 100 polycov 100 full_metal 1]
    set unit_cell [magic::gencell_makecell sg13g2::$device {*}$kit nf $per_unit]
    set dummy_cell [magic::gencell_makecell sg13g2::$device {*}$kit nf $dummy_fingers]
    set unit [pair_unit_geometry $unit_cell $rules $per_unit]
    set dummy [pair_unit_geometry $dummy_cell $rules $dummy_fingers]

    lassign [dict get $unit diff] udx1 udy1 udx2 udy2
    lassign [dict get $dummy diff] ddx1 ddy1 ddx2 ddy2
    lassign [dict get $unit gate2] - gy1 - gy2
    lassign [dict get $unit stripe_y] sy1 sy2
    set unit_length [- $udx2 $udx1]
    set dummy_length [- $ddx2 $ddx1]
    set diff_height [- $udy2 $udy1]

    # rows: diffusion, gate bar with track gb over it, track ga above
    set track 0.3
    set space 0.25
    set ga_offset [expr {$gy2 - $udy1 + $space}]
    set row_pitch [snap [expr {$ga_offset + $track + 0.6 + ($udy1 - [lindex [dict get $unit extent] 1])}]]
    set row_pitch [max $row_pitch [snap [expr {$diff_height + 1.6}]]]
    set roles {dummy A B B A dummy}

    set placed {}
    set device_box {}
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        set x 0.0
        foreach role $roles {
            if {$role eq "dummy"} {
                set geometry $dummy; set cell $dummy_cell; set length_here $dummy_length
                set origin_x [- $x $ddx1]; set origin_y [- $y $ddy1]
            } else {
                set geometry $unit; set cell $unit_cell; set length_here $unit_length
                set origin_x [- $x $udx1]; set origin_y [- $y $udy1]
            }
            set origin_x [snap $origin_x]; set origin_y [snap $origin_y]
            kit_device_at $cell $origin_x $origin_y
            set diff [shift [dict get $geometry diff] $origin_x $origin_y]
            set extent [shift [dict get $geometry extent] $origin_x $origin_y]
            set stripes [lmap stripe [dict get $geometry stripes] {snap [+ $stripe $origin_x]}]
            lappend placed [dict create role $role row $row box $diff extent $extent \
                stripes $stripes gate1 [shift [dict get $geometry gate1] $origin_x $origin_y] \
                gate2 [shift [dict get $geometry gate2] $origin_x $origin_y]]
            set device_box [union $device_box $extent]
            set x [snap [expr {$x + $length_here + $gap}]]
        }
    }

    # guard ring round the devices, with the shared well
    set tap [expr {[dict get $rules polarity] eq "p" ? "ntap" : "ptap"}]
    set ring [guard_ring_draw [dict create type $tap voltage [dict get $rules voltage] \
        box $device_box spacing $ring_spacing width $ring_width]]
    set ring_outer [dict get $ring ring]
    set bbox [dict get $ring bbox]
    if {[dict get $rules polarity] eq "p"} {
        set enclosure [expr {[dict get $rules voltage] eq "hv" ? 0.62 : 0.31}]
        rect nwell {*}[grow $ring_outer $enclosure]
    }

    # trunks on Metal4 outside the ring, A nets left and B nets right
    lassign $ring_outer rx1 ry1 rx2 ry2
    set trunk_space 0.5
    set trunks [dict create]
    foreach net {ga sa da} index {0 1 2} {
        set x2 [snap [expr {$rx1 - $trunk_space - $index * ($trunk_width + $trunk_space)}]]
        dict set trunks $net [list [snap [- $x2 $trunk_width]] $ry1 $x2 $ry2]
    }
    foreach net {gb sb db} index {0 1 2} {
        set x1 [snap [expr {$rx2 + $trunk_space + $index * ($trunk_width + $trunk_space)}]]
        dict set trunks $net [list $x1 $ry1 [snap [+ $x1 $trunk_width]] $ry2]
    }
    dict for {net area} $trunks {
        rect m4 {*}$area
        set bbox [union $bbox $area]
    }

    # source and drain tracks on Metal3, one via per stripe of the unit's own net
    set usable [expr {$sy2 - $sy1 - 0.1}]
    set height [snap [expr {($usable - 3 * $space) / 4.0}]]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $row_pitch}]
        set base [snap [expr {$y + ($sy1 - $udy1) + 0.05}]]
        set order [expr {$row % 2 == 0 ? {sa da db sb} : {sb db da sa}}]
        set tracks [dict create]
        foreach net $order index {0 1 2 3} {
            set ty1 [snap [expr {$base + $index * ($height + $space)}]]
            dict set tracks $net [list $ty1 [snap [+ $ty1 $height]]]
        }
        set row_units [lsearch -all -inline -index 3 $placed $row]
        set ga_y1 [snap [expr {$y + $ga_offset}]]
        dict set tracks gb [list [snap [expr {$y + $gy1 - $udy1}]] [snap [expr {$y + $gy2 - $udy1}]]]
        dict set tracks ga [list $ga_y1 [snap [+ $ga_y1 $track]]]
        pair_row_wiring $row_units $tracks $trunks
    }

    # dummies shorted and tied to the ring
    foreach item $placed {
        if {[dict get $item role] ne "dummy"} continue
        lassign [dict get $item gate2] - - - by2
        set stripes [dict get $item stripes]
        set top [snap [expr {[lindex [dict get $item box] 1] + ($sy2 - $udy1)}]]
        rect m2 [- [lindex $stripes 0] 0.1] [- $top 0.1] [+ [lindex $stripes end] 0.1] $by2
        lassign [dict get $item gate1] gx1 my1 gx2 my2
        lassign [dict get $ring inner] ix1 - ix2 -
        if {$gx1 - $ix1 < $ix2 - $gx2} {
            rect m1 [- $ix1 0.05] $my1 $gx2 $my2
        } else {
            rect m1 $gx1 $my1 [+ $ix2 0.05] $my2
        }
    }

    set ports [dict create]
    dict for {net area} $trunks {
        dict set ports $net [dict create layer metal4 box $area]
    }
    dict set ports bulk [dict get $ring ports ring]
    set units_out [lmap item $placed {
        dict create role [dict get $item role] row [dict get $item row] box [dict get $item box]
    }]
    units {*}$saved
    return [dict create bbox $bbox ports $ports units $units_out ring $ring_outer \
        per_unit $per_unit row_pitch $row_pitch]
}

proc hamor::pair_row_wiring {row_units tracks trunks} {
    set spans [dict create]
    foreach item $row_units {
        set role [dict get $item role]
        if {$role eq "dummy"} continue
        set side [string tolower $role]
        set stripes [dict get $item stripes]
        lassign [dict get $item box] bx1 - bx2 -

        # drains on even stripes, sources on odd, as the kit draws them
        foreach stripe $stripes index [lsearch -all $stripes *] {
            set net [expr {$index % 2 == 0 ? "d$side" : "s$side"}]
            lassign [dict get $tracks $net] ty1 ty2
            set middle [expr {($ty1 + $ty2) / 2.0}]
            cut via2 $stripe $middle 0.2
            dict lappend spans $net [- $stripe 0.15] [+ $stripe 0.15]
        }

        # gate bar and tracks
        # fill the bar out to its contacts' extent, which gives a one-finger
        # unit at the least length its Metal2 area, M2.d
        rect m2 {*}[dict get $item gate2]
        set middle_finger [expr {[llength $stripes] / 2}]
        set centre [snap [expr {([lindex $stripes [expr {$middle_finger - 1}]] + [lindex $stripes $middle_finger]) / 2.0}]]
        lassign [dict get $tracks g$side] ty1 ty2
        set middle [expr {($ty1 + $ty2) / 2.0}]
        # track ga by a stub on the middle finger's contact, which keeps notches out of the bar
        if {$side eq "a"} {
            lassign [dict get $item gate2] - gy1 - -
            rect m2 [- $centre 0.1] $gy1 [+ $centre 0.1] $ty2
        }
        cut via2 $centre $middle 0.2
        dict lappend spans g$side $bx1 $bx2
    }

    # each track runs from its units to its trunk
    dict for {net xs} $spans {
        lassign [dict get $tracks $net] ty1 ty2
        lassign [dict get $trunks $net] tx1 - tx2 -
        set x1 [min {*}$xs $tx1]
        set x2 [max {*}$xs $tx2]
        rect m3 $x1 $ty1 $x2 $ty2
        set inset [expr {$ty2 - $ty1 >= 0.3 ? 0.05 : 0.0}]
        rect via3 [+ $tx1 0.05] [+ $ty1 $inset] [- $tx2 0.05] [- $ty2 $inset]
    }
}

# the pair's ports as pins in the order of its schematics
proc hamor::pair_pins {result bulk} {
    pins $result [list da da 1 db db 2 ga ga 3 gb gb 4 sa sa 5 sb sb 6 $bulk bulk 7]
}
