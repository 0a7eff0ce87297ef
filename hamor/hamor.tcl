namespace eval hamor {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable kit ihp-sg13g2
    variable grid 0.005
    variable drawn
    array set drawn {}
}

# kit and devices

proc hamor::check_kit {name} {
    variable kit
    if {$name ne $kit} {
        error "kit: '$name' is not supported, hamor draws for $kit only"
    }
    return $name
}

# Magic's internal unit must be the 5 nm grid that the kit's magicrc sets
proc hamor::check_grid {unit} {
    variable grid
    if {abs($unit - $grid) > 1e-6} {
        error "grid: Magic's internal unit is $unit um, hamor draws on $grid um; load the kit's magicrc"
    }
    return $unit
}

# kit rules that the primitives check against (SG13G2 layout rules)
proc hamor::device_rules {device} {
    # row_extra is the pair's row pitch less the width, and above and below
    # are how far the kit's cell reaches above and below its diffusion. Drawn
    # pairs at lengths from the least to 5 um and widths of 2 and 7.77 um give
    # the same values at each
    switch -- $device {
        sg13_lv_pmos {return {polarity p voltage lv lmin 0.13 diff pdiff contact pdc row_extra 1.825 above 0.37 below 0.31}}
        sg13_lv_nmos {return {polarity n voltage lv lmin 0.13 diff ndiff contact ndc row_extra 1.695 above 0.37 below 0.18}}
        sg13_hv_pmos {return {polarity p voltage hv lmin 0.40 diff hvpdiff contact hvpdc row_extra 2.135 above 0.62 below 0.62}}
        sg13_hv_nmos {return {polarity n voltage hv lmin 0.45 diff hvndiff contact hvndc row_extra 1.695 above 0.37 below 0.18}}
    }
    error "device: unknown device '$device', known are sg13_lv_pmos, sg13_lv_nmos, sg13_hv_pmos and sg13_hv_nmos"
}

# parameter checks

proc hamor::value_of {parameters key} {
    if {![dict exists $parameters $key]} {
        error "$key: missing value"
    }
    return [dict get $parameters $key]
}

proc hamor::need_number {parameters key {min {}} {max {}} {rule {}}} {
    set value [value_of $parameters $key]
    if {![string is double -strict $value]} {
        error "$key: '$value' is not a number"
    }
    if {$min ne {} && $value < $min - 1e-9} {
        error "$key: $value is below $min[expr {$rule eq {} ? {} : " ($rule)"}]"
    }
    if {$max ne {} && $value > $max + 1e-9} {
        error "$key: $value is above $max[expr {$rule eq {} ? {} : " ($rule)"}]"
    }
    return $value
}

proc hamor::need_integer {parameters key {min {}} {max {}} {rule {}}} {
    set value [value_of $parameters $key]
    if {![string is integer -strict $value]} {
        error "$key: '$value' is not a whole number"
    }
    return [need_number $parameters $key $min $max $rule]
}

proc hamor::need_choice {parameters key choices} {
    set value [value_of $parameters $key]
    if {$value ni $choices} {
        error "$key: '$value' is not one of [join $choices {, }]"
    }
    return $value
}

proc hamor::need_grid {parameters key} {
    variable grid
    set value [dict get $parameters $key]
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$key: $value is off the $grid um manufacturing grid"
    }
    return $value
}

# a device size for the kit's Magic generators, which draw each device
# about its centre: an odd multiple of the 0.005 um grid puts both edges on
# the half grid, and Magic rounds them out by 0.005 um. This is a limit of
# the generator, not a layout rule, and tests/misses lists it.
proc hamor::need_generator_step {parameters key what} {
    set value [dict get $parameters $key]
    set steps [expr {$value / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$key: $value is not a multiple of 0.01 um; the kit's Magic generator draws the $what about its centre and would round it to [format %.2f [expr {ceil($steps - 1e-6) * 0.01}]] um (a limit of the generator, not a layout rule)"
    }
    return $value
}

# a distance on the grid, at least a rule's minimum
proc hamor::need_distance {parameters key min rule} {
    need_number $parameters $key $min {} $rule
    return [need_grid $parameters $key]
}

# the guard ring of a primitive, at a spacing and width of its own
proc hamor::need_ring {parameters spacing_rule} {
    need_distance $parameters ring_spacing 0.6 $spacing_rule
    need_distance $parameters ring_width 0.3 "contact 0.16 with 0.07 of Activ each side"
}

# SPICE names of the toolkit's import, w and l, to the primitives' own
proc hamor::convert_names {parameters} {
    set converted [dict create]
    dict for {key value} $parameters {
        switch -nocase -- $key {
            w {dict set converted width $value}
            l {dict set converted length $value}
            default {dict set converted [string tolower $key] $value}
        }
    }
    return $converted
}

proc hamor::unknown_keys {parameters defaults} {
    foreach key [dict keys $parameters] {
        if {![dict exists $defaults $key]} {
            error "$key: unknown parameter"
        }
    }
}

# geometry in microns, drawn in Magic's internal units

proc hamor::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc hamor::internal {value} {
    variable grid
    return [expr {round($value / $grid)}]
}

proc hamor::microns {value} {
    variable grid
    return [format %.3f [expr {round($value) * $grid}]]
}

proc hamor::setbox {x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
}

proc hamor::rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
    return [list [snap $x1] [snap $y1] [snap $x2] [snap $y2]]
}

