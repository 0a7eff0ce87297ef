set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

# the fit starts after the kick's other modes have died out, and ends while the
# tank is still small-signal, or before a decaying tank nears the simulator's floor
set fit_from 1.5e-9
set small_signal 0.025
set decayed 1e-3
set codes {0 7 15 23 31}

# growth rate and small-signal frequency of one run
proc rate {file} {
    global fit_from small_signal decayed
    set data [measure::read_wrdata $file]
    set times [dict get $data time]
    set outp [dict get $data v(outp)]
    set outn [dict get $data v(outn)]
    measure::at_rest $outp 0.1
    measure::at_rest $outn 0.1
    set difference [measure::differential $outp $outn]
    set envelope [measure::envelope $times $difference -from $fit_from]

    set fit_to [lindex $times end]
    set first [lindex $envelope 1]
    foreach {time amplitude} $envelope {
        if {$amplitude > $small_signal || $amplitude < $decayed * $first} {
            set fit_to $time
            break
        }
    }
    measure::common_mode $times $outp $outn 0.10 -from $fit_from

    set rises [measure::crossings $times $difference -from $fit_from -to $fit_to]
    set frequency [measure::crossings_frequency $rises 3]
    return [list [measure::growth_rate $envelope -from $fit_from -to $fit_to] $frequency]
}

proc gain {folder code scale} {
    foreach enable {1.2 0} {
        set file [file join $folder growth-$code-$enable-$scale.txt]
        if {[catch {rate $file} result]} {
            error "[file tail $file]: $result"
        }
        lappend rates {*}$result
    }
    lassign $rates active frequency passive passive_frequency
    if {[catch {measure::loop_gain $active $passive} result]} {
        error "code $code, coil at $scale of its Q: $result"
    }
    return [list $result $active $passive $frequency $passive_frequency]
}

# the pole from the admittance, at code 31 with the coil at its stated Q
proc pole {folder enable} {
    set file [file join $folder admittance-31-$enable.txt]
    if {[catch {
        set data [measure::read_wrdata $file]
        set pole [measure::resonance [dict get $data frequency] [dict get $data conductance] \
            [dict get $data susceptance]]
    } message]} {
        error "[file tail $file]: $message"
    }
    return [dict get $pole rate]
}

# the two methods must agree on the excess over 1 within this share
set agreement 0.10

foreach {suffix scale} {{} 1.0 _q80 0.8} {
    set least Inf
    foreach code $codes {
        lassign [gain $folder $code $scale] loop_gain active passive frequency passive_frequency
        if {$code == 0 || $code == 31} {
            set name [expr {$code == 0 ? "high" : "low"}]$suffix
            puts [format "loop_gain_%s = %.3f" $name $loop_gain]
            puts [format "growth_%s_per_us = %.2f" $name [expr {$active * 1e-6}]]
            puts [format "decay_%s_per_us = %.2f" $name [expr {$passive * 1e-6}]]
            puts [format "f_small_%s_ghz = %.4f" $name [expr {$frequency * 1e-9}]]
            puts [format "q_tank_%s = %.2f" $name [expr {acos(-1) * $passive_frequency / abs($passive)}]]
        }
        if {$loop_gain < $least} {
            set least $loop_gain
            set least_code $code
        }
    }
    puts [format "loop_gain_min%s = %.3f" $suffix $least]
    puts "loop_gain_min${suffix}_code = $least_code"
}

set transient [lindex [gain $folder 31 1.0] 0]
set admittance [measure::loop_gain [pole $folder 1.2] [pole $folder 0]]
puts [format "loop_gain_low_ac = %.3f" $admittance]
if {abs($admittance - $transient) > $agreement * abs($transient - 1)} {
    error [format "code 31: loop gain %.3f from the admittance against %.3f from the growth, more than %.0f %% apart in their excess over 1" \
        $admittance $transient [expr {100 * $agreement}]]
}
