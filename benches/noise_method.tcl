set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [lindex $argv 0]

set segment 8192
set slope_low 300e3
set slope_high 3e6
set leeson_high 30e6

# the one run folder under a signoff output folder, with its figures
proc run_folder {folder name} {
    set found [glob -nocomplain -type d [file join $folder $name spec * *]]
    if {[llength $found] != 1} {
        error "$name: [llength $found] run folders under [file join $folder $name spec], not 1"
    }
    return [lindex $found 0]
}

proc figures {folder name} {
    set path [file join [run_folder $folder $name] post.log]
    set figures [dict create]
    foreach line [split [measure::read_text figures $path] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line - key value]} {
            dict set figures $key [measure::need_finite figures $key $value]
        }
    }
    return $figures
}

proc figure {figures name key} {
    if {![dict exists $figures $key]} {
        error "$name: $key was not printed"
    }
    dict get $figures $key
}

# the frequency that every figure is normalised to, as the bench's deck echoed it
set target [dict get [measure::read_values [file join [run_folder $folder base] sizing.txt] target] target]

# sizing against .noise on the static case
set static [figures $folder static]
foreach run {device resistor both} {
    measure::show static_${run}_db [figure $static static ${run}_against_noise_db] %.3f
}

# linearity in K
set base [figures $folder base]
set gain [figures $folder gain]
measure::show gain_low_db [figure $base base noise_gain_db] %.1f
measure::show gain_high_db [figure $gain gain noise_gain_db] %.1f
measure::show wide_at_low_gain_dbc [figure $base base pn_wide_1mhz_dbc] %.2f
measure::show wide_at_high_gain_dbc [figure $gain gain pn_wide_1mhz_dbc] %.2f
measure::show gain_linearity_db [expr {[figure $gain gain pn_wide_1mhz_dbc] - [figure $base base pn_wide_1mhz_dbc]}] %.2f

# the wide-band records' phase spectra, averaged bin by bin
set records [lsort [lmap path [glob -nocomplain -type d [file join $folder wide*]] {file tail $path}]]
if {[llength $records] == 0} {
    error "no wide-band record under $folder"
}
set sum {}
set jitter 0.0
foreach record $records {
    set figures [figures $folder $record]
    # the record's own reading at its f0, before the bench normalised it
    set f0_record [expr {[figure $figures $record f0_ghz] * 1e9}]
    set wide($record) [expr {[figure $figures $record pn_wide_1mhz_dbc] - 20 * log10($target / $f0_record)}]
    set run [run_folder $folder $record]
    set data [measure::read_wrdata [file join $run jitter.txt] -repeated drop]
    set times [dict get $data time]
    set difference [measure::differential [dict get $data v(outp)] [dict get $data v(outn)]]
    set noise_on [figure $figures $record noise_on_ns]
    set rises [measure::crossings $times $difference -from [expr {($noise_on + 5) * 1e-9}]]
    set gain_db [figure $figures $record noise_gain_db]
    set phase [measure::phase_spectrum $rises $segment]
    set frequency($record) [dict get $phase frequency]
    set index 0
    foreach {offset level} [dict get $phase spectrum] {
        set value [expr {10 ** (($level - $gain_db) / 10)}]
        if {[llength $sum] <= $index} {
            lappend sum $offset $value
        } else {
            lset sum [expr {$index + 1}] [expr {[lindex $sum [expr {$index + 1}]] + $value}]
        }
        incr index 2
    }
    set jitter [expr {$jitter + 10 ** ($wide($record) / 10)}]
    measure::show record_${record}_periods [expr {[llength $rises] - 1}] %d
    measure::show record_${record}_wide_1mhz_dbc [measure::normalised $wide($record) $f0_record $target] %.2f
}
set count [llength $records]
set spectrum [concat {*}[lmap {offset value} $sum {list $offset [expr {10 * log10($value / $count)}]}]]
set f0 [expr {[tcl::mathop::+ {*}[lmap record $records {set frequency($record)}]] / $count}]
set jitter [expr {10 * log10($jitter / $count)}]
set q_loaded [figure [figures $folder [lindex $records 0]] [lindex $records 0] q_loaded]

set fit [measure::leeson_fit $spectrum $f0 $q_loaded $slope_low $leeson_high]
set fit_band [measure::leeson_fit $spectrum $f0 $q_loaded $slope_low $slope_high]
set welch [measure::band_level $spectrum 0.8e6 1.25e6]
measure::show records $count %d
measure::show welch_slope_db_dec [measure::slope $spectrum $slope_low $slope_high] %.2f
measure::show leeson_deviation_db [dict get $fit_band deviation] %.2f
measure::show leeson_q_loaded $q_loaded %.2f
measure::show jitter_1mhz_dbc [measure::normalised $jitter $f0 $target] %.2f
measure::show welch_1mhz_dbc [measure::normalised $welch $f0 $target] %.2f
measure::show leeson_1mhz_dbc [measure::normalised [dict get $fit at] $f0 $target] %.2f
measure::show welch_against_jitter_db [expr {$welch - $jitter}] %.2f
measure::show leeson_against_jitter_db [expr {[dict get $fit at] - $jitter}] %.2f
foreach {offset level} $spectrum {
    if {$offset >= $slope_low && $offset <= $leeson_high} {
        puts [format "bin %.4g Hz %.2f dBc/Hz" $offset [measure::normalised $level $f0 $target]]
    }
}

# a shaped source on vreg, and a tone on vreg
set shaped [figures $folder shaped]
measure::show shaped_sum_1mhz_dbc [figure $shaped shaped shaped_sum_1mhz_dbc] %.2f
measure::show shaped_welch_1mhz_dbc [figure $shaped shaped shaped_welch_1mhz_dbc] %.2f
measure::show shaped_against_sum_db [figure $shaped shaped shaped_against_sum_db] %.2f
measure::show shaped_sensitivity_ratio [figure $shaped shaped shaped_sensitivity_ratio] %.3f
set tone [figures $folder tone]
measure::show k_vreg_step_mhz_v [figure $tone tone k_vreg_step_mhz_v] %.3f
measure::show k_vreg_tone_mhz_v [figure $tone tone k_vreg_tone_mhz_v] %.3f
measure::show tone_against_step [figure $tone tone tone_against_step] %.3f
