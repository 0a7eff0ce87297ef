set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

set folder [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]

set band_low 100e6
set band_high 1e9
set from 40e-9
set segment 4096
set tolerance 0.5

proc read_file {folder name} {
    set path [file join $folder $name]
    if {[catch {measure::read_wrdata $path} data]} {
        error "$name: $data"
    }
    return $data
}

# mean density over the band, of a list of frequency density pairs
proc band_mean {pairs low high} {
    set sum 0.0
    set count 0
    foreach {frequency density} $pairs {
        if {$frequency >= $low && $frequency <= $high} {
            set sum [expr {$sum + $density}]
            incr count
        }
    }
    if {$count == 0} {
        error "no bin from $low to $high Hz"
    }
    expr {$sum / $count}
}

set sizing [measure::read_values [file join $folder sizing.txt] {device_current noise_gain sample density_1 density_2}]
set gain [dict get $sizing noise_gain]

set rows [lrange [split [string trim [measure::read_text static [file join $folder noise.txt]]] \n] 1 end]
if {[llength $rows] == 0} {
    error "noise.txt holds no frequency"
}
foreach run {device resistor both} {
    set pairs($run) {}
}
foreach row $rows {
    if {[llength $row] != 4} {
        error "noise.txt: row '$row' is not frequency total device resistor"
    }
    lassign [lmap value $row {measure::need_finite static "noise.txt value" $value}] frequency total device resistor
    lappend pairs(both) $frequency [expr {$total ** 2}]
    lappend pairs(device) $frequency [expr {$device ** 2}]
    lappend pairs(resistor) $frequency [expr {$resistor ** 2}]
}
foreach run {device resistor both} {
    set expected($run) [band_mean $pairs($run) $band_low $band_high]
}

foreach run {device resistor both} {
    set data [read_file $folder static-$run.txt]
    set times [dict get $data time]
    set drain [dict get $data v(drain)]
    set samples [lmap time $times value $drain {expr {$time >= $from ? $value : [continue]}}]
    set rate [expr {1.0 / ([lindex $times 1] - [lindex $times 0])}]
    set spectrum [measure::welch $samples $rate $segment]
    set read($run) [expr {[band_mean $spectrum $band_low $band_high] / $gain}]
    set offset($run) [expr {10 * log10($read($run) / $expected($run))}]
}

puts [format "device_density_a2 = %.4g" [dict get $sizing density_1]]
puts [format "resistor_density_a2 = %.4g" [dict get $sizing density_2]]
puts [format "device_current_ma = %.4f" [expr {[dict get $sizing device_current] * 1e3}]]
foreach run {device resistor both} {
    puts [format "%s_noise_nv = %.4f" $run [expr {sqrt($expected($run)) * 1e9}]]
    puts [format "%s_transient_nv = %.4f" $run [expr {sqrt($read($run)) * 1e9}]]
    puts [format "%s_against_noise_db = %.3f" $run $offset($run)]
}
set worst [tcl::mathfunc::max {*}[lmap run {device resistor both} {expr {abs($offset($run))}}]]
puts [format "static_worst_db = %.3f" $worst]
puts [format "static_within_tolerance = %d" [expr {$worst <= $tolerance}]]
