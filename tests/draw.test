namespace import ::tcltest::*

proc scratch {name} {
    units internal
    box values 0 0 0 0
    cellname create $name
    load $name
}

proc centroid {units role} {
    set xs {}
    set ys {}
    foreach unit $units {
        if {[dict get $unit role] ne $role} continue
        lassign [hamor::centre [dict get $unit box]] x y
        lappend xs $x
        lappend ys $y
    }
    set count [llength $xs]
    return [list [expr {[tcl::mathop::+ {*}$xs] / $count}] [expr {[tcl::mathop::+ {*}$ys] / $count}] $count]
}

scratch draw_pair
set pair [hamor::place pair {width 2 fingers 16 rows 2} 10 20]
set units [dict get $pair units]

test pair-centroids {the centroids of A and B coincide} -body {
    lassign [centroid $units A] ax ay an
    lassign [centroid $units B] bx by bn
    list [expr {abs($ax - $bx) < 0.003}] [expr {abs($ay - $by) < 0.003}] $an $bn
} -result {1 1 4 4}

test pair-order {each row reads dummy A B B A dummy from left to right} -body {
    lmap row {0 1} {
        set in_row [lsearch -all -inline -index 3 $units $row]
        set sorted [lsort -real -command {apply {{a b} {
            expr {[lindex [dict get $a box] 0] < [lindex [dict get $b box] 0] ? -1 : 1}
        }}} $in_row]
        join [lmap unit $sorted {dict get $unit role}]
    }
} -result {{dummy A B B A dummy} {dummy A B B A dummy}}

test pair-dummies-outside {the dummies are the outermost diffusion of each row} -body {
    set ends {}
    foreach row {0 1} {
        set in_row [lsearch -all -inline -index 3 $units $row]
        set lefts [lmap unit $in_row {lindex [dict get $unit box] 0}]
        set rights [lmap unit $in_row {lindex [dict get $unit box] 2}]
        set first [lindex $in_row [lsearch -real $lefts [tcl::mathfunc::min {*}$lefts]]]
        set last [lindex $in_row [lsearch -real $rights [tcl::mathfunc::max {*}$rights]]]
        lappend ends [dict get $first role] [dict get $last role]
    }
    set ends
} -result {dummy dummy dummy dummy}

test pair-translated {the ring and ports move with the instance} -body {
    set made [hamor::make pair {width 2 fingers 16 rows 2}]
    list [expr {[hamor::shift [dict get $made ring] 10 20] eq [dict get $pair ring]}] \
        [expr {[hamor::shift [dict get $made ports da box] 10 20] eq [dict get $pair ports da box]}]
} -result {1 1}

test pair-ports {the pair brings out both drains, gates and sources and its well} -body {
    lsort [dict keys [dict get $pair ports]]
} -result {bulk da db ga gb sa sb}

test pair-properties {the cell carries its library, gencell and parameters} -body {
    pushstack [dict get $pair cell]
    set found [list [property library] [property gencell] [dict get [property parameters] rows]]
    popstack
    set found
} -result {hamor pair 2}

test pair-redraw {Magic's toolkit redraws a built pair with one parameter changed} -body {
    load draw_pair
    set before [dict get $pair cell]
    magic::gencell hamor::pair [dict get $pair instance] rows 1
    set after [lindex [lsearch -all -inline -not -exact [cellname list children draw_pair] $before] 0]
    pushstack $after
    set parameters [property parameters]
    popstack
    list [string match pair_* $after] [expr {$after ne $before}] [dict get $parameters rows] [dict get $parameters fingers]
} -result {1 1 1 16}

