proc hamor::mim_bank_defaults {} {
    return {unit 3.6 units {1 2 4 6 13} switch series finger_width 3.0 fingers_per_unit 2 \
        length 0.13 plate_width 0.5 plate_length 20 divider_length 200 divider_segments 5 \
        pulldown_width 1.0 pulldown_length 0.13 ring 1 ring_spacing 0.6 ring_width 0.5}
}

proc hamor::mim_bank_convert {parameters} {
    return [convert_names $parameters]
}

proc hamor::mim_bank_dialog {parameters} {
    magic::add_entry unit "Unit side (um)" $parameters
    magic::add_entry units "Units per bit, LSB first" $parameters
    magic::add_selectlist switch "Switch" {single series} $parameters
    magic::add_entry finger_width "Switch finger width (um)" $parameters
    magic::add_entry fingers_per_unit "Switch fingers per unit" $parameters
    magic::add_entry length "Switch length (um)" $parameters
    magic::add_entry plate_width "Plate resistor width (um)" $parameters
    magic::add_entry plate_length "Plate resistor length (um)" $parameters
    magic::add_entry divider_length "Divider half length (um)" $parameters
    magic::add_entry divider_segments "Divider half segments" $parameters
    magic::add_entry pulldown_width "Pull-down width (um)" $parameters
    magic::add_entry pulldown_length "Pull-down length (um)" $parameters
    magic::add_entry ring "Dummy ring depth (units)" $parameters
    magic::add_entry ring_spacing "Guard ring spacing (um)" $parameters
    magic::add_entry ring_width "Guard ring width (um)" $parameters
}

# geometry that the checks and the drawing share
proc hamor::mim_bank_pitch {unit} {
    # Metal5 plates 0.6 um past the MIM and 0.6 um apart (M5.f for wide plates),
    # which also leaves TopMetal2 straps over the units 2.2 um apart (TM2.b)
    return [snap [expr {$unit + 1.8}]]
}

# bottom-plate tracks under a column: 0.3 um wide at 0.6 um, inside the unit's Metal4 bar
proc hamor::mim_bank_slots {unit} {
    return [expr {int(floor(([mim_bank_pitch $unit] - 1.7) / 0.6 + 1e-9)) + 1}]
}

proc hamor::mim_bank_check {parameters} {
    unknown_keys $parameters [mim_bank_defaults]
    need_distance $parameters unit 2.3 "TV2.c: the unit's TopMetal1 of unit - 0.4 um holds a 0.9 um TopVia2 with 0.5 um each side"
    need_number $parameters unit {} 30 "the kit's cap_cmim generator clamps a side over 30 um"
    need_generator_step $parameters unit "MIM"
    set counts [value_of $parameters units]
    if {![string is list $counts] || [llength $counts] == 0} {
        error "units: '$counts' is not a list of unit counts"
    }
    foreach count $counts {
        if {![string is integer -strict $count] || $count < 1} {
            error "units: '$count' is not a whole number of units of at least 1"
        }
    }
    set unit [dict get $parameters unit]
    set slots [mim_bank_slots $unit]
    if {[llength $counts] > $slots} {
        error "units: [llength $counts] bits need [llength $counts] Metal2 tracks of 0.3 um at 0.6 um under each column, and a column of a $unit um unit holds $slots (M2.a, M2.b)"
    }
    need_choice $parameters switch {single series}
    need_distance $parameters finger_width 1.3 "two Metal3 tracks of 0.3 um over each contact stripe, each holding a cut of Via2 (at 1.2 um Magic drew none)"
    need_generator_step $parameters finger_width "diffusion"
    need_integer $parameters fingers_per_unit 1
    need_distance $parameters length 0.13 "minimum gate length of sg13_lv_nmos"
    need_generator_step $parameters length "gate"
    need_distance $parameters plate_width 0.5 "minimum rhigh width, Rhi.a"
    need_generator_step $parameters plate_width "rhigh body"
    need_distance $parameters plate_length 0.5 "minimum rhigh length, Rhi.f"
    need_generator_step $parameters plate_length "rhigh body"
    set segments [need_integer $parameters divider_segments 1]
    if {$segments % 2 == 0} {
        error "divider_segments: $segments must be odd, so that each half of the divider ends on the row's lower side"
    }
    need_number $parameters divider_length 0.5 {} "minimum rhigh length, Rhi.f"
    set segment [expr {double([dict get $parameters divider_length]) / $segments}]
    if {$segment < 0.5 - 1e-9} {
        error "divider_length: [dict get $parameters divider_length] in $segments segments gives [format %.3f $segment] um, under the least rhigh length of 0.5 um (Rhi.f)"
    }
    if {abs($segment / 0.01 - round($segment / 0.01)) > 1e-6} {
        error "divider_length: [dict get $parameters divider_length] in $segments segments gives [format %.4f $segment] um, not a multiple of 0.01 um; the kit's Magic generator draws the rhigh body about its centre"
    }
    need_distance $parameters pulldown_width 0.7 "the kit cell's contact stripes 0.21 um from its gate contact, M2.b (0.5 um drew them 0.105 um apart)"
    need_generator_step $parameters pulldown_width "diffusion"
    need_distance $parameters pulldown_length 0.13 "minimum gate length of sg13_lv_nmos"
    need_generator_step $parameters pulldown_length "gate"
    need_integer $parameters ring 1 2
    # the ring binds against the divider's SalBlock (a probe drew 0.4 um clean and
    # 0.35 um with Sal.d errors), the same 0.6 um as the other primitives keeps both
    need_ring $parameters "clearance to the resistors' SalBlock, Sal.d, and to gate ends, pSD.j"
    return $parameters
}

