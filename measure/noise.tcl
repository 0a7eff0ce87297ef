namespace eval measure {
    variable boltzmann 1.380649e-23
}

# periods and their jitter

proc measure::period_list {procedure crossings} {
    need_series $procedure $crossings
    return [lmap earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        expr {double($later - $earlier)}
    }]
}

proc measure::periods {crossings} {
    period_list periods $crossings
}

proc measure::period_jitter {crossings} {
    set periods [period_list period_jitter $crossings]
    set count [llength $periods]
    if {$count < 100} {
        error "period_jitter: needs at least 100 periods, found $count"
    }
    set mean [expr {[+ {*}$periods] / $count}]
    set squares 0.0
    foreach period $periods {
        set squares [expr {$squares + ($period - $mean) ** 2}]
    }
    set variance [expr {$squares / ($count - 1)}]
    return [dict create count $count period $mean frequency [expr {1.0 / $mean}] \
        variance $variance c [expr {$variance / $mean}]]
}

proc measure::jitter_level {c frequency offset} {
    need_positive jitter_level c $c
    need_positive jitter_level frequency $frequency
    need_positive jitter_level offset $offset
    set corner [expr {acos(-1) * $frequency ** 2 * $c}]
    if {$offset < 100 * $corner} {
        error "jitter_level: offset $offset Hz is within 100 times the Lorentzian corner of [format %.4g $corner] Hz"
    }
    return [expr {10 * log10($frequency ** 2 * $c / $offset ** 2)}]
}

# fourier transform

# twiddle factors and the bit-reversed order, once for each length
proc measure::fourier_tables {count} {
    variable fourier_tables
    if {![info exists fourier_tables($count)]} {
        set pi [expr {acos(-1)}]
        set cosines {}
        set sines {}
        for {set k 0} {$k < $count / 2} {incr k} {
            lappend cosines [expr {cos(2 * $pi * $k / $count)}]
            lappend sines [expr {-sin(2 * $pi * $k / $count)}]
        }
        set order {0}
        for {set size 1} {$size < $count} {incr size $size} {
            set order [concat [lmap i $order {expr {2 * $i}}] [lmap i $order {expr {2 * $i + 1}}]]
        }
        set fourier_tables($count) [list $cosines $sines $order]
    }
    return $fourier_tables($count)
}

# radix 2 in place, the length a power of two that the caller has checked
proc measure::fourier {real imaginary} {
    set count [llength $real]
    lassign [fourier_tables $count] cosines sines order
    set re [lmap i $order {lindex $real $i}]
    set im [lmap i $order {lindex $imaginary $i}]

    for {set half 1} {$half < $count} {set half $span} {
        set span [expr {2 * $half}]
        set stride [expr {$count / $span}]
        for {set k 0} {$k < $half} {incr k} {
            set c [lindex $cosines [expr {$k * $stride}]]
            set s [lindex $sines [expr {$k * $stride}]]
            for {set i $k} {$i < $count} {incr i $span} {
                set j [expr {$i + $half}]
                set xr [lindex $re $j]
                set xi [lindex $im $j]
                set tr [expr {$c * $xr - $s * $xi}]
                set ti [expr {$c * $xi + $s * $xr}]
                set ur [lindex $re $i]
                set ui [lindex $im $i]
                lset re $j [expr {$ur - $tr}]
                lset im $j [expr {$ui - $ti}]
                lset re $i [expr {$ur + $tr}]
                lset im $i [expr {$ui + $ti}]
            }
        }
    }
    return [list $re $im]
}

proc measure::power_of_two {value} {
    expr {[string is entier -strict $value] && $value >= 1 && ($value & ($value - 1)) == 0}
}

proc measure::need_values {procedure values} {
    set index 0
    foreach value $values {
        if {![finite $value]} {
            error "$procedure: value '$value' at sample $index is not a finite number"
        }
        incr index
    }
}

proc measure::fft {values} {
    set count [llength $values]
    if {![power_of_two $count]} {
        error "fft: $count values are not a power of two"
    }
    need_values fft $values

    lassign [fourier $values [lrepeat $count 0.0]] real imaginary
    set result {}
    foreach re $real im $imaginary {
        lappend result $re $im
    }
    return $result
}

# welch spectrum