# the latch-up model of the pair's check against drawn rows: the farthest
# diffusion from the ring's top or bottom, measured on the drawn units.
# By hand for lv_pmos: pitch 2.5 + 1.825, taps 0.75 + 0.31 below and
# 0.75 + 0.37 above, the middle (12.27 - 1.06) / 2 = 5.605 lies in the
# middle row, 5.605 + 1.06 = 6.665
proc drawn_latchup {device length} {
    set made [hamor::make pair [list device $device width 2.5 length $length fingers 6 rows 3 \
        dummy_fingers 1 ring_spacing 0.75 ring_width 0.4]]
    lassign [dict get $made ring] - ry1 - ry2
    set bottom [expr {$ry1 + 0.4}]
    set top [expr {$ry2 - 0.4}]
    set middle [expr {($bottom + $top) / 2.0}]
    set worst 0.0
    foreach unit [dict get $made units] {
        lassign [dict get $unit box] - y1 - y2
        set y [expr {max($y1, min($middle, $y2))}]
        set worst [expr {max($worst, min($y - $bottom, $top - $y))}]
    }
    set model [hamor::pair_latchup_distance [hamor::device_rules $device] 2.5 3 0.75]
    return [format {%.3f %.3f} $worst $model]
}

scratch draw_latchup
test pair-latchup-drawn {the check's latch-up distance equals the drawn one for every device} -body {
    lmap {device length} {sg13_lv_pmos 0.13 sg13_lv_nmos 0.5 sg13_hv_pmos 0.4 sg13_hv_nmos 1.0} {
        lassign [drawn_latchup $device $length] drawn model
        if {$drawn eq $model} {set drawn} else {list $device drawn $drawn model $model}
    }
} -result {6.665 6.470 7.255 6.470}

scratch draw_ring
set ring [hamor::place guard_ring {type ntap voltage lv box {0 0 10 4} spacing 0.6 width 0.5} 0 0]

test ring-extent {ring and well edges from a hand calculation} -body {
    # ring 0.6 + 0.5 outside the box, well 0.31 beyond the ring
    list [dict get $ring ring] [dict get $ring bbox]
} -result {{-1.100 -1.100 11.100 5.100} {-1.410 -1.410 11.410 5.410}}

scratch draw_array
set array [hamor::place resistor_array {resistors 2 segments 2 width 2 length 1.2} 0 0]

test array-centroids {both resistors share a centroid} -body {
    lassign [centroid [dict get $array units] A] ax - an
    lassign [centroid [dict get $array units] B] bx - bn
    list [expr {abs($ax - $bx) < 0.003}] $an $bn
} -result {1 2 2}

test array-dummies {a dummy at each end} -body {
    set roles [lmap unit [dict get $array units] {dict get $unit role}]
    list [lindex $roles 0] [lindex $roles end] [llength $roles]
} -result {dummy dummy 6}

test array-ports {terminals of both resistors and the substrate} -body {
    lsort [dict keys [dict get $array ports]]
} -result {a1 a2 b1 b2 sub}

# a drawing guard for a rounding that lvs's 1 % tolerance lets through;
# the draw procedure is called past the check with a width that the
# generator rounds
test array-body-held {a body that the generator drew wider than asked fails} -body {
    scratch draw_body
    hamor::resistor_array_draw [dict merge [hamor::resistor_array_defaults] {width 0.505}]
} -returnCodes error -match glob -result {resistor_array: the kit generator drew an rppd body of 0.510 x 1.200 um for width 0.505 and length 1.2}

# mim bank: the pattern alone

test bank-pattern-counts {every bit holds its units, the rest are spares on the rim} -body {
    set pattern [hamor::mim_bank_pattern {1 2 4 6 13}]
    set counts [dict create]
    set rim_only 1
    foreach line [dict get $pattern cells] row [lsearch -all [dict get $pattern cells] *] {
        foreach entry $line column [lsearch -all $line *] {
            dict incr counts $entry
            if {$entry eq "spare" && !($row in {0 4} || $column in {0 5})} {
                set rim_only 0
            }
        }
    }
    list [dict get $pattern rows] [dict get $pattern columns] \
        [lmap bit {0 1 2 3 4 spare} {dict get $counts $bit}] $rim_only
} -result {5 6 {1 2 4 6 13 4} 1}

