namespace eval measure {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable vtune_low 0.2
    variable vtune_high 1.0
}

# one figure as name = value, the form that signoff reads
proc measure::show {name value format} {
    puts [format "%s = $format" $name $value]
}

# checks of the inputs

proc measure::finite {value} {
    expr {[string is double -strict $value]
        && ![catch {expr {abs($value) <= 1.7976931348623157e308}} inside] && $inside}
}

proc measure::need_finite {procedure name value} {
    if {![finite $value]} {
        error "$procedure: $name '$value' is not a finite number"
    }
    return $value
}

proc measure::need_positive {procedure name value} {
    need_finite $procedure $name $value
    if {$value <= 0} {
        error "$procedure: $name $value is not above zero"
    }
    return $value
}

proc measure::need_series {procedure times args} {
    set count [llength $times]
    if {$count < 2} {
        error "$procedure: needs at least 2 samples, found $count"
    }
    foreach values $args {
        if {[llength $values] != $count} {
            error "$procedure: $count times but [llength $values] values"
        }
        set index 0
        foreach value $values {
            if {![finite $value]} {
                error "$procedure: value '$value' at sample $index is not a finite number"
            }
            incr index
        }
    }
    set index 0
    foreach time $times {
        if {![finite $time]} {
            error "$procedure: time '$time' at sample $index is not a finite number"
        }
        if {$index > 0 && $time <= $previous} {
            error "$procedure: time $time at sample $index does not increase on $previous"
        }
        set previous $time
        incr index
    }
}

proc measure::need_envelope {procedure envelope} {
    if {[llength $envelope] % 2 != 0} {
        error "$procedure: envelope of [llength $envelope] numbers is not time amplitude pairs"
    }
    foreach {time amplitude} $envelope {
        need_finite $procedure "envelope time" $time
        need_finite $procedure amplitude $amplitude
        if {[info exists previous] && $time <= $previous} {
            error "$procedure: envelope time $time does not increase on $previous"
        }
        set previous $time
    }
}

# options given as -name value, checked against the defaults
proc measure::options {procedure arguments defaults} {
    if {[llength $arguments] % 2 != 0} {
        error "$procedure: option [lindex $arguments end] has no value"
    }
    set chosen $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "$procedure: option '$name' is not one of [join [dict keys $defaults] {, }]"
        }
        dict set chosen $name $value
    }
    return $chosen
}

# an empty -from means from the first sample
proc measure::start_time {procedure from} {
    if {$from eq {}} {
        return -Inf
    }
    return [need_finite $procedure "start time" $from]
}

proc measure::after_text {from} {
    if {$from eq {}} {
        return {}
    }
    return " after $from s"
}

# wrdata files

proc measure::read_text {procedure path} {
    if {[catch {
        set channel [open $path r]
        try {
            set text [read $channel]
        } finally {
            close $channel
        }
    } message]} {
        error "$procedure: cannot read '$path': $message"
    }
    return $text
}

# "name = value" lines, as a deck echoes its sizing; text after the value is a note
proc measure::read_values {path wanted} {
    set values [dict create]
    foreach line [split [string trim [read_text read_values $path]] \n] {
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)} $line - name value]} {
            error "[file tail $path]: line '$line' is not name = value"
        }
        if {[catch {need_finite read_values $name $value} message]} {
            error "[file tail $path]: $message"
        }
        dict set values $name $value
    }
    foreach name $wanted {
        if {![dict exists $values $name]} {
            error "[file tail $path]: $name is missing"
        }
    }
    return $values
}

