set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set corners {tt slow_hot slow_cold fast_hot fast_cold}
set codes {0 31}
set budget 1.25
set fast_hot_limit 4.4

namespace eval spread {}

# the supply figures of make core-benches, each line "supply CORNER: NAME = VALUE"

proc spread::currents {paths} {
    variable ::corners
    variable ::codes
    set found [dict create]
    foreach path $paths {
        set channel [open $path]
        set text [::read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[string trim $line] eq ""} {
                continue
            }
            if {![regexp {^supply ([a-z_]+): ([a-z0-9_]+) = (\S+)$} $line - corner name value]} {
                error "[file tail $path]: unparsed line '$line'"
            }
            if {![regexp {^i_core_code([0-9]+)_ma$} $name - code]} {
                continue
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "[file tail $path]: $name of $corner is '$value', not a current above zero"
            }
            if {[dict exists $found $corner $code]} {
                error "[file tail $path]: $name of $corner is given twice"
            }
            dict set found $corner $code $value
        }
    }
    foreach corner $corners {
        foreach code $codes {
            if {![dict exists $found $corner $code]} {
                error "no i_core_code${code}_ma for $corner"
            }
        }
    }
    return $found
}

proc spread::main {paths} {
    variable ::corners
    variable ::codes
    variable ::budget
    variable ::fast_hot_limit
    set currents [currents $paths]
    set greatest -Inf
    set least Inf
    foreach corner $corners {
        foreach code $codes {
            set value [dict get $currents $corner $code]
            if {$value > $greatest} {
                set greatest $value
                set greatest_at "$corner code $code"
            }
            if {$value < $least} {
                set least $value
                set least_at "$corner code $code"
            }
        }
    }
    set fast_hot [expr {max([dict get $currents fast_hot 0], [dict get $currents fast_hot 31])}]
    puts [format "i_core_greatest_ma = %.3f (%s)" $greatest $greatest_at]
    puts [format "i_core_least_ma = %.3f (%s)" $least $least_at]
    puts [format "i_core_spread = %.4f against %.2f" [expr {$greatest / $least}] $budget]
    puts [format "i_core_fast_hot_ma = %.3f against %.1f" $fast_hot $fast_hot_limit]
    return [expr {$greatest / $least <= $budget && $fast_hot <= $fast_hot_limit}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {spread::main $argv} within]} {
        puts stderr "spread: $within"
        exit 1
    }
    if {!$within} {
        puts "i_core: over its budget"
    }
}
