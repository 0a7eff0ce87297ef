set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

# timing of the deck
set rise 10e-9
set fall 4.5e-6
set end 5.0e-6

# the supply current is read as its mean over each window, so that the tank's ripple drops out
set current_window 10e-9

# the settled-amplitude run is read after its kick has died out, as in the tune bench
set settle 12e-9
set reference_window 20e-9

set settling_window 0.3e-6
set settling 0.02
set agreement 0.02
set common_limit 0.10
set floor 0.2
set reach 0.9
set stop 0.05

# the remaining swing is read over the last stop_window of the run
set stop_window 5e-9

proc wave {file} {
    set data [measure::read_wrdata $file]
    foreach name {v(outp) v(outn)} {
        if {![dict exists $data $name]} {
            error "no column $name"
        }
    }
    set outp [dict get $data v(outp)]
    set outn [dict get $data v(outn)]
    measure::at_rest $outp 0.1
    measure::at_rest $outn 0.1
    return $data
}

proc reference_amplitude {file} {
    global settle reference_window settling floor common_limit
    set data [wave $file]
    set times [dict get $data time]
    set outp [dict get $data v(outp)]
    set outn [dict get $data v(outn)]
    set envelope [measure::envelope $times [measure::differential $outp $outn] -from $settle]
    measure::settled $envelope $reference_window $settling
    set amplitude [lindex $envelope end]
    measure::amplitude_floor $amplitude $floor
    measure::common_mode $times $outp $outn $common_limit -from $settle
    return $amplitude
}

# the greatest windowed mean of the current from vreg while en is high, and its mean over
# the settling window before en falls
proc supply_current {data} {
    global rise fall current_window settling_window
    if {![dict exists $data i(bvreg)]} {
        error "no column i(bvreg)"
    }
    set times [dict get $data time]
    set current [lmap value [dict get $data i(bvreg)] {expr {-$value}}]
    set peak -Inf
    set sum 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] i0 [lrange $current 0 end-1] i1 [lrange $current 1 end] {
        if {$t0 < $rise || $t1 > $fall} {
            continue
        }
        set sum [expr {$sum + ($t1 - $t0) * ($i0 + $i1) / 2.0}]
        set span [expr {$span + $t1 - $t0}]
        if {$span >= $current_window} {
            set peak [expr {max($peak, $sum / $span)}]
            set sum 0.0
            set span 0.0
        }
    }
    if {$peak == -Inf} {
        error "no window of [expr {$current_window * 1e9}] ns between en rising and falling"
    }
    lassign [measure::samples_between $times [expr {$fall - $settling_window}] $fall $current] window_times window_current
    return [list $peak [measure::mean $window_times $window_current]]
}

# t90 from en rising, the remaining swing as a fraction of the reference, and the coil's Q scale
proc start {file reference} {
    global rise fall end settling_window settling floor agreement common_limit reach stop stop_window
    set data [wave $file]
    set times [dict get $data time]
    if {[lindex $times end] < $end * (1 - 1e-6)} {
        error "the run ends at [lindex $times end] s, short of $end s"
    }
    set outp [dict get $data v(outp)]
    set outn [dict get $data v(outn)]
    set difference [measure::differential $outp $outn]

    lassign [measure::samples_between $times $rise $fall $outp $outn] on_times on_outp on_outn
    set envelope [measure::envelope $on_times [measure::differential $on_outp $on_outn]]
    measure::settled $envelope $settling_window $settling
    set amplitude [lindex $envelope end]
    measure::amplitude_floor $amplitude $floor
    if {[catch {measure::agrees $amplitude $reference $agreement} message]} {
        error "amplitude at en falling against the settled-amplitude run: $message"
    }
    measure::common_mode $on_times $on_outp $on_outn $common_limit
    set t90 [expr {[measure::first_reach $envelope [expr {$reach * $reference}]] - $rise}]

    set swing [measure::swing_envelope $times $difference $stop_window -from $fall]
    set remaining [measure::fallen $swing $reference $stop [expr {$end - $stop_window}]]
    set coil_q [expr {[dict exists $data v(coil_q)] ? [lindex [dict get $data v(coil_q)] 0] : {}}]
    lassign [supply_current $data] peak settled
    return [list $t90 $remaining $coil_q $peak $settled]
}

foreach code {31 0} {
    set file settled-$code.txt
    if {[catch {reference_amplitude [file join $folder $file]} result]} {
        error "code $code, $file: $result"
    }
    set amplitude($code) $result

    set file start-$code.txt
    if {[catch {start [file join $folder $file] $amplitude($code)} result]} {
        error "code $code, $file: $result"
    }
    lassign $result t90($code) remaining($code) coil_q($code) peak($code) settled($code)
}

if {$coil_q(31) eq {}} {
    error "code 31, start-31.txt: no column v(coil_q)"
}

puts [format "t90_warm_us = %.5f" [expr {$t90(31) * 1e6}]]
puts [format "t90_warm_code0_us = %.5f" [expr {$t90(0) * 1e6}]]
puts [format "t90_warm_max_us = %.5f" [expr {max($t90(31), $t90(0)) * 1e6}]]
puts [format "amplitude_code31_v = %.3f" $amplitude(31)]
puts [format "amplitude_code0_v = %.3f" $amplitude(0)]
puts [format "stop_fraction_max = %.3g" [expr {max($remaining(31), $remaining(0))}]]
puts [format "i_ramp_peak_ma = %.3f" [expr {max($peak(31), $peak(0)) * 1e3}]]
puts [format "i_ramp_peak_code31_ma = %.3f" [expr {$peak(31) * 1e3}]]
puts [format "i_ramp_peak_code0_ma = %.3f" [expr {$peak(0) * 1e3}]]
puts [format "i_settled_code31_ma = %.3f" [expr {$settled(31) * 1e3}]]
puts [format "i_settled_code0_ma = %.3f" [expr {$settled(0) * 1e3}]]
puts [format "coil_q_scale = %.3f" $coil_q(31)]