proc measure::need_segment {procedure noun count segment} {
    if {![power_of_two $segment] || $segment < 16} {
        error "$procedure: segment '$segment' is not a power of two from 16"
    }
    if {$segment > $count} {
        error "$procedure: segment of $segment is longer than the $count $noun"
    }
    set segments [expr {($count - $segment) / ($segment / 2) + 1}]
    if {$segments < 2} {
        error "$procedure: $count $noun hold 1 segment of $segment, needs at least 2"
    }
    return $segments
}

# two segments go through one transform, the first as the real part and the second as the imaginary
proc measure::welch_density {values rate segment segments} {
    set pi [expr {acos(-1)}]
    set half [expr {$segment / 2}]
    set window {}
    for {set n 0} {$n < $segment} {incr n} {
        lappend window [expr {0.5 - 0.5 * cos(2 * $pi * $n / $segment)}]
    }
    set window_power [+ {*}[lmap weight $window {expr {$weight ** 2}}]]

    set powers [lrepeat $half 0.0]
    for {set index 0} {$index < $segments} {incr index 2} {
        set parts {}
        foreach number [list $index [expr {$index + 1}]] {
            if {$number >= $segments} {
                lappend parts [lrepeat $segment 0.0]
                continue
            }
            set start [expr {$number * $half}]
            set slice [lrange $values $start [expr {$start + $segment - 1}]]
            set mean [expr {double([+ {*}$slice]) / $segment}]
            lappend parts [lmap value $slice weight $window {expr {($value - $mean) * $weight}}]
        }
        lassign [fourier {*}$parts] re im

        # the two segments' powers at bin k add up to (|Z(k)|^2 + |Z(N - k)|^2) / 2
        set next {}
        for {set k 1} {$k <= $half} {incr k} {
            set mirror [expr {$segment - $k}]
            lappend next [expr {[lindex $powers $k-1] + ([lindex $re $k] ** 2 + [lindex $im $k] ** 2
                + [lindex $re $mirror] ** 2 + [lindex $im $mirror] ** 2) / 2.0}]
        }
        set powers $next
    }

    # the mean taken out of each segment leaks through the window into the first bin, which reads
    # 5/6 of a white density. The bin at rate / 2 is doubled like the others, so that it reads as a density.
    set scale [expr {2.0 / ($segments * $rate * $window_power)}]
    set spectrum {}
    set k 1
    foreach power $powers {
        lappend spectrum [expr {double($k) * $rate / $segment}] [expr {$power * $scale}]
        incr k
    }
    return $spectrum
}

proc measure::welch {values rate segment} {
    need_positive welch rate $rate
    set segments [need_segment welch values [llength $values] $segment]
    need_values welch $values
    return [welch_density $values $rate $segment $segments]
}

# phase from crossing times

# the least-squares line t = start + period n
proc measure::timing_fit {crossings} {
    set count [llength $crossings]
    set middle [expr {($count - 1) / 2.0}]
    set first [lindex $crossings 0]
    set sum 0.0
    set n 0
    foreach time $crossings {
        set sum [expr {$sum + ($n - $middle) * ($time - $first)}]
        incr n
    }
    set period [expr {12.0 * $sum / ($count * ($count ** 2 - 1.0))}]
    set mean [expr {double([+ {*}$crossings]) / $count}]
    return [list [expr {$mean - $period * $middle}] $period]
}

proc measure::phase_spectrum {crossings segment} {
    need_series phase_spectrum $crossings
    set segments [need_segment phase_spectrum "phase steps" [expr {[llength $crossings] - 1}] $segment]
    set period [lindex [timing_fit $crossings] 1]
    set frequency [expr {1.0 / $period}]
    set pi [expr {acos(-1)}]

    # the first difference of the phase 2 pi f0 e_n, taken from the periods
    set steps [lmap earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        expr {2 * $pi * $frequency * ($later - $earlier - $period)}
    }]

    set spectrum {}
    foreach {offset density} [welch_density $steps $frequency $segment $segments] {
        set density [expr {$density / (4 * sin($pi * $offset / $frequency) ** 2)}]
        if {$density <= 0} {
            error "phase_spectrum: no phase noise at [format %.6g $offset] Hz"
        }
        lappend spectrum $offset [expr {10 * log10($density / 2)}]
    }
    return [dict create frequency $frequency spectrum $spectrum]
}

# spectra in dB

