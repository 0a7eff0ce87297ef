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