# two bits of odd count and no centre place: b0 and b4 share the pair next to
# the centre, b0 takes its left place (half a pitch off) and b4 the right, so
# b4 is 0.5 / 13 pitch off
test bank-pattern-centroids {the bits' centroids at the centre, from a hand count} -body {
    hamor::mim_bank_centroids [hamor::mim_bank_pattern {1 2 4 6 13}]
} -result {0 {0.000 -0.500 1} 1 {0.000 0.000 2} 2 {0.000 0.000 4} 3 {0.000 0.000 6} 4 {0.000 0.038 13}}

test bank-pattern-centre {a bit of one unit takes the centre place of an odd grid} -body {
    hamor::mim_bank_centroids [hamor::mim_bank_pattern {1 2 4}]
} -result {0 {0.000 0.000 1} 1 {0.000 0.000 2} 2 {0.000 0.000 4}}

test bank-pattern-spread {the block's bits sit at more than one distance from the centre} -body {
    set pattern [hamor::mim_bank_pattern {1 2 4 6 13}]
    set rings [dict create]
    foreach line [dict get $pattern cells] row [lsearch -all [dict get $pattern cells] *] {
        foreach entry $line column [lsearch -all $line *] {
            if {$entry in {2 3 4}} {
                dict set rings $entry [format %.2f [expr {hypot($row - 2, $column - 2.5)}]] 1
            }
        }
    }
    lmap bit {2 3 4} {expr {[dict size [dict get $rings $bit]] >= 2}}
} -result {1 1 1}

# mim bank: drawn

scratch draw_bank
set bank [hamor::place mim_bank {units {1 2 4} ring 2} 0 0]
set bank_units [dict get $bank units]

test bank-mirrored {each unit of one side has its mirror image about x = 0 on the other, in the same role} -body {
    set places [dict create]
    foreach unit $bank_units {
        lassign [dict get $unit box] x1 y1 x2 y2
        dict set places [dict get $unit side],[format %.3f [expr {$x1 + $x2}]],$y1 [dict get $unit role]
    }
    set unmatched 0
    foreach unit $bank_units {
        if {[dict get $unit side] ne "p"} continue
        lassign [dict get $unit box] x1 y1 x2 y2
        set key n,[format %.3f [expr {-($x1 + $x2)}]],$y1
        if {![dict exists $places $key] || [dict get $places $key] ne [dict get $unit role]} {
            incr unmatched
        }
    }
    list [llength $bank_units] $unmatched
} -result {98 0}

test bank-ring {every place two deep from the edge of each array is a dummy} -body {
    set wrong 0
    foreach unit $bank_units {
        set row [dict get $unit row]
        set column [dict get $unit column]
        set edge [expr {$row < 2 || $row > 4 || $column < 2 || $column > 4}]
        if {$edge && [dict get $unit role] ne "dummy"} {incr wrong}
    }
    set wrong
} -result 0

# the stand-in for the size check that lvs cannot make on a bit of many units
# (doc/primitives.md): every MIM of the cell is one kit cell of the unit's size
test bank-one-unit-cell {every MIM is the same kit cell, whose MIM is the unit} -body {
    set caps [lsearch -all -inline -glob [cellname list children [dict get $bank cell]] cap_cmim_*]
    set extent [hamor::paint_extent [lindex $caps 0] mimcap [hamor::cell_extent [lindex $caps 0]]]
    list [llength $caps] $extent
} -result {1 {-1.800 -1.800 1.800 1.800}}

test bank-ports {both tank nodes, each bit, vreg and vss} -body {
    lsort [dict keys [dict get $bank ports]]
} -result {b0 b1 b2 outn outp vreg vss}

test bank-properties {the cell carries its library, gencell and parameters} -body {
    pushstack [dict get $bank cell]
    set found [list [property library] [property gencell] [dict get [property parameters] ring]]
    popstack
    set found
} -result {hamor mim_bank 2}