proc measure::need_spectrum {procedure spectrum} {
    if {[llength $spectrum] % 2 != 0} {
        error "$procedure: spectrum of [llength $spectrum] numbers is not frequency level pairs"
    }
    if {[llength $spectrum] == 0} {
        error "$procedure: spectrum holds no bins"
    }
    foreach {frequency level} $spectrum {
        need_positive $procedure "bin frequency" $frequency
        need_finite $procedure "level at $frequency Hz" $level
        if {[info exists previous] && $frequency <= $previous} {
            error "$procedure: bin frequency $frequency does not increase on $previous"
        }
        set previous $frequency
    }
}

proc measure::need_band {procedure low high} {
    need_positive $procedure "low end" $low
    need_positive $procedure "high end" $high
    if {$high <= $low} {
        error "$procedure: band $low to $high Hz is empty"
    }
}

proc measure::band_bins {spectrum low high} {
    lmap {frequency level} $spectrum {
        expr {$frequency >= $low && $frequency <= $high ? [list $frequency $level] : [continue]}
    }
}

# L at the band's geometric centre, each bin moved there along -20 dB/decade
proc measure::band_level {spectrum low high} {
    need_spectrum band_level $spectrum
    need_band band_level $low $high
    set bins [band_bins $spectrum $low $high]
    if {[llength $bins] == 0} {
        error "band_level: no bin from $low to $high Hz"
    }
    set centre [expr {sqrt(double($low) * $high)}]
    set top [max {*}[lmap bin $bins {lindex $bin 1}]]
    set sum 0.0
    foreach bin $bins {
        lassign $bin frequency level
        set sum [expr {$sum + 10 ** (($level - $top) / 10.0) * ($frequency / $centre) ** 2}]
    }
    return [expr {$top + 10 * log10($sum / [llength $bins])}]
}

proc measure::slope {spectrum low high} {
    need_spectrum slope $spectrum
    need_band slope $low $high
    set bins [band_bins $spectrum $low $high]
    set count [llength $bins]
    if {$count < 3} {
        error "slope: needs at least 3 bins from $low to $high Hz, found $count"
    }
    set decades [lmap bin $bins {expr {log10([lindex $bin 0])}}]
    set levels [lmap bin $bins {lindex $bin 1}]
    return [line_slope $decades $levels]
}

proc measure::line_slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {double([+ {*}$xs]) / $count}]
    set mean_y [expr {double([+ {*}$ys]) / $count}]
    set covariance 0.0
    set variance 0.0
    foreach x $xs y $ys {
        set covariance [expr {$covariance + ($x - $mean_x) * ($y - $mean_y)}]
        set variance [expr {$variance + ($x - $mean_x) ** 2}]
    }
    return [expr {$covariance / $variance}]
}

# leeson fit

proc measure::leeson_shape {frequency q_loaded offset} {
    expr {10 * log10(1 + ($frequency / (2.0 * $q_loaded * $offset)) ** 2)}
}

proc measure::leeson_fit {spectrum frequency q_loaded low high} {
    need_spectrum leeson_fit $spectrum
    need_positive leeson_fit frequency $frequency
    need_positive leeson_fit "loaded Q" $q_loaded
    need_band leeson_fit $low $high
    set bins [band_bins $spectrum $low $high]
    if {[llength $bins] == 0} {
        error "leeson_fit: no bin from $low to $high Hz"
    }

    set residuals [lmap bin $bins {
        lassign $bin offset measured
        expr {$measured - [leeson_shape $frequency $q_loaded $offset]}
    }]
    set level [expr {[+ {*}$residuals] / [llength $residuals]}]
    set deviation [max {*}[lmap residual $residuals {expr {abs($residual - $level)}}]]
    return [dict create level $level deviation $deviation \
        at [expr {$level + [leeson_shape $frequency $q_loaded 1e6]}]]
}

proc measure::leeson_factor {level power temperature} {
    variable boltzmann
    need_finite leeson_factor level $level
    need_positive leeson_factor power $power
    need_positive leeson_factor temperature $temperature
    return [expr {$level - 10 * log10(2 * $boltzmann * $temperature / $power)}]
}

# a tone on the phase