# live grid: as square as the count allows
proc hamor::mim_bank_grid {counts} {
    set total [+ {*}$counts]
    set columns [expr {int(ceil(sqrt($total) - 1e-9))}]
    set rows [expr {int(ceil(double($total) / $columns - 1e-9))}]
    return [list $rows $columns]
}

# each bit's units in point-symmetric pairs about the array's centre; spare
# positions sit on the rim in pairs, so that they join the dummy ring. Two bits
# of odd count share a pair when no centre position is free, which leaves each
# of them half a pair's span off centre
proc hamor::mim_bank_pattern {counts} {
    lassign [mim_bank_grid $counts] rows columns
    set total [+ {*}$counts]
    set centre_row [expr {($rows - 1) / 2.0}]
    set centre_column [expr {($columns - 1) / 2.0}]
    set positions {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set distance [expr {($row - $centre_row) ** 2 + ($column - $centre_column) ** 2}]
            lappend positions [list $row $column $distance]
        }
    }
    set mirror [lambda {position rows columns} {
        lassign $position row column
        list [expr {$rows - 1 - $row}] [expr {$columns - 1 - $column}]
    }]
    set taken [dict create]

    # spares on the rim, farthest first
    set spares [expr {$rows * $columns - $total}]
    set rim [lsort -real -decreasing -index 2 [lmap position $positions {
        lassign $position row column
        expr {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1 ? $position : [continue]}
    }]]
    foreach position $rim {
        if {$spares == 0} break
        set here [lrange $position 0 1]
        set there [apply $mirror $here $rows $columns]
        if {[dict exists $taken $here] || [dict exists $taken $there]} continue
        if {$here ne $there && $spares >= 2} {
            dict set taken $here spare
            dict set taken $there spare
            incr spares -2
        } elseif {$spares == 1} {
            dict set taken $here spare
            incr spares -1
        }
    }

    # live positions as pairs and singles, nearest first
    set pairs {}
    set singles {}
    set seen [dict create]
    foreach position [lsort -real -index 2 $positions] {
        set here [lrange $position 0 1]
        if {[dict exists $taken $here] || [dict exists $seen $here]} continue
        set there [apply $mirror $here $rows $columns]
        dict set seen $here 1
        if {$here eq $there || [dict exists $taken $there]} {
            lappend singles $here
        } else {
            dict set seen $there 1
            lappend pairs [list $here $there]
        }
    }

    set remaining $counts
    set assign [lambda {taken here bit} {dict set taken $here $bit}]

    # odd bits, smallest first, take the singles
    set odd [lsort -integer -index 1 [lmap count $counts bit [lsearch -all $counts *] {
        expr {$count % 2 ? [list $bit $count] : [continue]}
    }]]
    set unpaired {}
    foreach item $odd {
        set bit [lindex $item 0]
        if {[llength $singles]} {
            set taken [apply $assign $taken [lindex $singles 0] $bit]
            set singles [lrange $singles 1 end]
            lset remaining $bit [expr {[lindex $remaining $bit] - 1}]
        } else {
            lappend unpaired $bit
        }
    }

    # two odd bits without a single share the nearest pair
    while {[llength $unpaired] >= 2} {
        lassign [lindex $pairs 0] here there
        set pairs [lrange $pairs 1 end]
        foreach bit [lrange $unpaired 0 1] position [list $here $there] {
            set taken [apply $assign $taken $position $bit]
            lset remaining $bit [expr {[lindex $remaining $bit] - 1}]
        }
        set unpaired [lrange $unpaired 2 end]
    }

    # leftover singles to the bits with most units left
    foreach here $singles {
        set best [lindex [lsort -integer -decreasing [lmap left $remaining {set left}]] 0]
        set bit [lsearch -exact $remaining $best]
        set taken [apply $assign $taken $here $bit]
        lset remaining $bit [expr {$best - 1}]
    }

    # pairs, nearest first, each to the bit furthest behind its count
    foreach pair $pairs {
        set choice -1
        set behind -1.0
        foreach left $remaining count $counts bit [lsearch -all $counts *] {
            if {$left < 2} continue
            set share [expr {double($left) / $count}]
            if {$share > $behind + 1e-12} {
                set behind $share
                set choice $bit
            }
        }
        if {$choice >= 0} {
            foreach position $pair {
                set taken [apply $assign $taken $position $choice]
            }
            lset remaining $choice [expr {[lindex $remaining $choice] - 2}]
            continue
        }
        foreach position $pair {
            set bit [lsearch -exact $remaining 1]
            if {$bit < 0} {
                error "units: the pattern of $counts could not be filled"
            }
            set taken [apply $assign $taken $position $bit]
            lset remaining $bit 0
        }
    }
    if {[+ {*}$remaining] != 0} {
        error "units: the pattern of $counts left [+ {*}$remaining] units unplaced"
    }

    set cells {}
    for {set row 0} {$row < $rows} {incr row} {
        set line {}
        for {set column 0} {$column < $columns} {incr column} {
            lappend line [dict get $taken [list $row $column]]
        }
        lappend cells $line
    }
    return [dict create rows $rows columns $columns cells $cells]
}

proc hamor::lambda {arguments body} {
    return [list $arguments $body ::hamor]
}

