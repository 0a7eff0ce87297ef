set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

# each run is 40 ns from the kick; the window starts once the envelope has settled
set settle 12e-9
set limits {rest 0.1 window 20e-9 settling 0.02 floor 0.2 common 0.10}
set runs {31 0.2 31 1.0 0 0.2 0 1.0}
set types {sg13_lv_pmos pmos sg13_lv_nmos nmos}
set labels {
    vgs gate-source vgd gate-drain vgb gate-bulk vds drain-source
    db {drain-bulk junction} sb {source-bulk junction}
}

# devices from the core's netlist, their terminals on the bench's columns
if {[catch {measure::netlist_devices [measure::read_text stress [file join $folder cells.spice]] \
        hamor_core [dict keys $types]} core]} {
    error "cells.spice: $core"
}
if {[catch {measure::instance_nets [measure::read_text stress [file join $folder run.sp]] x1} instance]} {
    error "run.sp: $instance"
}
set ports [dict get $core ports]
if {[dict get $instance model] ne "hamor_core"} {
    error "run.sp: x1 is an instance of [dict get $instance model], not hamor_core"
}
if {[llength [dict get $instance nets]] != [llength $ports]} {
    error "run.sp: x1 has [llength [dict get $instance nets]] nets, hamor_core has [llength $ports] ports"
}
foreach port $ports net [dict get $instance nets] {
    dict set bench_nets $port $net
}

# a switch is gated by a bit of the code and has neither drain nor source on ground,
# as the bank and the switched C_off have it; a bias divider's pull-down is no switch
set devices {}
foreach device [dict get $core devices] {
    lassign $device name model nodes
    lassign $nodes drain gate source bulk
    set columns {}
    foreach node $nodes {
        if {$node eq "0"} {
            lappend columns 0
        } elseif {[dict exists $bench_nets $node]} {
            set net [dict get $bench_nets $node]
            lappend columns [expr {$net in {0 gnd} ? 0 : "v($net)"}]
        } else {
            lappend columns v(x1.$node)
        }
    }
    lassign $columns drain_column - source_column
    set switch [expr {[regexp {^b[0-9]+$} $gate] && $drain_column ne "0" && $source_column ne "0"}]
    lappend devices [list $name [dict get $types $model] $nodes $columns $switch]
}

foreach figure {peak junction switch} {
    set greatest($figure) -Inf
}
foreach {code tune} $runs {
    set file stress-$code-$tune.txt
    if {[catch {
        set data [measure::read_wrdata [file join $folder $file]]
        foreach column {v(outp) v(outn) v(coil_q)} {
            if {![dict exists $data $column]} {
                error "no column $column in $file"
            }
        }
        set times [dict get $data time]
        measure::steady_oscillation $times [dict get $data v(outp)] [dict get $data v(outn)] $settle $limits
        set scale [lindex [dict get $data v(coil_q)] 0]
        if {[info exists coil_q_scale] && $scale != $coil_q_scale} {
            error "coil_q_scale is $scale, the first run's is $coil_q_scale"
        }
        set coil_q_scale $scale

        foreach device $devices {
            lassign $device name type nodes columns switch
            set terminals {}
            foreach node $nodes column $columns role {drain gate source bulk} {
                if {$column eq "0"} {
                    lappend terminals [lrepeat [llength $times] 0.0]
                } elseif {[dict exists $data $column]} {
                    lappend terminals [dict get $data $column]
                } else {
                    error "$name $role on $node: no column $column in $file"
                }
            }
            set peaks [measure::terminal_peaks $times {*}$terminals $type -from $settle]
            dict for {quantity peak} $peaks {
                lassign $peak value time
                if {$quantity in {db sb}} {
                    set figures junction
                } elseif {$switch} {
                    set figures {peak switch}
                } else {
                    set figures peak
                }
                foreach figure $figures {
                    if {$value > $greatest($figure)} {
                        set greatest($figure) $value
                        set worst($figure) [list $name $quantity $code $tune $time]
                    }
                }
            }
        }
    } message]} {
        error "code $code at vtune $tune: $message"
    }
}
if {![info exists worst(switch)]} {
    error "hamor_core holds no bank or C_off switch, a device gated by a bit of the code with neither drain nor source on ground"
}

foreach {figure name} {peak lv_peak_v junction lv_junction_v switch lv_peak_switch_v} {
    puts [format "%s = %.3f" $name $greatest($figure)]
}
puts [format "coil_q_scale = %.3f" $coil_q_scale]
foreach {figure name} {peak lv_peak_v junction lv_junction_v switch lv_peak_switch_v} {
    lassign $worst($figure) device quantity code tune time
    puts [format "%s at %s %s, code %d, vtune %s V, %.3f ns" \
        $name $device [dict get $labels $quantity] $code $tune [expr {$time * 1e9}]]
}
