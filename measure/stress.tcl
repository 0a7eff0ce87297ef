namespace eval measure {}

# netlists

# the logical lines of a SPICE text, lower case, continuations joined and comments dropped
proc measure::spice_lines {text} {
    set lines {}
    foreach line [split [string tolower $text] \n] {
        regsub {(^|\s)[;$].*$} $line {} line
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {$lines eq {}} {
                error "spice_lines: a continuation '$line' opens the text"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return [lmap line $lines {regsub -all {\s*=\s*} $line =}]
}

# nodes and model of an instance line; parameters start at the first name=value
proc measure::instance_parts {line} {
    set fields [regexp -all -inline {\S+} $line]
    set end [llength $fields]
    set index 0
    foreach field $fields {
        if {[string first = $field] >= 0 || $field eq "params:"} {
            set end $index
            break
        }
        incr index
    }
    if {$end < 2} {
        error "instance [lindex $fields 0] names no model"
    }
    return [list [lindex $fields 0] [lrange $fields 1 $end-2] [lindex $fields $end-1]]
}

# the subcircuits of a text, name to ports and body
proc measure::subcircuits {text} {
    set found [dict create]
    foreach line [spice_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            .subckt {
                if {[info exists name]} {
                    error "subcircuits: .subckt [lindex $fields 1] opens inside $name"
                }
                if {[llength $fields] < 2} {
                    error "subcircuits: .subckt without a name"
                }
                set name [lindex $fields 1]
                if {[dict exists $found $name]} {
                    error "subcircuits: $name is defined twice"
                }
                set ports {}
                foreach field [lrange $fields 2 end] {
                    if {[string first = $field] >= 0 || $field eq "params:"} {
                        break
                    }
                    lappend ports $field
                }
                set body {}
            }
            .ends {
                if {![info exists name]} {
                    error "subcircuits: .ends outside a subcircuit"
                }
                dict set found $name [dict create ports $ports body $body]
                unset name
            }
            default {
                if {[info exists name]} {
                    lappend body $line
                }
            }
        }
    }
    if {[info exists name]} {
        error "subcircuits: $name has no .ends"
    }
    return $found
}

# every device of the given models in a subcircuit, through the subcircuits that
# the same text defines; a node is a port of the cell, 0, or an inner node named
# by its path as ngspice names it below the cell's instance (xpair.tail)
proc measure::netlist_devices {text cell models} {
    set cell [string tolower $cell]
    set models [string tolower $models]
    set subcircuits [subcircuits $text]
    if {![dict exists $subcircuits $cell]} {
        error "netlist_devices: no .subckt $cell"
    }
    set ports [dict get $subcircuits $cell ports]
    set nets [dict create]
    foreach port $ports {
        dict set nets $port $port
    }
    set devices [flatten $subcircuits $cell {} $nets $models {}]
    if {$devices eq {}} {
        error "netlist_devices: $cell holds no device of the models [join $models {, }]"
    }
    return [dict create ports $ports devices $devices]
}

proc measure::flatten {subcircuits cell prefix nets models path} {
    if {$cell in $path} {
        error "netlist_devices: $cell holds itself through [join $path { and }]"
    }
    lappend path $cell
    set devices {}
    foreach line [dict get $subcircuits $cell body] {
        if {[string index $line 0] ni {x m}} {
            continue
        }
        if {[catch {instance_parts $line} parts]} {
            error "netlist_devices: $parts in $cell"
        }
        lassign $parts name nodes model
        set mapped {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } elseif {$node in {0 gnd}} {
                lappend mapped 0
            } else {
                lappend mapped $prefix$node
            }
        }
        if {$model in $models} {
            if {[llength $nodes] != 4} {
                error "netlist_devices: $prefix$name of $cell has [llength $nodes] nodes before $model, a MOS device needs drain, gate, source and bulk"
            }
            lappend devices [list $prefix$name $model $mapped]
        } elseif {[dict exists $subcircuits $model]} {
            set ports [dict get $subcircuits $model ports]
            if {[llength $nodes] != [llength $ports]} {
                error "netlist_devices: $prefix$name of $cell has [llength $nodes] nodes, $model has [llength $ports] ports"
            }
            set inner [dict create]
            foreach port $ports net $mapped {
                dict set inner $port $net
            }
            lappend devices {*}[flatten $subcircuits $model $prefix$name. $inner $models $path]
        }
    }
    return $devices
}

# the nets and model of one instance of a deck
proc measure::instance_nets {text instance} {
    set instance [string tolower $instance]
    set found {}
    foreach line [spice_lines $text] {
        if {[lindex [regexp -all -inline {\S+} $line] 0] eq $instance} {
            lappend found $line
        }
    }
    if {[llength $found] != 1} {
        error "instance_nets: the deck holds [llength $found] lines of $instance, not one"
    }
    if {[catch {instance_parts [lindex $found 0]} parts]} {
        error "instance_nets: $parts"
    }
    lassign $parts name nets model
    return [dict create model $model nets $nets]
}

# terminal voltages

# the greatest magnitude of each of vgs, vgd, vgb and vds, and the greatest
# reverse bias of the drain and source junctions (db, sb), each as value and time
proc measure::terminal_peaks {times drain gate source bulk type args} {
    set chosen [options terminal_peaks $args {-from {}}]
    set from [start_time terminal_peaks [dict get $chosen -from]]
    if {$type ni {pmos nmos}} {
        error "terminal_peaks: type '$type' is not one of pmos, nmos"
    }
    need_series terminal_peaks $times $drain $gate $source $bulk
    set sign [expr {$type eq "pmos" ? -1 : 1}]

    set names {vgs vgd vgb vds db sb}
    foreach name $names {
        set peak($name) -Inf
    }
    foreach t $times d $drain g $gate s $source b $bulk {
        if {$t < $from} {
            continue
        }
        set value(vgs) [expr {abs($g - $s)}]
        set value(vgd) [expr {abs($g - $d)}]
        set value(vgb) [expr {abs($g - $b)}]
        set value(vds) [expr {abs($d - $s)}]
        set value(db) [expr {$sign * ($d - $b)}]
        set value(sb) [expr {$sign * ($s - $b)}]
        foreach name $names {
            if {$value($name) > $peak($name)} {
                set peak($name) $value($name)
                set at($name) $t
            }
        }
    }
    if {![info exists at(vgs)]} {
        error "terminal_peaks: no samples[after_text [dict get $chosen -from]]"
    }
    set peaks [dict create]
    foreach name $names {
        dict set peaks $name [list $peak($name) $at($name)]
    }
    return $peaks
}

# steady oscillation

# the checks of a settled run, as the tune bench makes them; limits holds rest,
# window, settling, floor and common; returns the last differential amplitude
proc measure::steady_oscillation {times outp outn from limits} {
    foreach name {rest window settling floor common} {
        if {![dict exists $limits $name]} {
            error "steady_oscillation: limits '$limits' name no $name"
        }
    }
    at_rest $outp [dict get $limits rest]
    at_rest $outn [dict get $limits rest]
    set difference [differential $outp $outn]
    set envelope [envelope $times $difference -from $from]
    settled $envelope [dict get $limits window] [dict get $limits settling]
    set amplitude [lindex $envelope end]
    amplitude_floor $amplitude [dict get $limits floor]
    common_mode $times $outp $outn [dict get $limits common] -from $from
    return $amplitude
}