# -repeated drop takes out a row whose printed time repeats the row before, where two
# time points closer than the printed digits round alike
proc measure::read_wrdata {path args} {
    set chosen [options read_wrdata $args {-repeated fail}]
    set repeated [dict get $chosen -repeated]
    if {$repeated ni {fail drop}} {
        error "read_wrdata: repeated '$repeated' is not one of fail, drop"
    }
    set text [read_text read_wrdata $path]
    if {[string trim $text] eq {}} {
        error "read_wrdata: '$path' is empty"
    }

    set names {}
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "*"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]

        if {$names eq {}} {
            foreach field $fields {
                if {[finite $field]} {
                    error "read_wrdata: '$path' has no header, line $number holds the number $field"
                }
            }
            if {[llength $fields] < 2} {
                error "read_wrdata: '$path' header '$line' names fewer than two columns"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "read_wrdata: '$path' header '$line' repeats a column name"
            }
            set names $fields
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "read_wrdata: '$path' line $number has [llength $fields] fields, the header has [llength $names]"
        }
        set values {}
        foreach field $fields {
            if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
                    || [scan $field %g value] != 1 || ![finite $value]} {
                error "read_wrdata: '$path' line $number field '$field' is not a finite number"
            }
            lappend values $value
        }
        set time [lindex $values 0]
        if {$rows > 0 && $time == $previous && $repeated eq "drop"} {
            continue
        }
        if {$rows > 0 && $time <= $previous} {
            error "read_wrdata: '$path' line $number time [lindex $fields 0] does not increase on $previous"
        }
        set previous $time
        set column 0
        foreach value $values {
            lappend columns($column) $value
            incr column
        }
        incr rows
    }

    if {$names eq {}} {
        error "read_wrdata: '$path' has no header, only comments"
    }
    if {$rows < 2} {
        error "read_wrdata: '$path' needs at least 2 rows of data, found $rows"
    }
    set data [dict create]
    set column 0
    foreach name $names {
        dict set data $name $columns($column)
        incr column
    }
    return $data
}

# crossings

# time and index of the sample after each crossing at or after from
proc measure::crossing_points {times values level edge from} {
    set points {}
    set index 0
    foreach time $times value $values {
        if {$index > 0} {
            if {$edge eq "rise"} {
                set crossed [expr {$last_value < $level && $value >= $level}]
            } else {
                set crossed [expr {$last_value > $level && $value <= $level}]
            }
            if {$crossed} {
                set at [expr {$last_time + double($level - $last_value) / ($value - $last_value) * ($time - $last_time)}]
                if {$at >= $from} {
                    lappend points $at $index
                }
            }
        }
        set last_time $time
        set last_value $value
        incr index
    }
    return $points
}

# an empty -to means up to the last sample
proc measure::crossings {times values args} {
    set chosen [options crossings $args {-level 0 -edge rise -from {} -to {}}]
    set level [need_finite crossings level [dict get $chosen -level]]
    set edge [dict get $chosen -edge]
    if {$edge ni {rise fall}} {
        error "crossings: edge '$edge' is not one of rise, fall"
    }
    set from [start_time crossings [dict get $chosen -from]]
    set to [dict get $chosen -to]
    set to [expr {$to eq {} ? Inf : [need_finite crossings "end time" $to]}]
    need_series crossings $times $values

    set points [crossing_points $times $values $level $edge $from]
    set crossings [lmap {time index} $points {expr {$time <= $to ? $time : [break]}}]
    if {$crossings eq {}} {
        set kind [dict get {rise rising fall falling} $edge]
        set before [expr {[dict get $chosen -to] eq {} ? {} : " up to [dict get $chosen -to] s"}]
        error "crossings: no $kind crossing of $level[after_text [dict get $chosen -from]]$before"
    }
    return $crossings
}

# mean frequency over a list of crossings, from the first to the last
proc measure::crossings_frequency {crossings least} {
    if {![string is integer -strict $least] || $least < 2} {
        error "crossings_frequency: least '$least' is not a whole number of at least 2"
    }
    need_series crossings_frequency $crossings
    set count [llength $crossings]
    if {$count < $least} {
        error "crossings_frequency: $count crossings, fewer than $least"
    }
    expr {($count - 1) / ([lindex $crossings end] - [lindex $crossings 0])}
}

proc measure::differential {outp outn} {
    if {[llength $outp] != [llength $outn]} {
        error "differential: [llength $outp] values of outp but [llength $outn] of outn"
    }
    if {[catch {lmap p $outp n $outn {expr {double($p - $n)}}} difference]} {
        error "differential: $difference"
    }
    return $difference
}

