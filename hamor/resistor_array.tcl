proc hamor::resistor_array_defaults {} {
    return {resistors 2 segments 2 grouping series width 2.0 length 1.2 \
        dummies 1 spacing 1.0 order {} track_width 0.6 ring_spacing 0.6 ring_width 0.5}
}

proc hamor::resistor_array_convert {parameters} {
    return [convert_names $parameters]
}

proc hamor::resistor_array_dialog {parameters} {
    magic::add_entry resistors "Resistors" $parameters
    magic::add_entry segments "Segments per resistor" $parameters
    magic::add_selectlist grouping Grouping {series parallel} $parameters
    magic::add_entry width "Segment width (um)" $parameters
    magic::add_entry length "Segment length (um)" $parameters
    magic::add_entry dummies "Dummies at each end" $parameters
    magic::add_entry spacing "Segment spacing (um)" $parameters
    magic::add_entry order "Order (letters, empty for mirrored)" $parameters
    magic::add_entry track_width "Track width (um)" $parameters
    magic::add_entry ring_spacing "Guard ring spacing (um)" $parameters
    magic::add_entry ring_width "Guard ring width (um)" $parameters
}

proc hamor::resistor_array_letters {count} {
    return [lrange {A B C D E F G H} 0 [expr {$count - 1}]]
}

# A B .. B A repeated, so that every resistor's centroid sits in the middle
proc hamor::resistor_array_mirrored {resistors segments} {
    set letters [resistor_array_letters $resistors]
    set order {}
    for {set index 0} {$index < $segments} {incr index} {
        if {$index % 2 == 0} {
            append order [join $letters {}]
        } else {
            append order [join [lreverse $letters] {}]
        }
    }
    return $order
}

proc hamor::resistor_array_check {parameters} {
    unknown_keys $parameters [resistor_array_defaults]
    set resistors [need_integer $parameters resistors 2 8]
    set segments [need_integer $parameters segments 1]
    need_choice $parameters grouping {series parallel}
    need_distance $parameters width 0.5 "minimum rppd width, Rppd.a"
    need_distance $parameters length 0.5 "minimum SalBlock length over the body, Rppd.e"
    need_generator_step $parameters width "rppd body"
    need_generator_step $parameters length "rppd body"
    need_integer $parameters dummies 1
    need_distance $parameters spacing 0.67 "EXTBlock space 0.31, EXTB.b, between two segments' 0.18 um enclosures, Rppd.d"
    need_distance $parameters track_width 0.3 "Metal3 track over a via, M3.a with V2 enclosure"
    need_ring $parameters "clearance of the ring to the resistor heads"

    set order [value_of $parameters order]
    if {$order ne {}} {
        if {![regexp {^[A-H]+$} $order]} {
            error "order: '$order' may hold only the letters A to H"
        }
        if {[string length $order] != $resistors * $segments} {
            error "order: '$order' has [string length $order] segments, $resistors resistors of $segments need [expr {$resistors * $segments}]"
        }
        foreach letter [resistor_array_letters $resistors] {
            set count [llength [regexp -all -inline $letter $order]]
            if {$count != $segments} {
                error "order: '$order' holds $letter $count times, not $segments"
            }
        }
    }
    return $parameters
}

# the nets at the heads of each segment, in the order of the array
proc hamor::resistor_array_nets {order grouping} {
    set heads [dict create]
    set positions [dict create]
    foreach letter [split $order {}] index [lsearch -all [split $order {}] *] {
        dict lappend positions $letter $index
    }
    dict for {letter indices} $positions {
        set name [string tolower $letter]
        set count [llength $indices]
        foreach index $indices step [lsearch -all $indices *] {
            if {$grouping eq "parallel"} {
                set bottom ${name}1
                set top ${name}2
            } elseif {$step % 2 == 0} {
                set top [expr {$step + 1 < $count ? "${name}_[expr {$step + 1}]" : "${name}2"}]
                set bottom [expr {$step == 0 ? "${name}1" : "${name}_$step"}]
            } else {
                set top ${name}_$step
                set bottom [expr {$step + 1 < $count ? "${name}_[expr {$step + 1}]" : "${name}2"}]
            }
            dict set heads $index [dict create resistor $letter bottom $bottom top $top]
        }
    }
    return $heads
}

# a kit resistor's extent, body and head pads on Metal2 and Metal1
proc hamor::resistor_geometry {cell layer} {
    set extent [cell_extent $cell]
    set body [paint_extent $cell $layer $extent]
    lassign $body bx1 by1 bx2 by2
    lassign $extent ex1 ey1 ex2 ey2
    set bottom2 [paint_extent $cell m2,via1 [list $ex1 $ey1 $ex2 $by1]]
    set top2 [paint_extent $cell m2,via1 [list $ex1 $by2 $ex2 $ey2]]
    set bottom1 [paint_extent $cell m1,via1 [list $ex1 $ey1 $ex2 $by1]]
    set top1 [paint_extent $cell m1,via1 [list $ex1 $by2 $ex2 $ey2]]
    return [dict create extent $extent body $body bottom2 $bottom2 top2 $top2 \
        bottom1 $bottom1 top1 $top1]
}

