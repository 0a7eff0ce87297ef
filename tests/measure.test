namespace import ::tcltest::*

set measure_folder [file join $root build test_build measure]
file delete -force $measure_folder
file mkdir $measure_folder

proc measure_file {name text} {
    global measure_folder
    set path [file join $measure_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# samples of amplitude * exp(sigma t) * sin(2 pi f t + phase)
proc sine_samples {frequency samples_per_period periods args} {
    set options [dict merge {-amplitude 1.0 -sigma 0.0 -phase 0.3 -uneven 0.0} $args]
    set pi [expr {acos(-1)}]
    set step [expr {1.0 / ($frequency * $samples_per_period)}]
    set end [expr {$periods / double($frequency)}]
    set times {}
    set values {}
    set t 0.0
    set k 0
    while {$t <= $end} {
        lappend times $t
        lappend values [expr {[dict get $options -amplitude] * exp([dict get $options -sigma] * $t)
            * sin(2 * $pi * $frequency * $t + [dict get $options -phase])}]
        set t [expr {$t + $step * (1 + [dict get $options -uneven] * sin(0.7 * $k))}]
        incr k
    }
    return [list $times $values]
}

proc dft_magnitude {times values frequency} {
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    foreach t [lrange $times 0 end-1] next [lrange $times 1 end] v [lrange $values 0 end-1] {
        set weight [expr {$v * ($next - $t)}]
        set real [expr {$real + $weight * cos(2 * $pi * $frequency * $t)}]
        set imaginary [expr {$imaginary + $weight * sin(2 * $pi * $frequency * $t)}]
    }
    return [expr {hypot($real, $imaginary)}]
}

# a coarse grid from low to high, then a fine one around its peak
proc dft_peak {times values low high coarse fine} {
    set best_magnitude -1
    foreach {from to step} [list $low $high $coarse [expr {-$coarse}] $coarse $fine] {
        if {[info exists best]} {
            set from [expr {$best + $from}]
            set to [expr {$best + $to}]
        }
        for {set f $from} {$f <= $to} {set f [expr {$f + $step}]} {
            set magnitude [dft_magnitude $times $values $f]
            if {$magnitude > $best_magnitude} {
                set best_magnitude $magnitude
                set peak $f
            }
        }
        set best $peak
    }
    return $best
}

# the run of rlc_ring.sp, once for all tests that read it
proc ngspice_ring {} {
    global measure_folder root
    set data [file join $measure_folder rlc_ring.data]
    if {![file exists $data]} {
        set deck [file join $root tests cases rlc_ring.sp]
        exec sh -c {cd "$1" && ngspice -b "$2"} sh $measure_folder $deck 2>@1
    }
    return [measure::read_wrdata $data]
}

# the checks of the tune and startup benches, with a floor of 0.2 V for the planted cases
set bench_start 0.1e-6
set bench_window 0.3e-6
set bench_settle_limit 0.02
set bench_common_limit 0.10
set bench_floor 0.2

proc bench_checks {path} {
    global bench_start bench_window bench_settle_limit bench_common_limit bench_floor
    set data [measure::read_wrdata $path]
    set times [dict get $data time]
    set outp [dict get $data v(outp)]
    set outn [dict get $data v(outn)]
    set differential [measure::differential $outp $outn]
    set envelope [measure::envelope $times $differential -from $bench_start]
    set change [measure::settled $envelope $bench_window $bench_settle_limit]
    set amplitude [measure::amplitude_floor [lindex $envelope end] $bench_floor]
    set common [measure::common_mode $times $outp $outn $bench_common_limit -from $bench_start]
    return [list $change $amplitude $common]
}

# package

test measure-tclsh {the package loads in a plain tclsh} -body {
    exec tclsh << "lappend auto_path [list [file join $root measure]]; puts \[package require measure\]"
} -result 0.1

test show-format {a figure as name = value in the given format} -body {
    measure::show f_small_ghz 2.11234 %.4f
} -output "f_small_ghz = 2.1123\n"

# wrdata files

test wrdata-ngspice {a file written by ngspice's wrdata} -body {
    set data [ngspice_ring]
    set times [dict get $data time]
    list [dict keys $data] [expr {[llength $times] > 1000}] \
        [expr {[llength [dict get $data v(top)]] == [llength $times]}]
} -result {{time v(top) i(l1)} 1 1}

# f = sqrt(1 / LC - (1 / 2RC)^2) / 2 pi = 1.58956 GHz and sigma = -1 / 2RC = -5e8 1/s
test wrdata-ngspice-ring {the ngspice ring against the hand values of its frequency and decay} -body {
    set data [ngspice_ring]
    set times [dict get $data time]
    set values [dict get $data v(top)]
    set frequency [measure::frequency $times $values 10]
    set sigma [measure::growth_rate [measure::envelope $times $values]]
    set hand [expr {sqrt(1 / (10e-9 * 1e-12) - (1 / (2 * 1e3 * 1e-12)) ** 2) / (2 * acos(-1))}]
    list [close_to $frequency $hand 1e-3] [close_to $sigma -5e8 0.01]
} -result {1 1}

test wrdata-hand {comments, a header and three rows} -body {
    measure::read_wrdata [measure_file hand.data "* written by hand\n time v(a) v(b) \n 0 1e-3 -2\n1e-9 2.5e-3 -2.5\n\n2e-9 -1 +3\n"]
} -result {time {0.0 1e-9 2e-9} v(a) {0.001 0.0025 -1.0} v(b) {-2.0 -2.5 3.0}}

test wrdata-missing {a file that is not there} -body {
    measure::read_wrdata [file join $measure_folder nothing.data]
} -returnCodes error -match glob -result {read_wrdata: cannot read '*nothing.data': *}

test wrdata-unreadable {a folder in place of a file} -body {
    measure::read_wrdata $measure_folder
} -returnCodes error -match glob -result {read_wrdata: cannot read '*measure': *}

test wrdata-empty {an empty file} -body {
    measure::read_wrdata [measure_file empty.data ""]
} -returnCodes error -match glob -result {read_wrdata: '*empty.data' is empty}

test wrdata-no-header {rows without a header} -body {
    measure::read_wrdata [measure_file bare.data "0 1\n1 2\n"]
} -returnCodes error -match glob -result {read_wrdata: '*bare.data' has no header, line 1 holds the number 0}

test wrdata-comments-only {comments and nothing else} -body {
    measure::read_wrdata [measure_file comments.data "* one\n* two\n"]
} -returnCodes error -match glob -result {read_wrdata: '*comments.data' has no header, only comments}

test wrdata-garbled {a file of arbitrary bytes} -body {
    set seed 12345
    set bytes {}
    for {set i 0} {$i < 512} {incr i} {
        set seed [expr {($seed * 1103515245 + 12345) % 2147483648}]
        append bytes [binary format c [expr {($seed >> 16) & 255}]]
    }
    set path [file join $measure_folder garbled.data]
    set channel [open $path wb]
    puts -nonewline $channel $bytes
    close $channel
    measure::read_wrdata $path
} -returnCodes error -match glob -result {read_wrdata: '*garbled.data' *}

test wrdata-ragged {a row one field short} -body {
    measure::read_wrdata [measure_file ragged.data "time v(a) v(b)\n0 1 2\n1e-9 1\n2e-9 1 2\n"]
} -returnCodes error -match glob -result {read_wrdata: '*ragged.data' line 3 has 2 fields, the header has 3}

test wrdata-text {a field that is text} -body {
    measure::read_wrdata [measure_file text.data "time v(a)\n0 1\n1e-9 high\n"]
} -returnCodes error -match glob -result {read_wrdata: '*text.data' line 3 field 'high' is not a finite number}

test wrdata-nan {a field that is nan} -body {
    measure::read_wrdata [measure_file nan.data "time v(a)\n0 1\n1e-9 nan\n"]
} -returnCodes error -match glob -result {*line 3 field 'nan' is not a finite number}

test wrdata-inf {a field that is -inf} -body {
    measure::read_wrdata [measure_file inf.data "time v(a)\n0 1\n1e-9 -inf\n"]
} -returnCodes error -match glob -result {*line 3 field '-inf' is not a finite number}

test wrdata-overflow {a field beyond the range of a double} -body {
    measure::read_wrdata [measure_file overflow.data "time v(a)\n0 1\n1e-9 1e400\n"]
} -returnCodes error -match glob -result {*line 3 field '1e400' is not a finite number}

test wrdata-one-row {a header and one row} -body {
    measure::read_wrdata [measure_file one.data "time v(a)\n0 1\n"]
} -returnCodes error -match glob -result {read_wrdata: '*one.data' needs at least 2 rows of data, found 1}

test wrdata-two-rows {a header and two rows} -body {
    measure::read_wrdata [measure_file two.data "time v(a)\n0 1\n1e-9 2\n"]
} -result {time {0.0 1e-9} v(a) {1.0 2.0}}

test wrdata-time-repeated {a time that repeats} -body {
    measure::read_wrdata [measure_file repeated.data "time v(a)\n0 1\n1e-9 2\n1e-9 3\n"]
} -returnCodes error -match glob -result {read_wrdata: '*repeated.data' line 4 time 1e-9 does not increase on 1e-9*}

test wrdata-time-falling {a time that falls} -body {
    measure::read_wrdata [measure_file falling.data "time v(a)\n0 1\n2e-9 2\n1e-9 3\n"]
} -returnCodes error -match glob -result {*line 4 time 1e-9 does not increase on 2e-9*}

test wrdata-header-repeated {a header that names a column twice} -body {
    measure::read_wrdata [measure_file twice.data "time v(a) v(a)\n0 1 1\n1e-9 2 2\n"]
} -returnCodes error -match glob -result {*header 'time v(a) v(a)' repeats a column name}

test wrdata-cases-generated {the planted waveforms are those their generator writes} -body {
    set generated [file join $measure_folder generated]
    file mkdir $generated
    set child [interp create]
    $child eval [list set argv [list $generated]]
    $child eval [list set argc 1]
    $child eval [list source [file join $root tests cases waveforms.tcl]]
    interp delete $child
    lmap name {osc_good osc_dead osc_even_mode} {
        set texts {}
        foreach path [list [file join $root tests cases $name.data] [file join $generated $name.data]] {
            set channel [open $path]
            lappend texts [read $channel]
            close $channel
        }
        list [string equal {*}$texts] [lindex [split [lindex $texts 0] \n] 0] [expr {[file size $path] < 200000}]
    }
} -result [lrepeat 3 {1 {* generated by tests/cases/waveforms.tcl} 1}]

# differential

test differential-hand {outp less outn, sample by sample} -body {
    measure::differential {0.5 -0.25 1} {0.25 0.25 -1}
} -result {0.25 -0.5 2.0}

test differential-lengths {unequal lengths in either order} -body {
    list [catch {measure::differential {0.1 0.2 0.3} {0.1 0.2}} message] $message \
        [catch {measure::differential {0.1 0.2} {0.1 0.2 0.3}} message] $message
} -result {1 {differential: 3 values of outp but 2 of outn} 1 {differential: 2 values of outp but 3 of outn}}

test differential-garbled {a value that is not a number} -body {
    measure::differential {0.1 0.2} {0.1 0.2V}
} -returnCodes error -match glob -result {differential: can't use non-numeric string*}

# crossings

set square_times {0 1 2 3 4}
set square_values {-1 1 -1 1 -1}

test crossings-rise {rising crossings of a hand series} -body {
    measure::crossings $square_times $square_values
} -result {0.5 2.5}

test crossings-fall {falling crossings of a hand series} -body {
    measure::crossings $square_times $square_values -edge fall
} -result {1.5 3.5}

test crossings-level {rising crossings of 0.5} -body {
    measure::crossings $square_times $square_values -level 0.5
} -result {0.75 2.75}

test crossings-from {crossings at and after a start time} -body {
    list [measure::crossings $square_times $square_values -from 1] \
        [measure::crossings $square_times $square_values -from 2.5]
} -result {2.5 2.5}

test crossings-to {a crossing at the end time is kept and one just past it is dropped} -body {
    list [measure::crossings $square_times $square_values -to 2.5] \
        [measure::crossings $square_times $square_values -to 2.499]
} -result {{0.5 2.5} 0.5}

test crossings-to-none {no crossing between the start and end times} -body {
    measure::crossings $square_times $square_values -from 1 -to 2.4
} -returnCodes error -result {crossings: no rising crossing of 0 after 1 s up to 2.4 s}

test crossings-to-garbled {an end time that is not a number} -body {
    measure::crossings $square_times $square_values -to 2.5s
} -returnCodes error -result {crossings: end time '2.5s' is not a finite number}

test crossings-none {a series that never crosses} -body {
    measure::crossings $square_times $square_values -level 2
} -returnCodes error -result {crossings: no rising crossing of 2}

test crossings-none-after {no crossing after the start time} -body {
    measure::crossings $square_times $square_values -edge fall -from 3.6
} -returnCodes error -result {crossings: no falling crossing of 0 after 3.6 s}

test crossings-edge {an edge that is neither rise nor fall} -body {
    measure::crossings $square_times $square_values -edge both
} -returnCodes error -result {crossings: edge 'both' is not one of rise, fall}

test crossings-option {an option that does not exist} -body {
    measure::crossings $square_times $square_values -slope 1
} -returnCodes error -result {crossings: option '-slope' is not one of -level, -edge, -from, -to}

test crossings-option-value {an option without its value} -body {
    measure::crossings $square_times $square_values -level
} -returnCodes error -result {crossings: option -level has no value}

test crossings-lengths {more times than values} -body {
    measure::crossings $square_times {-1 1 -1 1}
} -returnCodes error -result {crossings: 5 times but 4 values}

test crossings-time {a time that does not increase} -body {
    measure::crossings {0 1 1 3} {-1 1 -1 1}
} -returnCodes error -result {crossings: time 1 at sample 2 does not increase on 1}

test crossings-value {a value that is not a number} -body {
    measure::crossings {0 1 2 3} {-1 1 nan 1}
} -returnCodes error -result {crossings: value 'nan' at sample 2 is not a finite number}

# frequency

test frequency-uneven {a sine of 1.8234 GHz sampled at an uneven step} -body {
    lassign [sine_samples 1.8234e9 32 60 -uneven 0.4] times values
    close_to [measure::frequency $times $values 50] 1.8234e9 1e-4
} -result 1

# a grid from 0.5 to 4 GHz holds half and twice the frequency
test frequency-dft {frequency against the peak of a DFT} -body {
    lassign [sine_samples 1.8234e9 32 60 -uneven 0.4] times values
    set peak [dft_peak $times $values 0.5e9 4e9 20e6 0.5e6]
    list [close_to [measure::frequency $times $values 50] $peak 0.01] [close_to $peak 1.8234e9 0.01]
} -result {1 1}

# rising crossings at 0.952, 1.952, 2.952, 3.952 and 4.952 periods
test frequency-periods-inside {four periods from five crossings} -body {
    lassign [sine_samples 1e9 40 5.2] times values
    list [llength [measure::crossings $times $values]] [close_to [measure::frequency $times $values 4] 1e9 1e-4]
} -result {5 1}

test frequency-periods-short {five periods from five crossings} -body {
    lassign [sine_samples 1e9 40 5.2] times values
    measure::frequency $times $values 5
} -returnCodes error -result {frequency: 5 periods need 6 rising crossings, found 5}

test frequency-from-short {crossings before the start time are not counted} -body {
    lassign [sine_samples 1e9 40 5.2] times values
    measure::frequency $times $values 4 -from 1e-9
} -returnCodes error -result {frequency: 4 periods need 5 rising crossings after 1e-9 s, found 4}

test frequency-periods-garbled {periods that are not a whole number} -body {
    lassign [sine_samples 1e9 40 5.2] times values
    list [catch {measure::frequency $times $values 0} message] $message \
        [catch {measure::frequency $times $values 2.5} message] $message
} -result {1 {frequency: periods '0' is not a whole number above zero} 1 {frequency: periods '2.5' is not a whole number above zero}}

# frequency from a list of crossings

test crossings-frequency-hand {three periods over 2 s} -body {
    measure::crossings_frequency {1.0 1.5 2.0 3.0} 2
} -result 1.5

test crossings-frequency-least {as many crossings as the least passes, one fewer fails} -body {
    list [measure::crossings_frequency {0.0 1.0 2.0} 3] \
        [catch {measure::crossings_frequency {0.0 1.0} 3} message] $message
} -result {1.0 1 {crossings_frequency: 2 crossings, fewer than 3}}

test crossings-frequency-least-garbled {a least below 2 or not a whole number} -body {
    list [catch {measure::crossings_frequency {0.0 1.0} 1} message] $message \
        [catch {measure::crossings_frequency {0.0 1.0} 2.5} message] $message
} -result {1 {crossings_frequency: least '1' is not a whole number of at least 2} 1 {crossings_frequency: least '2.5' is not a whole number of at least 2}}

test crossings-frequency-garbled {a crossing that is not a number, and one out of order} -body {
    list [catch {measure::crossings_frequency {0.0 1.0x 2.0} 2} message] $message \
        [catch {measure::crossings_frequency {0.0 2.0 1.0} 2} message] $message
} -result {1 {crossings_frequency: time '1.0x' at sample 1 is not a finite number} 1 {crossings_frequency: time 1.0 at sample 2 does not increase on 2.0}}

# envelope

test envelope-hand {a sine of 0.7 sampled at its peaks} -body {
    lassign [sine_samples 1e9 20 4.5 -amplitude 0.7 -phase 0.0] times values
    lmap {time amplitude} [measure::envelope $times $values] {list [format %.4g $time] [format %.6f $amplitude]}
} -result {{1.5e-09 0.700000} {2.5e-09 0.700000} {3.5e-09 0.700000}}

test envelope-from {periods after the start time} -body {
    lassign [sine_samples 1e9 20 4.5 -amplitude 0.7 -phase 0.0] times values
    llength [measure::envelope $times $values -from 1.5e-9]
} -result 4

test envelope-short {one whole period} -body {
    lassign [sine_samples 1e9 20 4.5 -amplitude 0.7 -phase 0.0] times values
    measure::envelope $times $values -from 2.5e-9
} -returnCodes error -result {envelope: needs 2 whole periods after 2.5e-9 s, found 1}

# settled

proc ramped_envelope {low} {
    set envelope {}
    for {set i 0} {$i <= 50} {incr i} {
        set time [expr {$i * 1e-8}]
        lappend envelope $time [expr {$time <= 0.25e-6 ? $low : $low + (1.0 - $low) * ($time - 0.25e-6) / 0.25e-6}]
    }
    return $envelope
}

test settled-inside {a change of 1.9 % against a limit of 2 %} -body {
    format %.4f [measure::settled [ramped_envelope 0.981] 0.3e-6 0.02]
} -result 0.0190

test settled-past {a change of 2.1 % against a limit of 2 %} -body {
    measure::settled [ramped_envelope 0.979] 0.3e-6 0.02
} -returnCodes error -result {settled: envelope changed 2.1 % over the last 3e-07 s, limit 2 %}

test settled-span {an envelope shorter than the window} -body {
    measure::settled [lrange [ramped_envelope 0.981] 60 end] 0.3e-6 0.02
} -returnCodes error -result {settled: envelope spans 2e-07 s, shorter than the window of 3e-07 s}

test settled-pairs {an envelope that is not pairs} -body {
    measure::settled [lrange [ramped_envelope 0.981] 0 end-1] 0.3e-6 0.02
} -returnCodes error -result {settled: envelope of 101 numbers is not time amplitude pairs}

test settled-zero {a last amplitude of zero} -body {
    measure::settled {0 1.0 1e-7 0.5 4e-7 0.0} 0.3e-6 0.02
} -returnCodes error -result {settled: last amplitude 0.0 is not above zero}

# common mode

# 20 samples a period put samples on the peaks, so the ratio is the second harmonic's amplitude
proc pair_samples {common} {
    set pi [expr {acos(-1)}]
    set times {}
    set outp {}
    set outn {}
    for {set k 0} {$k < 200} {incr k} {
        set shared [expr {$common * cos(4 * $pi * $k / 20.0)}]
        set half [expr {0.5 * sin(2 * $pi * $k / 20.0)}]
        lappend times [expr {$k * 1e-10}]
        lappend outp [expr {$shared + $half}]
        lappend outn [expr {$shared - $half}]
    }
    return [list $times $outp $outn]
}

test common-mode-inside {a common mode of 9.5 % against a limit of 10 %} -body {
    lassign [pair_samples 0.095] times outp outn
    format %.6f [measure::common_mode $times $outp $outn 0.10]
} -result 0.095000

test common-mode-past {a common mode of 10.5 % against a limit of 10 %} -body {
    lassign [pair_samples 0.105] times outp outn
    measure::common_mode $times $outp $outn 0.10
} -returnCodes error -result {common_mode: common-mode swing is 10.5 % of the differential swing, limit 10 %}

test common-mode-from {a common-mode kick before the start time} -body {
    lassign [pair_samples 0.05] times outp outn
    lset outp 3 2.0
    lset outn 3 2.0
    list [catch {measure::common_mode $times $outp $outn 0.10}] \
        [format %.6f [measure::common_mode $times $outp $outn 0.10 -from 1e-9]]
} -result {1 0.050000}

test common-mode-zero {outputs that do not differ} -body {
    lassign [pair_samples 0.05] times outp outn
    measure::common_mode $times $outp $outp 0.10 -from 1e-9
} -returnCodes error -result {common_mode: differential swing is zero after 1e-9 s}

# amplitude floor

test floor-over {an amplitude just over the floor} -body {
    measure::amplitude_floor 0.201 0.2
} -result 0.201

test floor-under {an amplitude just under the floor} -body {
    measure::amplitude_floor 0.199 0.2
} -returnCodes error -result {amplitude_floor: amplitude 0.199 is below the floor of 0.2}

test floor-garbled {an amplitude with a unit and one that is nan} -body {
    list [catch {measure::amplitude_floor 0.3V 0.2} message] $message \
        [catch {measure::amplitude_floor NaN 0.2} message] $message
} -result {1 {amplitude_floor: amplitude '0.3V' is not a finite number} 1 {amplitude_floor: amplitude 'NaN' is not a finite number}}

# mean

test mean-ramp {a ramp from 0 to 2 mA over an uneven step reads 1 mA} -body {
    format %.9f [measure::mean {0 1e-9 3e-9 4e-9} {0 0.5e-3 1.5e-3 2e-3}]
} -result 0.001000000

test mean-from {the window after 2 ns of a step from 1 to 3 reads 3} -body {
    format %.6f [measure::mean {0 1e-9 2e-9 3e-9 4e-9} {1 1 3 3 3} -from 2e-9]
} -result 3.000000

test mean-empty {a window after the last sample} -body {
    measure::mean {0 1e-9} {1 1} -from 2e-9
} -returnCodes error -result {mean: no samples after 2e-9 s}

test mean-garbled {a value that is not a number} -body {
    measure::mean {0 1e-9} {1 x}
} -returnCodes error -result {mean: value 'x' at sample 1 is not a finite number}

# resonance from an admittance

# a parallel tank of 1 pF, 10 nH and -0.5 mS: f0 = 1 / (2 pi sqrt(L C)) = 1.591549 GHz,
# dB/dw = C + 1 / (w0^2 L) = 2 pF, so the rate is 0.5e-3 / 2e-12 = 2.5e8 per second
proc tank_admittance {g} {
    set pi [expr {acos(-1)}]
    set f {}
    set gs {}
    set bs {}
    for {set i 0} {$i <= 200} {incr i} {
        set frequency [expr {1.5e9 + $i * 1e6}]
        set w [expr {2 * $pi * $frequency}]
        lappend f $frequency
        lappend gs $g
        lappend bs [expr {$w * 1e-12 - 1 / ($w * 10e-9)}]
    }
    return [list $f $gs $bs]
}

test resonance-hand {a tank with negative conductance grows at 2.5e8 per second} -body {
    set figures [measure::resonance {*}[tank_admittance -0.5e-3]]
    list [format %.4f [expr {[dict get $figures frequency] / 1e9}]] \
        [format %.3e [dict get $figures slope]] [format %.3e [dict get $figures rate]]
} -result {1.5915 2.000e-12 2.500e+08}

test resonance-lossy {the same tank with a positive conductance decays} -body {
    format %.3e [dict get [measure::resonance {*}[tank_admittance 0.5e-3]] rate]
} -result -2.500e+08

test resonance-none {a band that holds no resonance} -body {
    lassign [tank_admittance 0.5e-3] f g b
    measure::resonance [lrange $f 150 end] [lrange $g 150 end] [lrange $b 150 end]
} -returnCodes error -match glob -result {resonance: the susceptance does not rise through zero between *}

test resonance-garbled {a susceptance that is not a number} -body {
    measure::resonance {1e9 2e9} {0 0} {-1 x}
} -returnCodes error -match glob -result {resonance: value 'x' at sample 1 is not a finite number}

# operating point at the start

test rest-inside {a tank node that starts 99 mV off ground} -body {
    measure::at_rest {0.099 0.5 -0.5} 0.1
} -result 0.099

test rest-outside {a tank node that starts 101 mV below ground} -body {
    measure::at_rest {-0.101 0.5} 0.1
} -returnCodes error -result {at_rest: the run starts at -0.101 V, beyond 0.1 V of the operating point}

test rest-bogus {the coil carrying 7 V at DC, as a failed operating point gave} -body {
    measure::at_rest {-7.18744 -7.1} 0.1
} -returnCodes error -match glob -result {at_rest: the run starts at -7.18744 V*}

test rest-garbled {no samples, and a first sample that is not a number} -body {
    list [catch {measure::at_rest {} 0.1} message] $message \
        [catch {measure::at_rest {nan 0} 0.1} message] $message
} -result {1 {at_rest: no samples} 1 {at_rest: first sample 'nan' is not a finite number}}

# imbalance of the two sides

test imbalance-hand {0.51 V against 0.49 V is 4 % of their mean} -body {
    format %.6f [measure::imbalance 0.51 0.49]
} -result 4.000000

test imbalance-orders {the same figure with outn the larger} -body {
    list [format %.6f [measure::imbalance 0.49 0.51]] [format %.6f [measure::imbalance 0.5 0.5]]
} -result {4.000000 0.000000}

test imbalance-garbled {a side with no amplitude, and one that is not a number} -body {
    list [catch {measure::imbalance 0 0.5} message] $message \
        [catch {measure::imbalance 0.5 x} message] $message
} -result {1 {imbalance: amplitude of outp 0 is not above zero} 1 {imbalance: amplitude of outn 'x' is not a finite number}}

# kvco

test kvco-hand {60 MHz over 0.8 V} -body {
    measure::kvco 1.80e9 1.86e9 0.2 1.0
} -result 75000000.0

test kvco-signed {a frequency that falls with the voltage} -body {
    measure::kvco 1.86e9 1.80e9 0.2 1.0
} -result -75000000.0

test kvco-equal {both voltages the same} -body {
    measure::kvco 1.80e9 1.86e9 0.6 0.6
} -returnCodes error -result {kvco: both voltages are 0.6 V}

test kvco-garbled {a frequency that is not a number} -body {
    measure::kvco 1.80e9 fast 0.2 1.0
} -returnCodes error -result {kvco: f_high 'fast' is not a finite number}

# tune figures

# overlaps of 15, 12 and 8 MHz, K_VCO of 75, 81.25, 77.5 and 72.5 MHz/V
set table_a {
    {0 1.900e9 1.960e9}
    {1 1.850e9 1.915e9}
    {2 1.800e9 1.862e9}
    {3 1.750e9 1.808e9}
}

# overlaps of 7, 20 and 10 MHz, K_VCO of 66.25, 77.5, 81.25 and 78.75 MHz/V
set table_b {
    {0 1.905e9 1.958e9}
    {1 1.850e9 1.912e9}
    {2 1.805e9 1.870e9}
    {3 1.752e9 1.815e9}
}

# table a with the codes in reverse over the same frequencies
set table_a_reversed [lmap record $table_a {list [expr {3 - [lindex $record 0]}] {*}[lrange $record 1 2]}]

proc tune_summary {table} {
    set figures [measure::tune_figures $table 1.70e9 1.94e9]
    dict map {key value} $figures {
        if {[string match *code* $key] || [string match *pair $key]} {
            set value
        } else {
            format %.6g $value
        }
    }
}

test tune-table-a {extremes of table a} -body {
    tune_summary $table_a
} -result {f_low 1.75e+09 f_low_code 3 f_high 1.96e+09 f_high_code 0 kvco_min 7.25e+07 kvco_min_code 3 kvco_max 8.125e+07 kvco_max_code 1 overlap_min 8e+06 overlap_min_pair {2 3}}

test tune-table-a-reversed {extremes of table a with its codes reversed} -body {
    dict remove [tune_summary $table_a_reversed] overlap_min overlap_min_pair
} -result {f_low 1.75e+09 f_low_code 0 f_high 1.96e+09 f_high_code 3 kvco_min 7.25e+07 kvco_min_code 0 kvco_max 8.125e+07 kvco_max_code 2}

test tune-table-b {extremes of table b} -body {
    tune_summary $table_b
} -result {f_low 1.752e+09 f_low_code 3 f_high 1.958e+09 f_high_code 0 kvco_min 6.625e+07 kvco_min_code 0 kvco_max 8.125e+07 kvco_max_code 2 overlap_min 7e+06 overlap_min_pair {0 1}}

# a gap between codes 4 and 5 from 1.680 GHz up to 1.699 GHz or 1.701 GHz
proc gapped_table {low} {
    global table_a
    return [list {*}$table_a [list 4 $low 1.760e9] {5 1.600e9 1.680e9}]
}

test tune-gap-outside {a gap wholly below the band} -body {
    dict get [tune_summary [gapped_table 1.699e9]] overlap_min_pair
} -result {2 3}

test tune-gap-touching {a gap that reaches into the band} -body {
    set figures [tune_summary [gapped_table 1.701e9]]
    list [dict get $figures overlap_min] [dict get $figures overlap_min_pair]
} -result {-2.1e+07 {4 5}}

test tune-missing {a code left out} -body {
    measure::tune_figures [lreplace $table_a 2 2] 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: code 2 is missing, 3 records need codes 0 to 2}

test tune-repeated {a code given twice} -body {
    measure::tune_figures [lreplace $table_a 2 2 {1 1.800e9 1.862e9}] 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: code 1 is repeated}

test tune-not-from-zero {codes from 1} -body {
    measure::tune_figures [lmap record $table_a {lreplace $record 0 0 [expr {[lindex $record 0] + 1}]}] 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: code 0 is missing, 4 records need codes 0 to 3}

test tune-code-garbled {a code that is not a whole number} -body {
    measure::tune_figures [lreplace $table_a 1 1 {one 1.850e9 1.915e9}] 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: code 'one' is not a whole number from 0}

test tune-frequency-garbled {a frequency that is not a number} -body {
    measure::tune_figures [lreplace $table_a 1 1 {1 1.850e9 1.915GHz}] 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: frequency of code 1 '1.915GHz' is not a finite number}

test tune-record-short {a record of two numbers} -body {
    measure::tune_figures [lreplace $table_a 1 1 {1 1.850e9}] 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: record '1 1.850e9' is not code f_at_vtune_low f_at_vtune_high}

test tune-no-pair {a band that no pair reaches} -body {
    measure::tune_figures $table_a 2.40e9 2.50e9
} -returnCodes error -result {tune_figures: no pair of adjacent codes reaches the band 2.40e9 to 2.50e9 Hz}

test tune-one-code {a table of one code} -body {
    measure::tune_figures [lrange $table_a 0 0] 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: no pair of adjacent codes reaches the band 1.70e9 to 1.94e9 Hz}

test tune-empty {an empty table} -body {
    measure::tune_figures {} 1.70e9 1.94e9
} -returnCodes error -result {tune_figures: table holds no codes}

# growth rate

test growth-exact {an envelope of exp(1e8 t)} -body {
    set envelope {}
    for {set i 0} {$i < 10} {incr i} {
        lappend envelope [expr {$i * 1e-9}] [expr {0.01 * exp(1e8 * $i * 1e-9)}]
    }
    close_to [measure::growth_rate $envelope] 1e8 1e-9
} -result 1

test growth-sine {a sine of 1 GHz growing as exp(5e7 t)} -body {
    lassign [sine_samples 1e9 40 100 -amplitude 1e-3 -sigma 5e7] times values
    close_to [measure::growth_rate [measure::envelope $times $values]] 5e7 0.01
} -result 1

test growth-decay {a sine of 1 GHz decaying as exp(-4.45e8 t)} -body {
    lassign [sine_samples 1e9 40 10 -sigma -4.45e8] times values
    close_to [measure::growth_rate [measure::envelope $times $values]] -4.45e8 0.01
} -result 1

test growth-window {the later of two slopes, chosen by -from and -to} -body {
    set envelope {}
    for {set i 0} {$i <= 20} {incr i} {
        set time [expr {$i * 1e-9}]
        set exponent [expr {$i <= 10 ? 1e8 * $time : 1.0 + 2e8 * ($time - 10e-9)}]
        lappend envelope $time [expr {exp($exponent)}]
    }
    list [close_to [measure::growth_rate $envelope -from 10e-9] 2e8 1e-9] \
        [close_to [measure::growth_rate $envelope -to 10e-9] 1e8 1e-9] \
        [close_to [measure::growth_rate $envelope -from 12e-9 -to 18e-9] 2e8 1e-9]
} -result {1 1 1}

test growth-four {four points} -body {
    format %.6g [measure::growth_rate {0 1.0 1 2.0 2 4.0 3 8.0}]
} -result 0.693147

test growth-three {three points} -body {
    measure::growth_rate {0 1.0 1 2.0 2 4.0 3 8.0} -to 2
} -returnCodes error -result {growth_rate: needs at least 4 envelope points in the window, found 3}

test growth-zero {an amplitude of zero} -body {
    measure::growth_rate {0 1.0 1 2.0 2 0.0 3 8.0}
} -returnCodes error -result {growth_rate: amplitude 0.0 at 2 s is not above zero}

# loop gain

test loop-gain-hand {growth of 1.3e8 against decay of 4.45e8} -body {
    format %.6f [measure::loop_gain 1.3e8 -4.45e8]
} -result 1.292135

test loop-gain-minus-one {a passive rate of -1} -body {
    measure::loop_gain 1.3e8 -1
} -result 130000001.0

test loop-gain-plus-one {a passive rate of +1} -body {
    measure::loop_gain 1.3e8 1
} -returnCodes error -result {loop_gain: passive rate 1 1/s is not negative, the tank with the pair off must decay}

test loop-gain-zero {a passive rate of zero} -body {
    measure::loop_gain 1.3e8 0
} -returnCodes error -match glob -result {loop_gain: passive rate 0 1/s is not negative*}

# planted waveforms through the bench checks

# 25 samples a period read a peak up to 0.8 % low
test bench-good {a steady differential sine passes} -body {
    lassign [bench_checks [file join $root tests cases osc_good.data]] change amplitude common
    list [expr {$change < 1e-3}] [close_to $amplitude 0.8 0.01] [close_to $common 0.025 0.05]
} -result {1 1 1}

test bench-dead {a dead oscillator fails the settling check} -body {
    bench_checks [file join $root tests cases osc_dead.data]
} -returnCodes error -match glob -result {settled: envelope changed * % over the last 3e-07 s, limit 2 %}

test bench-dead-floor {a dead oscillator fails the amplitude floor} -body {
    set data [measure::read_wrdata [file join $root tests cases osc_dead.data]]
    set differential [measure::differential [dict get $data v(outp)] [dict get $data v(outn)]]
    set envelope [measure::envelope [dict get $data time] $differential -from $bench_start]
    measure::amplitude_floor [lindex $envelope end] $bench_floor
} -returnCodes error -match glob -result {amplitude_floor: amplitude 0.0* is below the floor of 0.2}

test bench-even-mode {an even-mode oscillation fails the common-mode check} -body {
    bench_checks [file join $root tests cases osc_even_mode.data]
} -returnCodes error -match glob -result {common_mode: common-mode swing is 100 % of the differential swing, limit 10 %}

# a printed time that repeats the row before
test wrdata-repeated-fails {a repeated time fails by default} -body {
    measure::read_wrdata [measure_file repeated.txt "time v(out)\n1e-9 0.1\n2e-9 0.2\n2e-9 0.3\n3e-9 0.4\n"]
} -returnCodes error -match glob -result {read_wrdata: '*repeated.txt' line 4 time 2e-9 does not increase on 2e-9}

test wrdata-repeated-drop {with -repeated drop the repeat is taken out} -body {
    set data [measure::read_wrdata [measure_file repeated.txt "time v(out)\n1e-9 0.1\n2e-9 0.2\n2e-9 0.3\n3e-9 0.4\n"] -repeated drop]
    list [dict get $data time] [dict get $data v(out)]
} -result {{1e-9 2e-9 3e-9} {0.1 0.2 0.4}}

test wrdata-repeated-drop-decreasing {a time that falls still fails with -repeated drop} -body {
    measure::read_wrdata [measure_file repeated.txt "time v(out)\n1e-9 0.1\n2e-9 0.2\n1.5e-9 0.3\n"] -repeated drop
} -returnCodes error -match glob -result {read_wrdata: '*repeated.txt' line 4 time 1.5e-9 does not increase on 2e-9}

test wrdata-repeated-garbled {an unknown choice fails} -body {
    measure::read_wrdata [measure_file repeated.txt "time v(out)\n1e-9 0.1\n2e-9 0.2\n"] -repeated keep
} -returnCodes error -result {read_wrdata: repeated 'keep' is not one of fail, drop}

# complex arithmetic

test complex-hand {each operation on 1 + 2j and 3 - 5j} -body {
    list [measure::complex_add {1 2} {3 -5}] [measure::complex_subtract {1 2} {3 -5}] \
        [measure::complex_multiply {1 2} {3 -5}] [measure::complex_divide {13 1} {3 -5}]
} -result {{4 -3} {-2 7} {13 1} {1.0 2.0}}

# a divisor of 1e-170 squares to below the smallest double
test complex-divide-zero {a zero divisor fails and a small one does not} -body {
    list [measure::complex_divide {1.0 0.0} {1e-150 0.0}] \
        [catch {measure::complex_divide {1.0 0.0} {0.0 0.0}} message] $message \
        [catch {measure::complex_divide {1.0 0.0} {1e-170 0.0}} message] $message
} -result {{1e+150 0.0} 1 {complex_divide: divisor '0.0 0.0' is zero} 1 {complex_divide: divisor '1e-170 0.0' is zero}}

test complex-garbled {an operand that is not two finite numbers} -body {
    lmap operand {{3 x} 3 {3 1 0} {3 Inf}} {
        catch {measure::complex_multiply {1 2} $operand} message
        set message
    }
} -result {{complex_multiply: '3 x' is not a finite real and imaginary part} {complex_multiply: '3' is not a finite real and imaginary part} {complex_multiply: '3 1 0' is not a finite real and imaginary part} {complex_multiply: '3 Inf' is not a finite real and imaginary part}}

test complex-unbalanced {an operand that is not a list} -body {
    measure::complex_add "\{3 1" {1 2}
} -returnCodes error -match glob -result {complex_add: '?3 1' is not a finite real and imaginary part}

test read-values-hand {name = value lines, with a note after the value} -body {
    set path [measure_file values.txt "code = 12\ndensity_1 = 4.8E-22 onoise_n.x1.xm1\n  target=1.82e9\n"]
    measure::read_values $path {code target}
} -result {code 12 density_1 4.8E-22 target 1.82e9}

test read-values-missing {a wanted name that no line gives} -body {
    measure::read_values [measure_file values.txt "code = 12\n"] {code target}
} -returnCodes error -result {values.txt: target is missing}

test read-values-line {a line without an equals sign} -body {
    measure::read_values [measure_file values.txt "code = 12\ntarget 1.82e9\n"] {}
} -returnCodes error -result {values.txt: line 'target 1.82e9' is not name = value}

test read-values-garbled {a value that is not a number} -body {
    measure::read_values [measure_file values.txt "code = 1Z\n"] {}
} -returnCodes error -result {values.txt: read_values: code '1Z' is not a finite number}

test read-values-file {a file that is not there} -body {
    measure::read_values [file join $root build nothing values.txt] {}
} -returnCodes error -match glob -result {read_values: cannot read '*values.txt': *}