proc measure::frequency {times values periods args} {
    set chosen [options frequency $args {-from {}}]
    if {![regexp {^[0-9]+$} $periods] || [scan $periods %d periods] != 1 || $periods < 1} {
        error "frequency: periods '$periods' is not a whole number above zero"
    }
    set from [start_time frequency [dict get $chosen -from]]
    need_series frequency $times $values

    set points [crossing_points $times $values 0 rise $from]
    set count [expr {[llength $points] / 2}]
    if {$count < $periods + 1} {
        error "frequency: $periods periods need [expr {$periods + 1}] rising crossings[after_text [dict get $chosen -from]], found $count"
    }
    set times [lmap {time index} [lrange $points end-[expr {2 * $periods + 1}] end] {set time}]
    return [crossings_frequency $times 2]
}

# envelope and settling

proc measure::envelope {times values args} {
    set chosen [options envelope $args {-from {}}]
    set from [start_time envelope [dict get $chosen -from]]
    need_series envelope $times $values

    set points [crossing_points $times $values 0 rise $from]
    set count [expr {[llength $points] / 2 - 1}]
    if {$count < 2} {
        error "envelope: needs 2 whole periods[after_text [dict get $chosen -from]], found [max $count 0]"
    }
    set envelope {}
    foreach {start first} [lrange $points 0 end-2] {stop after} [lrange $points 2 end] {
        set period [lrange $values $first [expr {$after - 1}]]
        set amplitude [expr {([max {*}$period] - [min {*}$period]) / 2.0}]
        lappend envelope [expr {($start + $stop) / 2.0}] $amplitude
    }
    return $envelope
}

proc measure::settled {envelope window limit} {
    need_positive settled window $window
    need_positive settled limit $limit
    need_envelope settled $envelope
    if {[llength $envelope] < 4} {
        error "settled: envelope needs at least 2 points, found [expr {[llength $envelope] / 2}]"
    }

    set end [lindex $envelope end-1]
    set start [expr {$end - $window}]
    set span [expr {$end - [lindex $envelope 0]}]
    if {[lindex $envelope 0] > $start} {
        error "settled: envelope spans [format %.4g $span] s, shorter than the window of [format %g $window] s"
    }
    set last [lindex $envelope end]
    if {$last <= 0} {
        error "settled: last amplitude $last is not above zero"
    }
    set amplitudes [lmap {time amplitude} $envelope {expr {$time >= $start ? $amplitude : [continue]}}]
    set change [expr {double([max {*}$amplitudes] - [min {*}$amplitudes]) / $last}]
    if {$change >= $limit} {
        error "settled: envelope changed [format %.3g [expr {100 * $change}]] % over the last [format %g $window] s, limit [format %.3g [expr {100 * $limit}]] %"
    }
    return $change
}

proc measure::common_mode {times vp vn limit args} {
    set chosen [options common_mode $args {-from {}}]
    need_positive common_mode limit $limit
    set from [start_time common_mode [dict get $chosen -from]]
    need_series common_mode $times $vp $vn

    set common {}
    set differential {}
    foreach time $times p $vp n $vn {
        if {$time >= $from} {
            lappend common [expr {($p + $n) / 2.0}]
            lappend differential [expr {$p - $n}]
        }
    }
    if {[llength $common] < 2} {
        error "common_mode: needs at least 2 samples[after_text [dict get $chosen -from]], found [llength $common]"
    }
    set swing [expr {[max {*}$differential] - [min {*}$differential]}]
    if {$swing == 0} {
        error "common_mode: differential swing is zero[after_text [dict get $chosen -from]]"
    }
    set ratio [expr {double([max {*}$common] - [min {*}$common]) / $swing}]
    if {$ratio >= $limit} {
        error "common_mode: common-mode swing is [format %.3g [expr {100 * $ratio}]] % of the differential swing, limit [format %.3g [expr {100 * $limit}]] %"
    }
    return $ratio
}

