source [file join [file dirname [file normalize [info script]]] stress_waveforms.tcl]

namespace eval supply_waveforms {
    variable shifts {-50 0 50}
}

# a supply run folder; each code gives the frequency at the fixture's 1.30 V, its
# slope and curvature against vreg, and the current at the fixture's value, which
# rises by -rise from 12 ns to 40 ns with a ripple at the tank frequency on top,
# after 6 mA before 12 ns; options of a single run go under supply-CODE-SHIFT
proc supply_waveforms::write_folder {folder plan} {
    variable shifts
    file delete -force $folder
    file mkdir $folder
    foreach code {0 31} {
        set options [dict merge {-frequency 2e9 -slope 0 -curvature 0 -current 3e-3 -rise 0 -ripple 0} \
            [dict get $plan $code]]
        foreach name {frequency slope curvature current rise ripple} {
            set $name [dict get $options -$name]
        }
        foreach shift $shifts {
            set run supply-$code-$shift
            set change [expr {$shift * 1e-3}]
            set columns [dict create v(outp) {0 0.4} v(outn) {0 -0.4} \
                i(bvreg) [list expr [format {-%.6e} $current]] \
                v(vreg) [list [expr {1.30 + $change}] 0] v(coil_q) {1 0}]
            if {$shift == 0} {
                dict set columns i(bvreg) [list expr [format {
                    $t < 12e-9 - $step / 2 ? -6e-3 : -(%.6e + %.6e * ($t - 12e-9) / 28e-9 + %.6e * $sine)
                } $current $rise $ripple]]
            }
            set run_options {}
            if {[dict exists $plan $run]} {
                foreach {name value} [dict get $plan $run] {
                    if {[string index $name 0] eq "-"} {
                        dict set run_options $name $value
                    } else {
                        dict set columns $name $value
                    }
                }
            }
            set at [expr {$frequency + $slope * $change + $curvature * $change ** 2}]
            if {[dict exists $run_options -frequency]} {
                set at [dict get $run_options -frequency]
                dict unset run_options -frequency
            }
            stress_waveforms::write_run [file join $folder $run.txt] $at $columns {*}$run_options
        }
    }
    return $folder
}
