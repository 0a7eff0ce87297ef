set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

# each run is 40 ns from the kick; the reading starts once the envelope has settled
set settle 12e-9
set periods 40
set window 20e-9
set floor 0.2

set table {}
set least_amplitude Inf
set greatest_current -Inf
set least_current Inf
for {set code 0} {$code < 32} {incr code} {
    set row $code
    foreach tune {0.2 1.0} {
        set file [file join $folder tune-$code-$tune.txt]
        if {[catch {
            set data [measure::read_wrdata $file]
            set times [dict get $data time]
            set outp [dict get $data v(outp)]
            set outn [dict get $data v(outn)]
            set supply [dict get $data i(bvreg)]
            measure::at_rest $outp 0.1
            measure::at_rest $outn 0.1
            set difference [measure::differential $outp $outn]
            set envelope [measure::envelope $times $difference -from $settle]
            measure::settled $envelope $window 0.02
            set amplitude [lindex $envelope end]
            measure::amplitude_floor $amplitude $floor
            measure::common_mode $times $outp $outn 0.10 -from $settle
            lappend row [measure::frequency $times $difference $periods -from $settle]
            set current [expr {-[measure::mean $times $supply -from $settle]}]
        } message]} {
            error "code $code at vtune $tune: $message"
        }
        set least_amplitude [expr {min($least_amplitude, $amplitude)}]
        set greatest_current [expr {max($greatest_current, $current)}]
        set least_current [expr {min($least_current, $current)}]
    }
    lappend table $row
}

set figures [measure::tune_figures $table 1.70e9 1.94e9]
puts [format "f_low_ghz = %.4f" [expr {[dict get $figures f_low] * 1e-9}]]
puts [format "f_high_ghz = %.4f" [expr {[dict get $figures f_high] * 1e-9}]]
puts [format "overlap_min_mhz = %.2f" [expr {[dict get $figures overlap_min] * 1e-6}]]
puts [format "kvco_min_mhz_v = %.2f" [expr {[dict get $figures kvco_min] * 1e-6}]]
puts [format "kvco_max_mhz_v = %.2f" [expr {[dict get $figures kvco_max] * 1e-6}]]
puts [format "amplitude_min_v = %.3f" $least_amplitude]
puts [format "i_core_max_ma = %.3f" [expr {$greatest_current * 1e3}]]
puts [format "i_core_min_ma = %.3f" [expr {$least_current * 1e3}]]