# a real system through the complex solver, with its own message
proc measure::solve_linear {procedure matrix vector} {
    set complex_matrix [lmap row $matrix {lmap value $row {list $value 0.0}}]
    set complex_vector [lmap value $vector {list $value 0.0}]
    try {
        set solution [complex_solve $complex_matrix $complex_vector 1e-12]
    } trap {MEASURE SINGULAR} {} {
        error "$procedure: the fit is singular"
    }
    lmap value $solution {lindex $value 0}
}

proc measure::tone_deviation {crossings tone} {
    need_series tone_deviation $crossings
    need_positive tone_deviation tone $tone
    set first [lindex $crossings 0]
    set span [expr {[lindex $crossings end] - $first}]
    set cycles [expr {$tone * $span}]
    if {$cycles < 3} {
        error "tone_deviation: the record of [format %.4g $span] s holds [format %.4g $cycles] periods of the $tone Hz tone, needs at least 3"
    }
    lassign [timing_fit $crossings] start period
    set frequency [expr {1.0 / $period}]
    if {$tone >= $frequency / 2} {
        error "tone_deviation: tone $tone Hz is not below half the oscillation frequency of [format %.6g $frequency] Hz"
    }

    # time scaled to -1 to 1 keeps the normal equations well conditioned
    set pi [expr {acos(-1)}]
    set middle [expr {$first + $span / 2.0}]
    set matrix [lrepeat 4 [lrepeat 4 0.0]]
    set vector [lrepeat 4 0.0]
    set n 0
    foreach time $crossings {
        set phase [expr {2 * $pi * $frequency * ($time - $start - $period * $n)}]
        set angle [expr {2 * $pi * $tone * ($time - $first)}]
        set basis [list 1.0 [expr {2 * ($time - $middle) / $span}] [expr {cos($angle)}] [expr {sin($angle)}]]
        for {set row 0} {$row < 4} {incr row} {
            set b [lindex $basis $row]
            for {set column 0} {$column < 4} {incr column} {
                lset matrix $row $column [expr {[lindex $matrix $row $column] + $b * [lindex $basis $column]}]
            }
            lset vector $row [expr {[lindex $vector $row] + $b * $phase}]
        }
        incr n
    }
    lassign [lrange [solve_linear tone_deviation $matrix $vector] 2 3] u v
    return [expr {hypot($u, $v) * $tone}]
}

# sensitivity and low-offset sources

proc measure::sensitivity {steps frequencies} {
    if {[llength $steps] != [llength $frequencies]} {
        error "sensitivity: [llength $steps] steps but [llength $frequencies] frequencies"
    }
    if {[llength $steps] < 2} {
        error "sensitivity: needs at least 2 points, found [llength $steps]"
    }
    foreach step $steps frequency $frequencies {
        need_finite sensitivity step $step
        need_finite sensitivity frequency $frequency
    }

    # steps equal but for rounding would give a slope of rounding alone
    set span [expr {[max {*}$steps] - [min {*}$steps]}]
    if {$span <= 1e-9 * [max {*}[lmap step $steps {expr {abs($step)}}]]} {
        error "sensitivity: all steps are [lindex $steps 0]"
    }
    return [line_slope $steps $frequencies]
}

proc measure::low_offset_level {sensitivity density offset} {
    need_finite low_offset_level sensitivity $sensitivity
    need_finite low_offset_level density $density
    need_positive low_offset_level offset $offset
    if {$sensitivity == 0} {
        error "low_offset_level: sensitivity is zero, a source that moves no frequency must be looked at"
    }
    if {$density <= 0} {
        error "low_offset_level: density $density is not above zero"
    }
    return [expr {10 * log10(($sensitivity * $density) ** 2 / (2.0 * $offset ** 2))}]
}

# the largest level is taken out first, so that very low levels do not underflow to zero
proc measure::level_sum {levels} {
    if {[llength $levels] == 0} {
        error "level_sum: no levels"
    }
    foreach level $levels {
        need_finite level_sum level $level
    }
    set top [max {*}$levels]
    set sum 0.0
    foreach level $levels {
        set sum [expr {$sum + 10 ** (($level - $top) / 10.0)}]
    }
    return [expr {$top + 10 * log10($sum)}]
}

proc measure::normalised {level frequency target} {
    need_finite normalised level $level
    need_positive normalised frequency $frequency
    need_positive normalised target $target
    return [expr {$level + 20 * log10(double($target) / $frequency)}]
}