# via stripe coverage of a kit transistor: at l >= 0.42 um the kit runs its
# stripes up to 0.03 um from the diffusion edge, under the gate bar, so they
# are cut back to the 0.135 um inset that it keeps at shorter lengths, as the
# pair does
proc hamor::mim_bank_coverage {width length} {
    if {$length < 0.42} {
        return 100
    }
    set stripe [expr {$width - 0.15}]
    return [expr {int(floor(100.0 * ($stripe - 0.22) / $stripe))}]
}

# each bit's centroid less the array's centre, in pitches, row then column
proc hamor::mim_bank_centroids {pattern} {
    dict with pattern {}
    set sums [dict create]
    foreach line $cells row [lsearch -all $cells *] {
        foreach entry $line column [lsearch -all $line *] {
            if {$entry eq "spare"} continue
            dict lappend sums $entry [list $row $column]
        }
    }
    set result {}
    foreach bit [lsort -integer [dict keys $sums]] {
        set places [dict get $sums $bit]
        set count [llength $places]
        set row [expr {[+ {*}[lmap place $places {lindex $place 0}]] / double($count) - ($rows - 1) / 2.0}]
        set column [expr {[+ {*}[lmap place $places {lindex $place 1}]] / double($count) - ($columns - 1) / 2.0}]
        lappend result $bit [list [format %.3f $row] [format %.3f $column] $count]
    }
    return $result
}

