namespace import ::tcltest::*

# gaussian samples by box-muller on rand(), from a fixed seed
proc gaussian_samples {count seed} {
    expr {srand($seed)}
    set pi [expr {acos(-1)}]
    set samples {}
    while {[llength $samples] < $count} {
        set radius [expr {sqrt(-2 * log(rand()))}]
        set angle [expr {2 * $pi * rand()}]
        lappend samples [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    return [lrange $samples 0 $count-1]
}

# crossings t_n = n T0 + the sum of n period errors of standard deviation sigma
proc walk_crossings {frequency sigma periods seed} {
    set period [expr {1.0 / $frequency}]
    set sum 0.0
    set crossings {0.0}
    set n 0
    foreach sample [gaussian_samples $periods $seed] {
        incr n
        set sum [expr {$sum + $sigma * $sample}]
        lappend crossings [expr {$n * $period + $sum}]
    }
    return $crossings
}

# rising zeros of sin(2 pi carrier t + beta sin(2 pi tone t)), where the phase reaches 2 pi n
proc tone_crossings {carrier tone beta duration} {
    set pi [expr {acos(-1)}]
    set crossings {}
    for {set n 1} {$n <= $carrier * $duration} {incr n} {
        set t [expr {$n / $carrier}]
        foreach iteration {1 2 3} {
            set t [expr {$t - ($carrier * $t + $beta / (2 * $pi) * sin(2 * $pi * $tone * $t) - $n)
                / ($carrier + $beta * $tone * cos(2 * $pi * $tone * $t))}]
        }
        lappend crossings $t
    }
    return $crossings
}

# L = A + 10 log10(1 + (f0 / (2 Q df))^2) on 41 bins from 100 kHz to 10 MHz
proc leeson_spectrum {level frequency q_loaded} {
    set spectrum {}
    for {set k 0} {$k <= 40} {incr k} {
        set offset [expr {1e5 * 10 ** ($k / 20.0)}]
        lappend spectrum $offset [expr {$level + 10 * log10(1 + ($frequency / (2.0 * $q_loaded * $offset)) ** 2)}]
    }
    return $spectrum
}

# 40 fs of period jitter at 1.82 GHz gives c = sigma^2 / T0 = 2.91e-18 s and L(1 MHz) = -110.2 dBc/Hz
set walk_frequency 1.82e9
set walk_sigma 40e-15
set walk_periods 524288
set walk_c [expr {$walk_sigma ** 2 * $walk_frequency}]
set walk_level [expr {10 * log10($walk_frequency ** 2 * $walk_c / 1e6 ** 2)}]

# one walk and its spectrum for all tests that read them
proc walk {} {
    global walk_frequency walk_sigma walk_periods walk_data
    if {![info exists walk_data]} {
        set crossings [walk_crossings $walk_frequency $walk_sigma $walk_periods 1]
        set walk_data [dict create crossings $crossings jitter [measure::period_jitter $crossings] \
            spectrum [dict get [measure::phase_spectrum $crossings 8192] spectrum]]
    }
    return $walk_data
}

# periods

test periods-hand {three periods of a hand series} -body {
    lmap period [measure::periods {0 1e-9 2.5e-9 2.6e-9}] {format %.6g $period}
} -result {1e-09 1.5e-09 1e-10}

test periods-text {a crossing time that is text} -body {
    measure::periods {0 1e-9 fast 3e-9}
} -returnCodes error -result {periods: time 'fast' at sample 2 is not a finite number}

test periods-decreasing {crossing times that fall} -body {
    measure::periods {0 2e-9 1e-9}
} -returnCodes error -result {periods: time 1e-9 at sample 2 does not increase on 2e-9}

test periods-empty {no crossings} -body {
    measure::periods {}
} -returnCodes error -result {periods: needs at least 2 samples, found 0}

# each procedure that reads crossings names itself
test crossings-garbled-names {a text, a falling and an empty crossing list} -body {
    set names {}
    foreach call {period_jitter {phase_spectrum 16} {tone_deviation 1e6}} {
        foreach crossings {{0 1e-9 x} {0 2e-9 1e-9} {}} {
            catch {measure::[lindex $call 0] $crossings {*}[lrange $call 1 end]} message
            lappend names [lindex [split $message :] 0]
        }
    }
    return $names
} -result {period_jitter period_jitter period_jitter phase_spectrum phase_spectrum phase_spectrum tone_deviation tone_deviation tone_deviation}

# period jitter

# periods of 550 ps alternately 1 ps long and short: variance 100 (1 ps)^2 / 99
test period-jitter-hand {100 alternating periods} -body {
    set crossings {0.0}
    for {set k 0} {$k < 100} {incr k} {
        lappend crossings [expr {[lindex $crossings end] + 550e-12 + ($k % 2 ? -1e-12 : 1e-12)}]
    }
    set jitter [measure::period_jitter $crossings]
    list [dict get $jitter count] [close_to [dict get $jitter period] 550e-12 1e-9] \
        [close_to [dict get $jitter frequency] [expr {1 / 550e-12}] 1e-9] \
        [close_to [dict get $jitter variance] [expr {100 * 1e-12 ** 2 / 99}] 1e-6] \
        [close_to [dict get $jitter c] [expr {100 * 1e-12 ** 2 / 99 / 550e-12}] 1e-6]
} -result {100 1 1 1 1}

test period-jitter-99 {99 periods} -body {
    measure::period_jitter [lrange [dict get [walk] crossings] 0 99]
} -returnCodes error -result {period_jitter: needs at least 100 periods, found 99}

test period-jitter-100 {100 periods} -body {
    dict get [measure::period_jitter [lrange [dict get [walk] crossings] 0 100]] count
} -result 100

# the sample variance of N periods scatters by sqrt(2 / N), 0.2 %, so three times that is allowed
test jitter-walk-c {the diffusion constant of a random walk} -body {
    set jitter [dict get [walk] jitter]
    list [dict get $jitter count] [close_to [dict get $jitter c] $walk_c [expr {3 * sqrt(2.0 / $walk_periods)}]]
} -result {524288 1}

# the same three standard deviations of c, in dB
test jitter-walk-level {L(1 MHz) from the period jitter of the walk} -body {
    set jitter [dict get [walk] jitter]
    set level [measure::jitter_level [dict get $jitter c] [dict get $jitter frequency] 1e6]
    expr {abs($level - $walk_level) <= 10 * log10(1 + 3 * sqrt(2.0 / $walk_periods))}
} -result 1

test jitter-level-hand {c of 3e-18 s at 1.82 GHz and 1 MHz} -body {
    close_to [measure::jitter_level 3e-18 1.82e9 1e6] [expr {10 * log10(1.82e9 ** 2 * 3e-18 / 1e6 ** 2)}] 1e-12
} -result 1

# the corner pi f0^2 c is 31.2 Hz, so the limit is 3.12 kHz
test jitter-level-inside {an offset just inside 100 times the Lorentzian corner} -body {
    measure::jitter_level 3e-18 1.82e9 [expr {0.999 * 100 * acos(-1) * 1.82e9 ** 2 * 3e-18}]
} -returnCodes error -match glob -result {jitter_level: offset 3118.* Hz is within 100 times the Lorentzian corner of 31.22 Hz}

test jitter-level-outside {an offset just outside 100 times the Lorentzian corner} -body {
    format %.4f [measure::jitter_level 3e-18 1.82e9 [expr {1.001 * 100 * acos(-1) * 1.82e9 ** 2 * 3e-18}]]
} -result [format %.4f [expr {-10 * log10(acos(-1) ** 2 * 1e4 * 1.82e9 ** 2 * 3e-18 * 1.001 ** 2)}]]

test jitter-level-garbled {a c of zero and an offset that is text} -body {
    list [catch {measure::jitter_level 0 1.82e9 1e6} message] $message \
        [catch {measure::jitter_level 3e-18 1.82e9 1MHz} message] $message
} -result {1 {jitter_level: c 0 is not above zero} 1 {jitter_level: offset '1MHz' is not a finite number}}

# phase spectrum of the walk

# a 450 kHz band over 288 us holds about 130 independent estimates, so the level scatters by
# about 4.3 / sqrt(130) = 0.4 dB
test phase-walk-band {L at 0.8 to 1.25 MHz against the hand value at 1 MHz} -body {
    expr {abs([measure::band_level [dict get [walk] spectrum] 0.8e6 1.25e6] - $walk_level) <= 1.0}
} -result 1

# each of the twelve bins from 300 kHz to 3 MHz averages 127 segments and scatters by about 0.4 dB,
# so the slope scatters by about 0.6 dB/decade
test phase-walk-slope {the slope from 300 kHz to 3 MHz} -body {
    expr {abs([measure::slope [dict get [walk] spectrum] 0.3e6 3e6] + 20) <= 2.0}
} -result 1

test phase-walk-bins {bins of the walk's spectrum} -body {
    set spectrum [dict get [walk] spectrum]
    list [expr {[llength $spectrum] / 2}] [close_to [lindex $spectrum 0] [expr {$walk_frequency / 8192}] 1e-6] \
        [close_to [lindex $spectrum end-1] [expr {$walk_frequency / 2}] 1e-6]
} -result {4096 1 1}

test phase-spectrum-short {phase steps for one segment and a half less one} -body {
    measure::phase_spectrum [lrange [dict get [walk] crossings] 0 23] 16
} -returnCodes error -result {phase_spectrum: 23 phase steps hold 1 segment of 16, needs at least 2}

test phase-spectrum-enough {phase steps for one segment and a half} -body {
    set spectrum [dict get [measure::phase_spectrum [lrange [dict get [walk] crossings] 0 24] 16] spectrum]
    expr {[llength $spectrum] / 2}
} -result 8

# fft

test fft-hand {the transform of 1 2 3 4} -body {
    lmap value [measure::fft {1 2 3 4}] hand {10 0 -2 2 -2 0 -2 -2} {expr {abs($value - $hand) < 1e-12}}
} -result {1 1 1 1 1 1 1 1}

test fft-length {three values} -body {
    measure::fft {1 2 3}
} -returnCodes error -result {fft: 3 values are not a power of two}

# welch

# 128 bins over 127 segments: the mean scatters by about sqrt(2 / (128 * 127)), 1.1 %, so 5 % is over four times that
test welch-white {white noise of 0.3 rms at 1 MHz reads 2 s^2 / rate} -body {
    set values [lmap sample [gaussian_samples 16384 2] {expr {0.3 * $sample}}]
    set spectrum [measure::welch $values 1e6 256]
    set densities [lmap {frequency density} $spectrum {set density}]
    list [llength $densities] [lindex $spectrum 0] [lindex $spectrum end-1] \
        [close_to [expr {[tcl::mathop::+ {*}$densities] / [llength $densities]}] [expr {2 * 0.3 ** 2 / 1e6}] 0.05]
} -result {128 3906.25 500000.0 1}

test welch-segment-power {a segment of 24} -body {
    measure::welch [lrepeat 64 1.0] 1e6 24
} -returnCodes error -result {welch: segment '24' is not a power of two from 16}

test welch-segment-small {a segment of 8} -body {
    measure::welch [lrepeat 64 1.0] 1e6 8
} -returnCodes error -result {welch: segment '8' is not a power of two from 16}

test welch-segment-16 {a segment of 16} -body {
    llength [measure::welch [gaussian_samples 24 3] 1e6 16]
} -result 16

test welch-one-segment {23 values for a segment of 16} -body {
    measure::welch [gaussian_samples 23 3] 1e6 16
} -returnCodes error -result {welch: 23 values hold 1 segment of 16, needs at least 2}

test welch-segment-long {a segment longer than the values} -body {
    measure::welch [gaussian_samples 23 3] 1e6 32
} -returnCodes error -result {welch: segment of 32 is longer than the 23 values}

test welch-garbled {a value that is nan} -body {
    measure::welch [lreplace [gaussian_samples 24 3] 5 5 nan] 1e6 16
} -returnCodes error -result {welch: value 'nan' at sample 5 is not a finite number}

# band level and slope

# bins at 1 and 2 MHz moved to 1.414 MHz: 1e-10 / 2 and 1e-11 * 2
test band-level-hand {two bins of a band} -body {
    close_to [measure::band_level {0.5e6 -90 1e6 -100 2e6 -110 3e6 -80} 1e6 2e6] \
        [expr {10 * log10((1e-10 / 2 + 1e-11 * 2) / 2)}] 1e-12
} -result 1

test band-level-reversed {the same spectrum in decreasing frequency} -body {
    measure::band_level {3e6 -80 2e6 -110 1e6 -100 0.5e6 -90} 1e6 2e6
} -returnCodes error -result {band_level: bin frequency 2e6 does not increase on 3e6}

test band-level-empty {a band between two bins} -body {
    measure::band_level {1e6 -100 2e6 -110} 1.2e6 1.8e6
} -returnCodes error -result {band_level: no bin from 1.2e6 to 1.8e6 Hz}

test band-level-odd {a spectrum of three numbers} -body {
    measure::band_level {1e6 -100 2e6} 1e6 2e6
} -returnCodes error -result {band_level: spectrum of 3 numbers is not frequency level pairs}

# levels 0, -20 and -30 at 0.1, 1 and 10 MHz fall by (-30 - 0) / 2 a decade
test slope-hand {three bins over two decades} -body {
    close_to [measure::slope {1e5 0 1e6 -20 1e7 -30} 1e5 1e7] [expr {(-30 - 0) / 2.0}] 1e-12
} -result 1

test slope-two {two bins in the band} -body {
    measure::slope {1e5 0 1e6 -20 1e7 -30} 1e5 5e6
} -returnCodes error -result {slope: needs at least 3 bins from 1e5 to 5e6 Hz, found 2}

test slope-odd {a spectrum of five numbers} -body {
    measure::slope {1e5 0 1e6 -20 1e7} 1e5 1e7
} -returnCodes error -result {slope: spectrum of 5 numbers is not frequency level pairs}

# leeson fit

test leeson-hand {a spectrum made from the formula} -body {
    set fit [measure::leeson_fit [leeson_spectrum -150 1.82e9 6] 1.82e9 6 1e5 1e7]
    list [close_to [dict get $fit level] -150 [expr {0.01 / 150}]] [expr {[dict get $fit deviation] < 0.01}] \
        [close_to [dict get $fit at] [expr {-150 + 10 * log10(1 + (1.82e9 / (2 * 6 * 1e6)) ** 2)}] 1e-9]
} -result {1 1 1}

test leeson-raised {one bin raised by 3 dB} -body {
    set spectrum [leeson_spectrum -150 1.82e9 6]
    lset spectrum 41 [expr {[lindex $spectrum 41] + 3}]
    expr {[dict get [measure::leeson_fit $spectrum 1.82e9 6 1e5 1e7] deviation] > 2}
} -result 1

test leeson-orders {bins raised by 3 and 2 dB, and by 2 and 3 dB} -body {
    set deviations {}
    foreach {first second} {3 2 2 3} {
        set spectrum [leeson_spectrum -150 1.82e9 6]
        lset spectrum 21 [expr {[lindex $spectrum 21] + $first}]
        lset spectrum 61 [expr {[lindex $spectrum 61] + $second}]
        lappend deviations [format %.9f [dict get [measure::leeson_fit $spectrum 1.82e9 6 1e5 1e7] deviation]]
    }
    list [string equal {*}$deviations] [format %.6f [lindex $deviations 0]]
} -result [list 1 [format %.6f [expr {3 - 5 / 41.0}]]]

test leeson-odd {a spectrum of one number} -body {
    measure::leeson_fit {1e6} 1.82e9 6 1e5 1e7
} -returnCodes error -result {leeson_fit: spectrum of 1 numbers is not frequency level pairs}

test leeson-factor-hand {F of 10 dB at 1 mW and 300 K} -body {
    format %.9f [measure::leeson_factor [expr {10 * log10(2 * 10 * 1.380649e-23 * 300 / 1e-3)}] 1e-3 300]
} -result 10.000000000

test leeson-factor-garbled {a power of zero} -body {
    measure::leeson_factor -170 0 300
} -returnCodes error -result {leeson_factor: power 0 is not above zero}

# tone deviation

# beta = 0.05 rad on a 1 MHz tone is a peak deviation of 50 kHz
test tone-hand {a 1.82 GHz carrier with a 1 MHz tone of 50 kHz peak deviation} -body {
    close_to [measure::tone_deviation [tone_crossings 1.82e9 1e6 0.05 4e-6] 1e6] 50e3 0.01
} -result 1

test tone-short {2.9 periods of the tone} -body {
    measure::tone_deviation [tone_crossings 1.82e9 1e6 0.05 2.9e-6] 1e6
} -returnCodes error -match glob -result {tone_deviation: the record of * s holds 2.899 periods of the 1e6 Hz tone, needs at least 3}

test tone-long {3.1 periods of the tone} -body {
    close_to [measure::tone_deviation [tone_crossings 1.82e9 1e6 0.05 3.1e-6] 1e6] 50e3 0.01
} -result 1

test tone-fast {a tone above half the carrier} -body {
    measure::tone_deviation [tone_crossings 1e9 1e6 0.05 4e-6] 0.6e9
} -returnCodes error -match glob -result {tone_deviation: tone 0.6e9 Hz is not below half the oscillation frequency of * Hz}

# sensitivity and low-offset sources

# steps 0, 1 and 3 mV against 0, 2 and 3 kHz: 39 / 42 kHz per mV
test sensitivity-hand {three unequal steps} -body {
    close_to [measure::sensitivity {0 1e-3 3e-3} {1.82e9 1.820002e9 1.820003e9}] [expr {39 / 42.0 * 1e6}] 1e-6
} -result 1

test sensitivity-orders {the same points in both orders} -body {
    close_to [measure::sensitivity {0 1e-3 3e-3} {1.82e9 1.820002e9 1.820003e9}] \
        [measure::sensitivity {3e-3 1e-3 0} {1.820003e9 1.820002e9 1.82e9}] 1e-12
} -result 1

test sensitivity-equal {steps that are all equal} -body {
    measure::sensitivity {1e-3 1e-3} {1.82e9 1.820002e9}
} -returnCodes error -result {sensitivity: all steps are 1e-3}

test sensitivity-one {one point} -body {
    measure::sensitivity {1e-3} {1.82e9}
} -returnCodes error -result {sensitivity: needs at least 2 points, found 1}

test sensitivity-garbled {a frequency that is text, and lists of unequal length} -body {
    list [catch {measure::sensitivity {0 1e-3} {1.82e9 high}} message] $message \
        [catch {measure::sensitivity {0 1e-3 2e-3} {1.82e9 1.83e9}} message] $message
} -result {1 {sensitivity: frequency 'high' is not a finite number} 1 {sensitivity: 3 steps but 2 frequencies}}

test low-offset-hand {2 MHz/V and 10 nV per root hertz at 10 kHz} -body {
    close_to [measure::low_offset_level 2e6 10e-9 1e4] [expr {10 * log10((2e6 * 10e-9) ** 2 / (2 * 1e4 ** 2))}] 1e-12
} -result 1

test low-offset-zero {a source that moves no frequency, and one of no density} -body {
    list [catch {measure::low_offset_level 0 10e-9 1e4} message] $message \
        [catch {measure::low_offset_level 2e6 0 1e4} message] $message
} -result {1 {low_offset_level: sensitivity is zero, a source that moves no frequency must be looked at} 1 {low_offset_level: density 0 is not above zero}}

# sums and normalisation

test level-sum-hand {-100 and -110 dBc/Hz} -body {
    close_to [measure::level_sum {-100 -110}] [expr {10 * log10(1e-10 + 1e-11)}] 1e-12
} -result 1

test level-sum-orders {the same levels in both orders} -body {
    expr {[measure::level_sum {-100 -110}] == [measure::level_sum {-110 -100}]}
} -result 1

test level-sum-low {levels far below the range of a double} -body {
    close_to [measure::level_sum {-4000 -4010}] [expr {-4000 + 10 * log10(1.1)}] 1e-12
} -result 1

test level-sum-garbled {no levels, and a level that is text} -body {
    list [catch {measure::level_sum {}} message] $message \
        [catch {measure::level_sum {-100 low}} message] $message
} -result {1 {level_sum: no levels} 1 {level_sum: level 'low' is not a finite number}}

test normalised-hand {-120 dBc/Hz at 1.9 GHz moved to 1.82 GHz} -body {
    close_to [measure::normalised -120 1.9e9 1.82e9] [expr {-120 + 20 * log10(1.82 / 1.9)}] 1e-12
} -result 1

test normalised-garbled {a frequency of zero} -body {
    measure::normalised -120 0 1.82e9
} -returnCodes error -result {normalised: frequency 0 is not above zero}