proc hamor::resistor_array_draw {parameters} {
    set saved [units]
    units internal
    dict with parameters {}
    if {$order eq {}} {
        set order [resistor_array_mirrored $resistors $segments]
    }
    set heads [resistor_array_nets $order $grouping]

    # segments from the kit generator, without its guard ring
    set cell [magic::gencell_makecell sg13g2::rppd w $width l $length m 1 nx 1 \
        bar 0 guard 0 snake 0 dummy 0 full_metal 1 vias 1 doports 0]
    set geometry [resistor_geometry $cell rppd]
    lassign [dict get $geometry body] bx1 by1 bx2 by2

    # the generator rounds a half-step size out by 0.005 um, which lies inside
    # lvs's 1 % size tolerance, so the drawn body is held to the asked size here
    if {abs($bx2 - $bx1 - $width) > 1e-6 || abs($by2 - $by1 - $length) > 1e-6} {
        error "resistor_array: the kit generator drew an rppd body of [format %.3f [- $bx2 $bx1]] x [format %.3f [- $by2 $by1]] um for width $width and length $length"
    }
    set pitch [snap [expr {$bx2 - $bx1 + $spacing}]]

    set roles [concat [lrepeat $dummies dummy] [split $order {}] [lrepeat $dummies dummy]]
    set placed {}
    set device_box {}
    foreach role $roles index [lsearch -all $roles *] {
        set origin_x [snap [expr {$index * $pitch - $bx1}]]
        set origin_y [snap [- $by1]]
        kit_device_at $cell $origin_x $origin_y
        set item [dict create role $role]
        foreach key {extent body bottom2 top2 bottom1 top1} {
            dict set item $key [shift [dict get $geometry $key] $origin_x $origin_y]
        }
        lappend placed $item
        set device_box [union $device_box [dict get $item extent]]
    }

    set ring [guard_ring_draw [dict create type ptap voltage lv box $device_box \
        spacing $ring_spacing width $ring_width]]
    lassign [dict get $ring ring] rx1 ry1 rx2 ry2
    lassign [dict get $ring inner] ix1 - ix2 -
    set bbox [dict get $ring bbox]

    # nets of the heads, collected per side
    set members [dict create top {} bottom {}]
    set segment_items [lrange $placed $dummies end-$dummies]
    foreach index [lsearch -all $segment_items *] {
        foreach side {top bottom} {
            set net [dict get $heads $index $side]
            dict update members $side nets {
                dict lappend nets $net $index
            }
        }
    }

    # one Metal3 track per net above and below the array
    set ports [dict create]
    set space 0.4
    lassign $device_box - dy1 - dy2
    foreach side {top bottom} {
        set level 0
        dict for {net indices} [dict get $members $side] {
            if {$side eq "top"} {
                set ty1 [snap [expr {$dy2 + $ring_spacing + $ring_width + $space + $level * ($track_width + $space)}]]
                set ty2 [snap [+ $ty1 $track_width]]
            } else {
                set ty2 [snap [expr {$dy1 - $ring_spacing - $ring_width - $space - $level * ($track_width + $space)}]]
                set ty1 [snap [- $ty2 $track_width]]
            }
            set xs {}
            foreach index $indices {
                set item [lindex $segment_items $index]
                lassign [dict get $item ${side}2] hx1 hy1 hx2 hy2
                set centre [snap [expr {($hx1 + $hx2) / 2.0}]]
                # the stub may be as wide as the head's pad; the via inside
                # it keeps 0.05 um of Metal2 each side and is at least 0.19 um
                set half [snap [expr {min($track_width, $hx2 - $hx1) / 2.0}]]
                if {$side eq "top"} {
                    rect m2 [- $centre $half] $hy1 [+ $centre $half] $ty2
                } else {
                    rect m2 [- $centre $half] $ty1 [+ $centre $half] $hy2
                }
                set via_half [snap [- $half 0.05]]
                rect via2 [- $centre $via_half] [+ $ty1 0.05] [+ $centre $via_half] [- $ty2 0.05]
                lappend xs [- $centre $half] [+ $centre $half]
            }
            set x1 [min {*}$xs]
            set x2 [max {*}$xs]
            if {[regexp {^[a-h]1$} $net]} {set x1 $rx1}
            if {[regexp {^[a-h]2$} $net]} {set x2 $rx2}
            set track [rect m3 $x1 $ty1 $x2 $ty2]
            if {[regexp {^[a-h][12]$} $net]} {
                dict set ports $net [dict create layer metal3 box $track]
            }
            set bbox [union $bbox $track]
            incr level
        }
    }

    # dummies with both heads on the ring; a dummy's head pad has no stub,
    # so at narrow widths it is grown outwards to the Metal2 area, M2.d
    foreach item $placed {
        if {[dict get $item role] ne "dummy"} continue
        foreach side {top bottom} {
            lassign [dict get $item ${side}2] px1 py1 px2 py2
            set needed [expr {ceil(0.144 / ($px2 - $px1) / 0.005 - 1e-6) * 0.005}]
            if {$py2 - $py1 < $needed} {
                if {$side eq "top"} {
                    rect m2 $px1 $py1 $px2 [+ $py1 $needed]
                } else {
                    rect m2 $px1 [- $py2 $needed] $px2 $py2
                }
            }
            lassign [dict get $item ${side}1] hx1 hy1 hx2 hy2
            if {$hx1 - $ix1 < $ix2 - $hx2} {
                rect m1 [- $ix1 0.05] $hy1 $hx2 $hy2
            } else {
                rect m1 $hx1 $hy1 [+ $ix2 0.05] $hy2
            }
        }
    }

    dict set ports sub [dict get $ring ports ring]
    set units_out [lmap item $placed {
        dict create role [dict get $item role] box [dict get $item body]
    }]
    units {*}$saved
    return [dict create bbox $bbox ports $ports units $units_out order $order \
        heads $heads ring [dict get $ring ring]]
}

# terminals a1 a2 b1 b2 and on, then the substrate, as pins in that order
proc hamor::resistor_array_pins {result} {
    set mapping {}
    set index 0
    foreach port [lsort [dict keys [dict get $result ports]]] {
        if {$port eq "sub"} continue
        lappend mapping $port $port [incr index]
    }
    pins $result [concat $mapping [list sub sub [incr index]]]
}
