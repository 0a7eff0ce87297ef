source [file join [file dirname [info script]] hamor_vco_params.tcl]

# pair above, tail resistors centred below it
set pair [hamor::place pair $hamor::vco::pair 0 0]
set tail [hamor::make resistor_array $hamor::vco::tail]
lassign [dict get $pair bbox] px1 py1 px2 py2
lassign [dict get $tail bbox] tx1 ty1 tx2 ty2
set x [hamor::snap [expr {($px1 + $px2 - $tx1 - $tx2) / 2.0}]]
set y [hamor::snap [expr {$py1 - 3.0 - $ty2}]]
set tail [hamor::instance $tail $x $y]

proc box_of {result port} {
    return [dict get $result ports $port box]
}

# a trunk of the pair carried down on Metal4 to a track of the resistors
proc join_down {trunk track} {
    lassign $trunk kx1 ky1 kx2 ky2
    lassign $track sx1 sy1 sx2 sy2
    hamor::rect m4 $kx1 $sy1 $kx2 $ky2
    hamor::rect m3 [expr {min($kx1, $sx1)}] $sy1 [expr {max($kx2, $sx2)}] $sy2
    hamor::rect via3 [+ $kx1 0.1] [+ $sy1 0.1] [- $kx2 0.1] [- $sy2 0.1]
}

# sources to the far ends of their resistors: a1 left, b2 right
join_down [box_of $pair sa] [box_of $tail a1]
join_down [box_of $pair sb] [box_of $tail b2]

# tail node: a2 and b1 joined under the resistors on Metal3
lassign [dict get $tail bbox] - bottom - -
set tail_y2 [hamor::snap [- $bottom 1.0]]
set tail_y1 [hamor::snap [- $tail_y2 1.0]]
set ends {}
foreach port {b1 a2} side {left right} {
    lassign [box_of $tail $port] sx1 sy1 sx2 sy2
    set x1 [expr {$side eq "left" ? $sx1 : [- $sx2 1.0]}]
    set x2 [+ $x1 1.0]
    hamor::rect m4 $x1 $tail_y1 $x2 $sy2
    hamor::rect via3 [+ $x1 0.1] [+ $sy1 0.1] [- $x2 0.1] [- $sy2 0.1]
    hamor::rect via3 [+ $x1 0.1] [+ $tail_y1 0.1] [- $x2 0.1] [- $tail_y2 0.1]
    lappend ends $x1 $x2
}
set tail_bar [hamor::rect m3 [min {*}$ends] $tail_y1 [max {*}$ends] $tail_y2]

# gates joined over the pair on Metal5
lassign [box_of $pair ga] gax1 - gax2 gay2
lassign [box_of $pair gb] gbx1 - gbx2 -
set gate_y1 [hamor::snap [+ $gay2 1.0]]
set gate_y2 [hamor::snap [+ $gate_y1 1.0]]
foreach {x1 x2} [list $gax1 $gax2 $gbx1 $gbx2] {
    hamor::rect m4 $x1 $gay2 $x2 $gate_y2
    hamor::rect via4 [+ $x1 0.1] [+ $gate_y1 0.1] [- $x2 0.1] [- $gate_y2 0.1]
}
set gate_bar [hamor::rect m5 $gax1 $gate_y1 $gbx2 $gate_y2]

hamor::pin outp metal4 [box_of $pair da] 1
hamor::pin outn metal4 [box_of $pair db] 2
hamor::pin gate metal5 $gate_bar 3
hamor::pin tail metal3 $tail_bar 4
hamor::pin well metal1 [box_of $pair bulk] 5
hamor::pin sub metal1 [box_of $tail sub] 6