proc measure::amplitude_floor {amplitude floor} {
    need_finite amplitude_floor amplitude $amplitude
    need_finite amplitude_floor floor $floor
    if {$amplitude < $floor} {
        error "amplitude_floor: amplitude $amplitude is below the floor of $floor"
    }
    return $amplitude
}

# tuning

# time-weighted, so that an uneven step weighs each sample by its share of the window
proc measure::mean {times values args} {
    set chosen [options mean $args {-from {}}]
    set from [start_time mean [dict get $chosen -from]]
    need_series mean $times $values
    set area 0.0
    set span 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        if {$t0 < $from} {
            continue
        }
        set area [expr {$area + ($t1 - $t0) * ($v0 + $v1) / 2.0}]
        set span [expr {$span + $t1 - $t0}]
    }
    if {$span <= 0} {
        error "mean: no samples[after_text [dict get $chosen -from]]"
    }
    return [expr {$area / $span}]
}

# the pole of a tank from its admittance near resonance: where the susceptance
# rises through zero, sigma = -G / (dB/dw)
proc measure::resonance {frequencies conductance susceptance} {
    need_series resonance $frequencies $conductance $susceptance
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
        g0 [lrange $conductance 0 end-1] g1 [lrange $conductance 1 end] \
        b0 [lrange $susceptance 0 end-1] b1 [lrange $susceptance 1 end] {
        if {$b0 < 0 && $b1 >= 0} {
            set share [expr {-$b0 / double($b1 - $b0)}]
            set slope [expr {($b1 - $b0) / (2 * acos(-1) * ($f1 - $f0))}]
            set g [expr {$g0 + $share * ($g1 - $g0)}]
            return [dict create frequency [expr {$f0 + $share * ($f1 - $f0)}] \
                conductance $g slope $slope rate [expr {-$g / $slope}]]
        }
    }
    error "resonance: the susceptance does not rise through zero between [lindex $frequencies 0] and [lindex $frequencies end] Hz"
}

# a tank node starts at its operating point, which the coil holds near 0 V
proc measure::at_rest {values limit} {
    need_finite at_rest limit $limit
    if {[llength $values] == 0} {
        error "at_rest: no samples"
    }
    set first [need_finite at_rest "first sample" [lindex $values 0]]
    if {abs($first) > $limit} {
        error "at_rest: the run starts at $first V, beyond $limit V of the operating point"
    }
    return $first
}

# magnitude, so that a sample with the two sides in either order passes alike
proc measure::imbalance {amplitude_p amplitude_n} {
    need_positive imbalance "amplitude of outp" $amplitude_p
    need_positive imbalance "amplitude of outn" $amplitude_n
    return [expr {200.0 * abs($amplitude_p - $amplitude_n) / ($amplitude_p + $amplitude_n)}]
}

proc measure::kvco {f_low f_high v_low v_high} {
    foreach name {f_low f_high v_low v_high} {
        need_finite kvco $name [set $name]
    }
    if {$v_high == $v_low} {
        error "kvco: both voltages are $v_low V"
    }
    return [expr {double($f_high - $f_low) / ($v_high - $v_low)}]
}