# square via centred on x, y
# both edges come from one snapped corner, so that a centre on the half grid
# cannot shrink the via
proc hamor::cut {layer x y side} {
    set x1 [snap [expr {$x - $side / 2.0}]]
    set y1 [snap [expr {$y - $side / 2.0}]]
    return [rect $layer $x1 $y1 [+ $x1 $side] [+ $y1 $side]]
}

proc hamor::grow {box by} {
    lassign $box x1 y1 x2 y2
    return [list [snap [- $x1 $by]] [snap [- $y1 $by]] [snap [+ $x2 $by]] [snap [+ $y2 $by]]]
}

proc hamor::union {a b} {
    if {$a eq {}} {return $b}
    if {$b eq {}} {return $a}
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [list [min $ax1 $bx1] [min $ay1 $by1] [max $ax2 $bx2] [max $ay2 $by2]]
}

proc hamor::shift {box dx dy} {
    lassign $box x1 y1 x2 y2
    return [list [snap [+ $x1 $dx]] [snap [+ $y1 $dy]] [snap [+ $x2 $dx]] [snap [+ $y2 $dy]]]
}

proc hamor::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# paint of one type inside a window of a cell, as a box in microns
proc hamor::paint_extent {cell types window} {
    pushstack $cell
    select clear
    setbox {*}$window
    select area $types
    set found [select bbox]
    select clear
    popstack
    if {$found eq {0 0 1 1} || [llength $found] != 4} {
        error "measure: no $types in $cell inside $window"
    }
    return [lmap value $found {microns $value}]
}

proc hamor::cell_extent {cell} {
    pushstack $cell
    select top cell
    set found [box values]
    select clear
    popstack
    return [lmap value $found {microns $value}]
}

# a kit device cell placed with its origin at x, y
proc hamor::kit_device_at {cell x y} {
    getcell $cell child 0 0 parent [internal $x] [internal $y]
}

# a hamor gencell drawn as Magic's toolkit draws one, not yet placed
proc hamor::make {type parameters} {
    variable drawn
    set parameters [dict merge [hamor::${type}_defaults] $parameters]
    set parameters [hamor::${type}_check $parameters]
    set name ${type}_[magic::get_gencell_hash $parameters]
    if {![info exists drawn($name)]} {
        set saved [units]
        units internal
        cellname create $name
        pushstack $name
        set drawn($name) [hamor::${type}_draw $parameters]
        property library hamor
        property gencell $type
        property parameters $parameters
        popstack
        units {*}$saved
    }
    return [dict merge $drawn($name) [dict create cell $name]]
}

# an instance of a made cell with its origin at x, y
proc hamor::instance {made x y} {
    set saved [units]
    units internal
    set instance [getcell [dict get $made cell] child 0 0 parent [internal $x] [internal $y]]
    units {*}$saved
    return [dict merge [translate $made $x $y] [dict create instance $instance]]
}

proc hamor::place {type parameters x y} {
    return [instance [make $type $parameters] $x $y]
}

# a drawn result moved by x, y
proc hamor::translate {result dx dy} {
    set moved [dict create]
    dict for {key value} $result {
        switch -- $key {
            bbox - ring {dict set moved $key [shift $value $dx $dy]}
            ports {
                set ports [dict create]
                dict for {port info} $value {
                    dict set info box [shift [dict get $info box] $dx $dy]
                    dict set ports $port $info
                }
                dict set moved ports $ports
            }
            units {
                dict set moved units [lmap unit $value {
                    dict set unit box [shift [dict get $unit box] $dx $dy]
                }]
            }
            default {dict set moved $key $value}
        }
    }
    return $moved
}

# a port of the edit cell: metal of its own under the label
proc hamor::pin {name layer box index} {
    rect $layer {*}$box
    setbox {*}$box
    label $name c $layer
    select area label
    port make $index
    select clear
}

# ports of a placed result as pins of the edit cell: label, port, index
proc hamor::pins {result mapping} {
    foreach {name port index} $mapping {
        set info [dict get $result ports $port]
        pin $name [dict get $info layer] [dict get $info box] $index
    }
}