# a via stack from Metal2 to Metal4 centred on x, y
proc hamor::mim_bank_stack {x y {from 2} {to 4}} {
    for {set level $from} {$level < $to} {incr level} {
        cut via$level $x $y 0.2
        if {$level > $from} {
            rect m$level [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
        }
    }
}

proc hamor::mim_bank_draw {parameters} {
    set saved [units]
    units internal
    dict with parameters {}
    set bits [llength $units]
    set pattern [mim_bank_pattern $units]
    set rows [dict get $pattern rows]
    set columns [dict get $pattern columns]
    set cells [dict get $pattern cells]
    set pitch [mim_bank_pitch $unit]
    set total_rows [expr {$rows + 2 * $ring}]
    set total_columns [expr {$columns + 2 * $ring}]
    set half_gap 1.0
    set plate_half [expr {$unit / 2.0 + 0.6}]
    set island_half [expr {($unit - 0.4) / 2.0}]
    # TopMetal2 at least 2 um wide, TM2.a
    set strap_half [max $island_half 1.0]

    set cap [magic::gencell_makecell sg13g2::cap_cmim w $unit l $unit nx 1 ny 1 guard 0 doports 0]

    # role of each grid place, both sides mirrored about x = 0
    set role [dict create]
    for {set row 0} {$row < $total_rows} {incr row} {
        for {set column 0} {$column < $total_columns} {incr column} {
            set live_row [expr {$row - $ring}]
            set live_column [expr {$column - $ring}]
            if {$live_row < 0 || $live_row >= $rows || $live_column < 0 || $live_column >= $columns} {
                dict set role $row,$column dummy
            } else {
                set entry [lindex $cells $live_row $live_column]
                dict set role $row,$column [expr {$entry eq "spare" ? "dummy" : $entry}]
            }
        }
    }
    set centre_x [lambda {side column pitch total_columns half_gap} {
        set x [expr {$half_gap + ($total_columns - $column - 0.5) * $pitch}]
        expr {$side eq "p" ? -$x : $x}
    }]
    set centre_y [lambda {row pitch} {expr {($row + 0.5) * $pitch}}]

    # units
    set placed {}
    foreach side {p n} {
        for {set row 0} {$row < $total_rows} {incr row} {
            for {set column 0} {$column < $total_columns} {incr column} {
                set x [snap [apply $centre_x $side $column $pitch $total_columns $half_gap]]
                set y [snap [apply $centre_y $row $pitch]]
                kit_device_at $cap $x $y
                set here [dict get $role $row,$column]
                lappend placed [dict create side $side row $row column $column role $here \
                    box [list [snap [- $x [/ $unit 2.0]]] [snap [- $y [/ $unit 2.0]]] \
                        [snap [+ $x [/ $unit 2.0]]] [snap [+ $y [/ $unit 2.0]]]] x $x y $y]
            }
        }
    }
    set array_top [snap [* $total_rows $pitch]]
    set array_outer [snap [expr {$half_gap + $total_columns * $pitch}]]

    # dummies: TopMetal1 and Metal5 joined to each neighbour that is a dummy
    foreach item $placed {
        if {[dict get $item role] ne "dummy"} continue
        set x [dict get $item x]
        set y [dict get $item y]
        set side [dict get $item side]
        set row [dict get $item row]
        set column [dict get $item column]
        foreach {next_row next_column} [list $row [+ $column 1] [+ $row 1] $column] {
            if {![dict exists $role $next_row,$next_column]} continue
            if {[dict get $role $next_row,$next_column] ne "dummy"} continue
            set nx [snap [apply $centre_x $side $next_column $pitch $total_columns $half_gap]]
            set ny [snap [apply $centre_y $next_row $pitch]]
            if {$next_row == $row} {
                rect m6 [min $x $nx] [- $y $island_half] [max $x $nx] [+ $y $island_half]
                rect m5 [min $x $nx] [- $y $plate_half] [max $x $nx] [+ $y $plate_half]
            } else {
                rect m6 [- $x $island_half] $y [+ $x $island_half] $ny
                rect m5 [- $x $plate_half] $y [+ $x $plate_half] $ny
            }
        }
    }

    # each ring's TopMetal1 to its Metal5 below the outer bottom corner; the
    # pad keeps 0.6 um from the MIM (MIM.e) and is 1.8 um tall (TM1.a)
    set tie_y1 -1.6
    set ties [dict create]
    foreach side {p n} {
        set x [snap [apply $centre_x $side 0 $pitch $total_columns $half_gap]]
        set y [snap [apply $centre_y 0 $pitch]]
        rect m6 [- $x $island_half] [- $tie_y1 -0.1] [+ $x $island_half] $y
        rect m5 [- $x $plate_half] $tie_y1 [+ $x $plate_half] $y
        rect via5 [- $x 0.5] [+ $tie_y1 0.5] [+ $x 0.5] [+ $tie_y1 1.5]
        rect via4 [- $x 0.5] [+ $tie_y1 0.1] [+ $x 0.5] [+ $tie_y1 0.4]
        dict set ties $side $x
    }

    # live units: TopVia2 on each, TopMetal2 straps per row and a spine over
    # the inner column that leaves the array at the top
    set ports [dict create]
    set spine_column [expr {$total_columns - $ring - 1}]
    foreach side {p n} {
        set spine_x [snap [apply $centre_x $side $spine_column $pitch $total_columns $half_gap]]
        set live_rows {}
        foreach item $placed {
            if {[dict get $item side] ne $side || [dict get $item role] eq "dummy"} continue
            set x [dict get $item x]
            set y [dict get $item y]
            rect via6 [- $x $island_half] [- $y $island_half] [+ $x $island_half] [+ $y $island_half]
            dict lappend live_rows [dict get $item row] $x
        }
        set spine_y1 $array_top
        dict for {row xs} $live_rows {
            set y [snap [apply $centre_y $row $pitch]]
            set x1 [min {*}$xs $spine_x]
            set x2 [max {*}$xs $spine_x]
            rect m7 [- $x1 $strap_half] [- $y $strap_half] [+ $x2 $strap_half] [+ $y $strap_half]
            set spine_y1 [min $spine_y1 [- $y $strap_half]]
        }
        set spine [rect m7 [- $spine_x $strap_half] $spine_y1 [+ $spine_x $strap_half] [+ $array_top 2.0]]
        set port [list [lindex $spine 0] [snap [+ $array_top 0.5]] [lindex $spine 2] [lindex $spine 3]]
        dict set ports out$side [dict create layer metal7 box $port]
    }

    # bottom plates: a Metal4 bar from each live plate's lower margin, and
    # one track per bit under each column down to the buses, Metal2 with
    # Metal3 over it inside the array
    set slot_x [lambda {side column slot pitch total_columns half_gap} {
        set left [expr {$half_gap + ($total_columns - $column) * $pitch}]
        set x [expr {$left - 0.85 - $slot * 0.6}]
        expr {$side eq "p" ? -$x : $x}
    }]
    # buses 1.6 um tall, joined to each track by a column of three cuts. A
    # single cut is 9 ohm, near the on-resistance of the largest bit's switch
    set bus_half 0.8
    set bus_y [lambda {bit} {expr {-3.0 - $bit * 2.0}}]
    set track_foot -1.6
    set tracks [dict create]
    foreach item $placed {
        set bit [dict get $item role]
        if {$bit eq "dummy"} continue
        set side [dict get $item side]
        set x [dict get $item x]
        set y [dict get $item y]
        # the bar reaches 0.75 um in under the MIM, so that three cuts of each
        # via join it to both tracks
        set bar_y1 [snap [expr {$y - $unit / 2.0 - 0.55}]]
        set bar_y2 [snap [expr {$y - $unit / 2.0 + 0.75}]]
        rect m4 [- $x [- $plate_half 0.35]] $bar_y1 [+ $x [- $plate_half 0.35]] $bar_y2
        rect via4 [- $x [- $plate_half 0.5]] [+ $bar_y1 0.1] [+ $x [- $plate_half 0.5]] [+ $bar_y1 0.4]
        set track_x [snap [apply $slot_x $side [dict get $item column] $bit $pitch $total_columns $half_gap]]
        rect via3 [- $track_x 0.1] [+ $bar_y1 0.1] [+ $track_x 0.1] [- $bar_y2 0.1]
        rect via2 [- $track_x 0.1] [+ $bar_y1 0.1] [+ $track_x 0.1] [- $bar_y2 0.1]
        set key $side,$bit,$track_x
        if {![dict exists $tracks $key]} {
            dict set tracks $key $bar_y2
        } else {
            dict set tracks $key [max [dict get $tracks $key] $bar_y2]
        }
    }
    set bus_spans [dict create]
    dict for {key top} $tracks {
        lassign [split $key ,] side bit track_x
        set y [snap [apply $bus_y $bit]]
        rect m2 [- $track_x 0.15] [- $y [- $bus_half 0.05]] [+ $track_x 0.15] $top
        rect via2 [- $track_x 0.1] [- $y [- $bus_half 0.1]] [+ $track_x 0.1] [+ $y [- $bus_half 0.1]]
        rect m3 [- $track_x 0.15] $track_foot [+ $track_x 0.15] $top
        rect via2 [- $track_x 0.1] [+ $track_foot 0.05] [+ $track_x 0.1] [+ $track_foot 1.35]
        dict lappend bus_spans $side,$bit $track_x
    }

    # switches: the kit's nmos, one row per bit below the buses; in series form
    # device A joins p to m left of the centre line and B joins m to n right of it
    set rules [device_rules sg13_lv_nmos]
    set kit [list w $finger_width l $length m 1 guard 0 doports 0 topc 1 botc 0 \
        conn_gates 1 gate_ring 0 viasrc [mim_bank_coverage $finger_width $length] \
        viadrn [mim_bank_coverage $finger_width $length] viagate 100 \
        diffcov 100 polycov 100 full_metal 1]
    set devices {}
    set widest 0.0
    foreach count $units bit [lsearch -all $units *] {
        set fingers [expr {$count * $fingers_per_unit}]
        set cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$kit nf $fingers]
        set geometry [pair_unit_geometry $cell $rules $fingers]
        lassign [dict get $geometry diff] dx1 - dx2 -
        lappend devices [list $cell $geometry]
        set widest [max $widest [expr {$switch eq "series" ? 2 * ($dx2 - $dx1) + 1.0 : $dx2 - $dx1}]]
    }

    # pull-down cell, whose length the drop pitch needs
    set coverage [mim_bank_coverage $pulldown_width $pulldown_length]
    set pulldown [magic::gencell_makecell sg13g2::sg13_lv_nmos w $pulldown_width l $pulldown_length \
        m 1 guard 0 doports 0 topc 1 botc 0 conn_gates 1 gate_ring 0 viasrc $coverage viadrn $coverage \
        viagate 100 diffcov 100 polycov 100 full_metal 1 nf 1]
    set pulldown_geometry [pair_unit_geometry $pulldown $rules 1]
    lassign [dict get $pulldown_geometry extent] - qey1 - qey2
    lassign [dict get $pulldown_geometry diff] qdx1 - qdx2 -

    # drops on a grid of one pitch, so that the divider's segments fit between
    # them on the half pitch
    # heads' Metal2 pads on the half pitch keep 0.24 um between them, M2.e
    # pull-downs keep 0.21 um apart (Act.b) and 0.2 um from the next plate's
    # SalBlock, which reaches 0.2 um past the body (Sal.d)
    set plate [magic::gencell_makecell sg13g2::rhigh w $plate_width l $plate_length m 1 nx 1 \
        bar 0 guard 0 snake 0 dummy 0 full_metal 1 vias 1 doports 0]
    set plate_geometry [resistor_geometry $plate rhigh]
    lassign [dict get $plate_geometry top2] padx1 - padx2 -
    set drop_pitch [snap [max 1.2 [+ $plate_width 0.7] [* 2 [+ [- $padx2 $padx1] 0.24]] \
        [+ [- $qdx2 $qdx1] 0.21] [expr {($qdx2 - $qdx1 + $plate_width) / 2.0 + 0.4}]]]
    # the mid-point drops take bits / 2 pitches each side of x = 0, so the first
    # p and n drops sit 0.3 um clear of the outermost. The p and n drops carry
    # the bits' current on 1.6 um of Metal4 with arrays of cuts at both ends,
    # every second pitch
    set drop_half [dict create p 0.8 n 0.8 m 0.2 g 0.2]
    set outermost [expr {($bits - 1 - ($bits - 1) / 2) * $drop_pitch + 1.3}]
    set inner [expr {max(ceil(($widest / 2.0 + 1.5) / $drop_pitch - 1e-9), \
        ceil($outermost / $drop_pitch - 1e-9), $bits / 2 + 1) * $drop_pitch}]
    # a p or n drop keeps 0.21 um of Metal4 from the dummy ring's leg down to
    # the guard ring, or it moves out by two pitches
    set leg_x [expr {abs([dict get $ties n])}]
    set positions {}
    for {set index 0} {[llength $positions] < $bits} {incr index} {
        set x [expr {$inner + 2 * $index * $drop_pitch}]
        if {abs($x - $leg_x) < 0.5 + 0.21 + [dict get $drop_half n] - 1e-9} continue
        lappend positions $x
    }
    set drop_layout [dict create positions $positions pitch $drop_pitch bits $bits \
        gates [expr {[lindex $positions end] + 2 * $drop_pitch}]]
    set drop_x [lambda {kind bit layout} {
        dict with layout {}
        switch -- $kind {
            p {expr {-[lindex $positions $bit]}}
            n {lindex $positions $bit}
            m {expr {($bit - ($bits - 1) / 2) * $pitch}}
            g {expr {-($gates + $bit * $pitch)}}
        }
    }]

    # a ptap bar across the ring, joined to its sides, for LU.b
    # contacts stop short of the ring's own, whose cuts would not line up with them
    set tap_bar [lambda {x1 x2 y1 y2 cx1 cx2} {
        rect psd $x1 $y1 $x2 $y2
        rect m1 $x1 $y1 $x2 $y2
        rect psc $cx1 [+ $y1 0.07] $cx2 [- $y2 0.07]
    }]
    set bars {}

    set ring_top [snap [expr {[apply $bus_y [- $bits 1]] - $bus_half - 0.6}]]
    set inner_top [snap [expr {$ring_top - $ring_width - $ring_spacing}]]
    set row_top [snap [- $inner_top 0.6]]
    set device_boxes {}
    set row_nets [dict create]
    # the largest bit's row nearest its bus, for the shortest drop
    foreach item [lreverse $devices] count [lreverse $units] bit [lreverse [lsearch -all $units *]] {
        lassign $item cell geometry
        lassign [dict get $geometry extent] ex1 ey1 ex2 ey2
        lassign [dict get $geometry diff] dx1 dy1 dx2 dy2
        lassign [dict get $geometry stripe_y] sy1 sy2
        lassign [dict get $geometry gate2] - gy1 - gy2
        set origin_y [snap [- $row_top $ey2]]
        set row_top [snap [expr {$row_top - ($ey2 - $ey1) - 2.0}]]
        lappend bars [snap [+ $row_top 0.75]]
        if {$switch eq "series"} {
            set origins [list a [snap [expr {-0.5 - $dx2}]] b [snap [expr {0.5 - $dx1}]]]
        } else {
            set origins [list a [snap [expr {-($dx1 + $dx2) / 2.0}]]]
        }
        set usable [expr {$sy2 - $sy1 - 0.1}]
        set height [snap [expr {($usable - 0.25) / 2.0}]]
        set outer_y1 [snap [expr {$origin_y + $sy1 + 0.05}]]
        set inner_y1 [snap [expr {$outer_y1 + $height + 0.25}]]
        set levels [list outer [list $outer_y1 [snap [+ $outer_y1 $height]]] \
            inner [list $inner_y1 [snap [+ $inner_y1 $height]]] \
            gate [list [snap [+ $origin_y $gy1]] [snap [+ $origin_y $gy2]]]]
        set spans [dict create]
        dict for {name origin_x} $origins {
            kit_device_at $cell $origin_x $origin_y
            lappend device_boxes [shift [dict get $geometry extent] $origin_x $origin_y]
            set stripes [lmap stripe [dict get $geometry stripes] {snap [+ $stripe $origin_x]}]
            foreach stripe $stripes index [lsearch -all $stripes *] {
                if {$switch eq "series"} {
                    set net [expr {$index % 2 ? "m" : ($name eq "a" ? "p" : "n")}]
                } else {
                    set net [expr {$index % 2 ? "n" : "p"}]
                }
                set level [expr {$index % 2 ? "inner" : "outer"}]
                lassign [dict get $levels $level] ty1 ty2
                rect via2 [- $stripe 0.1] [+ $ty1 0.05] [+ $stripe 0.1] [- $ty2 0.05]
                dict lappend spans $net/$level [- $stripe 0.15] [+ $stripe 0.15]
            }
            rect m2 {*}[shift [dict get $geometry gate2] $origin_x $origin_y]
            lassign [shift [dict get $geometry gate2] $origin_x $origin_y] gx1 - gx2 -
            set gate_centre [snap [expr {($gx1 + $gx2) / 2.0}]]
            lassign [dict get $levels gate] ty1 ty2
            cut via2 $gate_centre [expr {($ty1 + $ty2) / 2.0}] 0.2
            dict lappend spans g/gate $gx1 $gx2
        }

        # tracks out to the drops
        foreach {net level kind} {p outer p n outer n m inner m g gate g} {
            if {![dict exists $spans $net/$level]} {
                if {$net eq "n" && $switch eq "single"} {
                    set level inner
                } else {
                    continue
                }
            }
            set xs [dict get $spans $net/$level]
            set x [snap [apply $drop_x $kind $bit $drop_layout]]
            set half [dict get $drop_half $kind]
            lassign [dict get $levels $level] ty1 ty2
            rect m3 [min {*}$xs [- $x $half]] $ty1 [max {*}$xs [+ $x $half]] $ty2
            dict set row_nets $bit,$kind [list $x [expr {($ty1 + $ty2) / 2.0}] $ty1 $ty2]
        }
    }
    set switch_bottom [snap [+ $row_top 2.0]]

    # plate resistors below the switches, one under each drop of p, m and n
    lassign [dict get $plate_geometry extent] - pey1 - pey2
    lassign [dict get $plate_geometry body] pbx1 - pbx2 -
    set plate_y [snap [expr {$switch_bottom - 2.0 - $pey2}]]
    set kinds [expr {$switch eq "series" ? {p m n} : {p n}}]
    # a pull-down taller than the plate sets the row's height, 0.35 um below the last tap bar
    set bias_top [snap [min [expr {$plate_y + $pey1 - 1.0}] [expr {$switch_bottom - 2.8 - ($qey2 - $qey1)}]]]
    set bias_line [lambda {bit top} {expr {$top - $bit * 0.8}}]
    set bias_spans [dict create]
    foreach bit [lsearch -all $units *] {
        foreach kind $kinds {
            set x [snap [apply $drop_x $kind $bit $drop_layout]]
            set origin_x [snap [- $x [expr {($pbx1 + $pbx2) / 2.0}]]]
            kit_device_at $plate $origin_x $plate_y
            lappend device_boxes [shift [dict get $plate_geometry extent] $origin_x $plate_y]
            lassign [shift [dict get $plate_geometry top2] $origin_x $plate_y] hx1 hy1 hx2 hy2
            set joint_y [snap [+ $hy2 0.6]]
            rect m2 $hx1 $hy1 $hx2 [+ $joint_y 0.2]
            mim_bank_stack $x $joint_y
            lassign [dict get $row_nets $bit,$kind] - net_y
            rect m4 [- $x 0.2] [- $joint_y 0.2] [+ $x 0.2] [+ $net_y 0.2]
            cut via3 $x $net_y 0.2
            lassign [shift [dict get $plate_geometry bottom2] $origin_x $plate_y] hx1 hy1 hx2 hy2
            set line_y [snap [apply $bias_line $bit $bias_top]]
            rect m2 $hx1 [- $line_y 0.2] $hx2 $hy2
            cut via2 $x $line_y 0.2
            dict lappend bias_spans $bit $x
        }
    }

    # buses to the drops of p and n
    dict for {key xs} $bus_spans {
        lassign [split $key ,] side bit
        set y [snap [apply $bus_y $bit]]
        set x [snap [apply $drop_x $side $bit $drop_layout]]
        set half [dict get $drop_half $side]
        rect m3 [- [min {*}$xs $x] $bus_half] [- $y $bus_half] [+ [max {*}$xs $x] $bus_half] [+ $y $bus_half]
        rect via3 [- $x [- $half 0.05]] [- $y [- $bus_half 0.05]] [+ $x [- $half 0.05]] [+ $y [- $bus_half 0.05]]
        lassign [dict get $row_nets $bit,$side] - - ty1 ty2
        rect m4 [- $x $half] $ty1 [+ $x $half] [+ $y $bus_half]
        rect via3 [- $x [- $half 0.05]] [+ $ty1 0.05] [+ $x [- $half 0.05]] [- $ty2 0.05]
    }

    # pull-downs beside the plate resistors, under the gate drops
    set pulldown_y [snap [expr {$bias_top + 1.2 - $qey1}]]
    set sources {}
    foreach bit [lsearch -all $units *] {
        set x [snap [apply $drop_x g $bit $drop_layout]]
        set origin_x [snap [- $x [expr {($qdx1 + $qdx2) / 2.0}]]]
        kit_device_at $pulldown $origin_x $pulldown_y
        lappend device_boxes [shift [dict get $pulldown_geometry extent] $origin_x $pulldown_y]
        lassign [lmap stripe [dict get $pulldown_geometry stripes] {snap [+ $stripe $origin_x]}] drain source
        lassign [dict get $pulldown_geometry stripe_y] sy1 -
        set line_y [snap [apply $bias_line $bit $bias_top]]
        rect m2 [- $drain 0.1] [- $line_y 0.2] [+ $drain 0.1] [+ $pulldown_y $sy1 0.1]
        cut via2 $drain $line_y 0.2
        dict lappend bias_spans $bit $drain
        lappend sources $source [+ $pulldown_y $sy1 0.1]
        # the gate is taken up from the bar's top edge, which keeps the patch
        # clear of the contact stripes
        lassign [shift [dict get $pulldown_geometry gate2] $origin_x $pulldown_y] - - - gy2
        set gate_y [snap [+ $gy2 0.25]]
        rect m2 [- $x 0.2] [- $gy2 0.1] [+ $x 0.2] [+ $gate_y 0.2]
        mim_bank_stack $x $gate_y
        lassign [dict get $row_nets $bit,g] - net_y
        dict set row_nets $bit,gate_low [snap [- $gate_y 0.2]]
        rect m4 [- $x 0.2] [- $gate_y 0.2] [+ $x 0.2] [+ $net_y 0.2]
        cut via3 $x $net_y 0.2
    }
    dict for {bit xs} $bias_spans {
        set line_y [snap [apply $bias_line $bit $bias_top]]
        rect m3 [- [min {*}$xs] 0.2] [- $line_y 0.2] [+ [max {*}$xs] 0.2] [+ $line_y 0.2]
    }

    # dividers: each half a chain of segments, starting at the bias line above
    set segment_length [snap [expr {$divider_length / $divider_segments}]]
    set divider [magic::gencell_makecell sg13g2::rhigh w $plate_width l $segment_length m 1 nx 1 \
        bar 0 guard 0 snake 0 dummy 0 full_metal 1 vias 1 doports 0]
    set divider_geometry [resistor_geometry $divider rhigh]
    lassign [dict get $divider_geometry extent] - dey1 - dey2
    lassign [dict get $divider_geometry body] dbx1 - dbx2 -
    set lowest_line [snap [apply $bias_line [- $bits 1] $bias_top]]
    set divider_y [snap [expr {$lowest_line - 1.8 - $dey2}]]
    lappend bars [snap [- $lowest_line 0.9]]
    set vreg_y [snap [expr {$divider_y + $dey1 - 1.0}]]
    set vss_y [snap [- $vreg_y 0.8]]
    # segments on the half pitch, clear of the stubs under the drops and pull-downs
    set x [snap [expr {[apply $drop_x g 0 $drop_layout] + 1.5 * $drop_pitch}]]
    set ends [dict create vreg {} vss {}]
    foreach bit [lsearch -all $units *] {
        foreach end {vreg vss} {
            for {set index 0} {$index < $divider_segments} {incr index} {
                set origin_x [snap [- $x [expr {($dbx1 + $dbx2) / 2.0}]]]
                kit_device_at $divider $origin_x $divider_y
                lappend device_boxes [shift [dict get $divider_geometry extent] $origin_x $divider_y]
                set top [shift [dict get $divider_geometry top2] $origin_x $divider_y]
                set bottom [shift [dict get $divider_geometry bottom2] $origin_x $divider_y]
                if {$index == 0} {
                    set line_y [snap [apply $bias_line $bit $bias_top]]
                    lassign $top hx1 hy1 hx2 hy2
                    rect m2 $hx1 $hy1 $hx2 [+ $line_y 0.2]
                    cut via2 $x $line_y 0.2
                    dict lappend bias_spans $bit $x
                    rect m3 [- $x 0.2] [- $line_y 0.2] [+ $x 0.2] [+ $line_y 0.2]
                } elseif {$index % 2} {
                    rect m2 [lindex $previous_bottom 0] [lindex $bottom 1] [lindex $bottom 2] [lindex $bottom 3]
                } else {
                    rect m2 [lindex $previous_top 0] [lindex $top 1] [lindex $top 2] [lindex $top 3]
                }
                if {$index == $divider_segments - 1} {
                    lassign $bottom hx1 hy1 hx2 hy2
                    set line_y [expr {$end eq "vreg" ? $vreg_y : $vss_y}]
                    rect m2 $hx1 [- $line_y 0.2] $hx2 $hy2
                    cut via2 $x $line_y 0.2
                    dict lappend ends $end $x
                }
                set previous_top $top
                set previous_bottom $bottom
                set x [snap [+ $x $drop_pitch]]
            }
        }
    }
    dict for {bit xs} $bias_spans {
        set line_y [snap [apply $bias_line $bit $bias_top]]
        rect m3 [- [min {*}$xs] 0.2] [- $line_y 0.2] [+ [max {*}$xs] 0.2] [+ $line_y 0.2]
    }
    foreach {source top} $sources {
        rect m2 [- $source 0.1] [- $vss_y 0.2] [+ $source 0.1] $top
        cut via2 $source $vss_y 0.2
        dict lappend ends vss $source
    }

    # guard ring round the switches, resistors and pull-downs, as wide as the arrays
    set device_box {}
    foreach box $device_boxes {
        set device_box [union $device_box $box]
    }
    lassign $device_box dbx1 dby1 dbx2 -
    set inside [list [snap [expr {min($dbx1, -$array_outer + $ring_spacing + $ring_width)}]] \
        [snap [expr {min($dby1, $vss_y - 0.4)}]] \
        [snap [expr {max($dbx2, $array_outer - $ring_spacing - $ring_width)}]] $inner_top]
    set ring_result [guard_ring_draw [dict create type ptap voltage lv box $inside \
        spacing $ring_spacing width $ring_width]]
    lassign [dict get $ring_result ring] rx1 ry1 rx2 ry2
    lassign [dict get $ring_result inner] ix1 iy1 ix2 iy2
    foreach y $bars {
        apply $tap_bar [- $ix1 0.05] [+ $ix2 0.05] $y [+ $y 0.5] [+ $ix1 0.3] [- $ix2 0.3]
    }

    # vreg and vss lines; vss onto the ring's left side, vreg out past it
    set vreg_xs [dict get $ends vreg]
    set vreg_line [rect m3 [- $rx1 1.0] [- $vreg_y 0.2] [+ [max {*}$vreg_xs] 0.2] [+ $vreg_y 0.2]]
    rect m3 [+ $rx1 0.05] [- $vss_y 0.2] [+ [max {*}[dict get $ends vss]] 0.2] [+ $vss_y 0.2]
    set tie_x [snap [+ $rx1 [/ $ring_width 2.0]]]
    cut via2 $tie_x $vss_y 0.2
    rect m2 [- $tie_x 0.2] [- $vss_y 0.2] [+ $tie_x 0.2] [+ $vss_y 0.2]
    cut via1 $tie_x $vss_y 0.2
    dict set ports vreg [dict create layer metal3 box [list [- $rx1 1.0] [- $vreg_y 0.2] [- $rx1 0.4] [+ $vreg_y 0.2]]]

    # the dummy rings' Metal5 down to the guard ring's top side on Metal4
    dict for {side x} $ties {
        set y [snap [+ $ry2 [- $ring_width] [/ $ring_width 2.0]]]
        rect m4 [- $x 0.5] [- $y 0.3] [+ $x 0.5] [+ $tie_y1 0.5]
        mim_bank_stack $x $y 1 4
        rect m2 [- $x 0.2] [- $y 0.2] [+ $x 0.2] [+ $y 0.2]
    }

    # gate drops on to the ports below the ring
    foreach bit [lsearch -all $units *] {
        set x [snap [apply $drop_x g $bit $drop_layout]]
        set low [dict get $row_nets $bit,gate_low]
        set port [list [- $x 0.2] [snap [- $ry1 1.5]] [+ $x 0.2] [snap [- $ry1 0.5]]]
        rect m4 [- $x 0.2] [lindex $port 1] [+ $x 0.2] [+ $low 0.4]
        dict set ports b$bit [dict create layer metal4 box $port]
    }

    dict set ports vss [dict get $ring_result ports ring]
    set bbox [union [dict get $ring_result bbox] [list [- $array_outer] [- $ry1 1.5] $array_outer [+ $array_top 2.0]]]
    set bbox [union $bbox [dict get $ports vreg box]]
    set units_out [lmap item $placed {
        dict create side [dict get $item side] row [dict get $item row] column [dict get $item column] \
            role [dict get $item role] box [dict get $item box]
    }]
    units {*}$saved
    return [dict create bbox $bbox ports $ports units $units_out pattern $pattern \
        ring [dict get $ring_result ring] pitch $pitch]
}

# outp outn, the bits from b0, vreg and vss, as pins in that order
proc hamor::mim_bank_pins {result} {
    set mapping {outp outp 1 outn outn 2}
    set index 2
    foreach port [lsort -dictionary [dict keys [dict get $result ports]]] {
        if {[regexp {^b[0-9]+$} $port]} {
            lappend mapping $port $port [incr index]
        }
    }
    lappend mapping vreg vreg [incr index] vss vss [incr index]
    pins $result $mapping
}
