set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

# each run is 40 ns from the kick; the reading starts once the envelope has settled
set settle 12e-9
set periods 40
set limits {rest 0.1 window 20e-9 settling 0.02 floor 0.2 common 0.10}
set codes {0 31}
# the fixture's own run first, so that the others' steps are read against it
set shifts {0 -50 50}
set step_tolerance 1e-3

foreach code $codes {
    set supplies {}
    set frequencies {}
    foreach shift $shifts {
        set file [file join $folder supply-$code-$shift.txt]
        if {[catch {
            set data [measure::read_wrdata $file]
            foreach column {v(outp) v(outn) i(bvreg) v(vreg) v(coil_q)} {
                if {![dict exists $data $column]} {
                    error "no column $column in [file tail $file]"
                }
            }
            set times [dict get $data time]
            set outp [dict get $data v(outp)]
            set outn [dict get $data v(outn)]
            measure::steady_oscillation $times $outp $outn $settle $limits
            set difference [measure::differential $outp $outn]
            set frequency [measure::frequency $times $difference $periods -from $settle]
            set supply [measure::mean $times [dict get $data v(vreg)] -from $settle]
            if {$shift == 0} {
                set current($code) [expr {-[measure::mean $times [dict get $data i(bvreg)] -from $settle]}]
                set fixture($code) $supply
                set centre($code) $frequency
            } elseif {abs($supply - $fixture($code) - $shift * 1e-3) > $step_tolerance} {
                error [format "vreg reads %.4f V where the fixture's %.4f V and the step make %.4f V" \
                    $supply $fixture($code) [expr {$fixture($code) + $shift * 1e-3}]]
            }
            set scale [lindex [dict get $data v(coil_q)] 0]
            if {[info exists coil_q_scale] && $scale != $coil_q_scale} {
                error "coil_q_scale is $scale, the first run's is $coil_q_scale"
            }
            set coil_q_scale $scale
        } message]} {
            error "code $code at vreg $shift mV: $message"
        }
        lappend supplies $supply
        lappend frequencies $frequency
    }
    if {[catch {measure::sensitivity $supplies $frequencies} slope]} {
        error "code $code: $slope"
    }
    set pushing($code) $slope
}

set greatest_current -Inf
set greatest_pushing -Inf
foreach code $codes {
    if {$current($code) > $greatest_current} {
        set greatest_current $current($code)
    }
    if {abs($pushing($code)) > $greatest_pushing} {
        set greatest_pushing [expr {abs($pushing($code))}]
    }
}

puts [format "i_core_max_ma = %.3f" [expr {$greatest_current * 1e3}]]
puts [format "push_vreg_mhz_v = %.2f" [expr {$greatest_pushing * 1e-6}]]
foreach code $codes {
    puts [format "i_core_code%d_ma = %.3f" $code [expr {$current($code) * 1e3}]]
    puts [format "push_vreg_code%d_mhz_v = %.2f" $code [expr {$pushing($code) * 1e-6}]]
    puts [format "f_code%d_ghz = %.4f" $code [expr {$centre($code) * 1e-9}]]
}
puts [format "vreg_fixture_v = %.4f" $fixture(0)]
puts [format "coil_q_scale = %.3f" $coil_q_scale]