proc measure::tune_figures {table band_low band_high} {
    variable vtune_low
    variable vtune_high
    need_finite tune_figures "band low" $band_low
    need_finite tune_figures "band high" $band_high
    if {$band_high <= $band_low} {
        error "tune_figures: band $band_low to $band_high Hz is empty"
    }
    if {[llength $table] == 0} {
        error "tune_figures: table holds no codes"
    }

    foreach record $table {
        if {[llength $record] != 3} {
            error "tune_figures: record '$record' is not code f_at_vtune_low f_at_vtune_high"
        }
        lassign $record code low high
        if {![regexp {^[0-9]+$} $code] || [scan $code %d code] != 1} {
            error "tune_figures: code '[lindex $record 0]' is not a whole number from 0"
        }
        if {[info exists at_low($code)]} {
            error "tune_figures: code $code is repeated"
        }
        set at_low($code) [need_finite tune_figures "frequency of code $code" $low]
        set at_high($code) [need_finite tune_figures "frequency of code $code" $high]
    }
    set count [llength $table]
    for {set code 0} {$code < $count} {incr code} {
        if {![info exists at_low($code)]} {
            error "tune_figures: code $code is missing, $count records need codes 0 to [expr {$count - 1}]"
        }
    }

    # the first code in order wins a tie
    for {set code 0} {$code < $count} {incr code} {
        foreach frequency [list $at_low($code) $at_high($code)] {
            if {![info exists f_low] || $frequency < $f_low} {
                set f_low $frequency
                set f_low_code $code
            }
            if {![info exists f_high] || $frequency > $f_high} {
                set f_high $frequency
                set f_high_code $code
            }
        }
        set slope [kvco $at_low($code) $at_high($code) $vtune_low $vtune_high]
        if {![info exists kvco_min] || $slope < $kvco_min} {
            set kvco_min $slope
            set kvco_min_code $code
        }
        if {![info exists kvco_max] || $slope > $kvco_max} {
            set kvco_max $slope
            set kvco_max_code $code
        }
    }

    for {set code 0} {$code < $count - 1} {incr code} {
        set next [expr {$code + 1}]
        set overlap [expr {double($at_high($next) - $at_low($code))}]
        set lower [min $at_high($next) $at_low($code)]
        set upper [max $at_high($next) $at_low($code)]
        if {$upper < $band_low || $lower > $band_high} {
            continue
        }
        if {![info exists overlap_min] || $overlap < $overlap_min} {
            set overlap_min $overlap
            set overlap_min_pair [list $code $next]
        }
    }
    if {![info exists overlap_min]} {
        error "tune_figures: no pair of adjacent codes reaches the band $band_low to $band_high Hz"
    }

    return [dict create f_low $f_low f_low_code $f_low_code f_high $f_high f_high_code $f_high_code \
        kvco_min $kvco_min kvco_min_code $kvco_min_code kvco_max $kvco_max kvco_max_code $kvco_max_code \
        overlap_min $overlap_min overlap_min_pair $overlap_min_pair]
}

# start-up

proc measure::growth_rate {envelope args} {
    set chosen [options growth_rate $args {-from {} -to {}}]
    set from [start_time growth_rate [dict get $chosen -from]]
    set to [dict get $chosen -to]
    set to [expr {$to eq {} ? Inf : [need_finite growth_rate "end time" $to]}]
    need_envelope growth_rate $envelope

    set points {}
    foreach {time amplitude} $envelope {
        if {$time < $from || $time > $to} {
            continue
        }
        if {$amplitude <= 0} {
            error "growth_rate: amplitude $amplitude at $time s is not above zero"
        }
        lappend points $time [expr {log($amplitude)}]
    }
    set count [expr {[llength $points] / 2}]
    if {$count < 4} {
        error "growth_rate: needs at least 4 envelope points in the window, found $count"
    }

    set mean_time [expr {double([+ {*}[lmap {time logarithm} $points {set time}]]) / $count}]
    set mean_logarithm [expr {[+ {*}[lmap {time logarithm} $points {set logarithm}]] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach {time logarithm} $points {
        set covariance [expr {$covariance + ($time - $mean_time) * ($logarithm - $mean_logarithm)}]
        set variance [expr {$variance + ($time - $mean_time) ** 2}]
    }
    return [expr {$covariance / $variance}]
}

proc measure::loop_gain {sigma_active sigma_passive} {
    need_finite loop_gain "active rate" $sigma_active
    need_finite loop_gain "passive rate" $sigma_passive
    if {$sigma_passive >= 0} {
        error "loop_gain: passive rate $sigma_passive 1/s is not negative, the tank with the pair off must decay"
    }
    return [expr {1.0 + double($sigma_active) / abs($sigma_passive)}]
}

package provide measure 0.1
