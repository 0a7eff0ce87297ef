namespace eval measure {}

# indices of the first and last samples from from to to, both included
proc measure::sample_range {times from to} {
    set first [lsearch -bisect -real $times $from]
    if {$first < 0 || [lindex $times $first] < $from} {
        incr first
    }
    return [list $first [lsearch -bisect -real $times $to]]
}

proc measure::samples_between {times from to args} {
    need_finite samples_between "start time" $from
    need_finite samples_between "end time" $to
    if {$to <= $from} {
        error "samples_between: end time $to is not after the start time $from"
    }
    need_series samples_between $times {*}$args
    lassign [sample_range $times $from $to] first last
    if {$last - $first < 1} {
        error "samples_between: needs at least 2 samples from $from s to $to s, found [max [expr {$last - $first + 1}] 0]"
    }
    return [lmap series [list $times {*}$args] {lrange $series $first $last}]
}

# linear between the last point under the level and the first at or over it
proc measure::first_reach {envelope level} {
    need_positive first_reach level $level
    need_envelope first_reach $envelope
    if {[llength $envelope] < 2} {
        error "first_reach: envelope holds no points"
    }
    lassign $envelope last_time last_amplitude
    if {$last_amplitude >= $level} {
        error "first_reach: the envelope starts at $last_amplitude, already at or over $level, so the time it got there is not known"
    }
    set greatest $last_amplitude
    foreach {time amplitude} [lrange $envelope 2 end] {
        if {$amplitude >= $level} {
            return [expr {$last_time + double($level - $last_amplitude) / ($amplitude - $last_amplitude)
                * ($time - $last_time)}]
        }
        set last_time $time
        set last_amplitude $amplitude
        set greatest [max $greatest $amplitude]
    }
    error "first_reach: the envelope never reaches $level, its greatest is $greatest"
}

# half the peak-to-peak swing in whole windows counted back from the last sample, so that
# a tank that has stopped, and no longer crosses zero, still has an envelope to the end
proc measure::swing_envelope {times values window args} {
    set chosen [options swing_envelope $args {-from {}}]
    need_positive swing_envelope window $window
    set from [start_time swing_envelope [dict get $chosen -from]]
    need_series swing_envelope $times $values

    set end [lindex $times end]
    set begin [max [lindex $times 0] $from]
    set count [expr {int(floor(($end - $begin) / $window + 1e-9))}]
    if {$count < 1} {
        error "swing_envelope: no whole window of $window s[after_text [dict get $chosen -from]]"
    }
    set envelope {}
    for {set k $count} {$k >= 1} {incr k -1} {
        set start [expr {$end - $k * $window}]
        set stop [expr {$end - ($k - 1) * $window}]
        lassign [sample_range $times $start $stop] first last
        if {$last - $first < 1} {
            error "swing_envelope: the window from $start s to $stop s holds fewer than 2 samples"
        }
        set inside [lrange $values $first $last]
        lappend envelope [expr {($start + $stop) / 2.0}] \
            [expr {([max {*}$inside] - [min {*}$inside]) / 2.0}]
    }
    return $envelope
}

# every point at or after the time under the fraction of the level
proc measure::fallen {envelope level fraction by} {
    need_positive fallen level $level
    need_positive fallen fraction $fraction
    need_finite fallen time $by
    need_envelope fallen $envelope
    set remaining {}
    foreach {time amplitude} $envelope {
        if {$time >= $by} {
            lappend remaining $amplitude
        }
    }
    if {$remaining eq {}} {
        error "fallen: the envelope has no point at or after $by s"
    }
    set share [expr {double([max {*}$remaining]) / $level}]
    if {$share >= $fraction} {
        error "fallen: the envelope is still [format %.3g [expr {100 * $share}]] % of $level after $by s, limit [format %.3g [expr {100 * $fraction}]] %"
    }
    return $share
}

proc measure::agrees {value reference limit} {
    need_finite agrees value $value
    need_positive agrees reference $reference
    need_positive agrees limit $limit
    set share [expr {abs(double($value) - $reference) / $reference}]
    if {$share >= $limit} {
        error "agrees: $value is [format %.3g [expr {100 * $share}]] % from $reference, limit [format %.3g [expr {100 * $limit}]] %"
    }
    return $share
}
