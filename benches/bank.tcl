set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

namespace eval bank {
    variable bits {0 1 2 3 4}
    variable codes {0 1 2 4 8 16 31}

    # the ratios are printed to ten digits, so a pivot of 1e-6 of the largest entry leaves
    # about four in the top admittances
    variable pivot_limit 1e-6

    # a miss of 1e-3 at code 31, about 0.27 fF, means that the bits do not add as the
    # model has them
    variable residual_limit 1e-3

    # the hand value's band catches a factor of 2, a unit mix-up and a cap corner left out,
    # which moves the unit by 9.7 %
    variable hand_bit 4
    variable hand_band 0.05
    variable current_limit 0.01

    # a plate that moves 1 mV over the gap has about 4 mV still to go at the slowest
    # settling seen, 230 ns, which is 0.3 % of an off switch's peak
    variable drift_limit 1e-3
    variable gate_limit 0.1
    variable labels {vgs gate-source vgd gate-drain vds drain-source}
}

proc bank::read_file {folder name wanted} {
    measure::read_values [file join $folder $name] $wanted
}

proc bank::ac_names {bits} {
    set names {real(frequency)}
    foreach node [concat {v(outp) v(outn) i(vp) i(vn)} \
            [concat {*}[lmap bit $bits {list v(x1.pb${bit}p) v(x1.pb${bit}m) v(x1.pb${bit}n)}]]] {
        lappend names real($node) imag($node)
    }
    return $names
}

proc bank::plates {bit} {
    list v(x1.pb${bit}p) v(x1.pb${bit}m) v(x1.pb${bit}n)
}

# switches as cells/hamor_bank.spice places them, with their drain, gate and source
proc bank::switches {bit} {
    list xmb${bit}p [list v(x1.pb${bit}p) v(b$bit) v(x1.pb${bit}m)] \
        xmb${bit}n [list v(x1.pb${bit}m) v(b$bit) v(x1.pb${bit}n)]
}

proc bank::main {folder} {
    variable bits
    variable codes
    variable pivot_limit
    variable residual_limit
    variable hand_bit
    variable hand_band
    variable current_limit
    variable drift_limit
    variable gate_limit
    variable labels

    set sizes [read_file $folder bank-sizes.txt [concat {unit_side_um dc_bit frequency window gap} \
        [lmap bit $bits {set bit units_b$bit}]]]
    set dc_bit [dict get $sizes dc_bit]
    if {$dc_bit ni $bits} {
        error "bank-sizes.txt: dc_bit $dc_bit is not a bit of the bank"
    }
    foreach bit $bits {
        measure::need_positive bank-sizes.txt units_b$bit [dict get $sizes units_b$bit]
    }

    # states
    set states [dict create]
    foreach code $codes {
        set values [read_file $folder bank-ac-$code.txt [ac_names $bits]]
        dict set states $code [measure::bank_state $values $bits]
        set frequency [measure::need_positive bank-ac-$code.txt real(frequency) \
            [dict get $values real(frequency)]]
        if {![info exists omega]} {
            set first $frequency
            set omega [expr {2 * acos(-1) * $frequency}]
        } elseif {$frequency != $first} {
            error "bank-ac-$code.txt: the AC point is at $frequency Hz, bank-ac-0.txt's at $first Hz"
        }
    }

    # model
    set model [measure::bank_model $states $bits $pivot_limit]
    if {[catch {measure::bank_residual $model [dict get $states 31] $residual_limit} residual]} {
        error "code 31: $residual"
    }

    # bits
    foreach bit $bits {
        set code [expr {1 << $bit}]
        if {[catch {measure::bank_bit $omega [dict get $model tops $bit] \
                [dict get $states 0 admittance] [dict get $states $code admittance] \
                [dict get $states 0 ratios $bit] [dict get $states $code ratios $bit]} result]} {
            error "bit $bit: $result"
        }
        set figures($bit) $result
        dict set q_on $bit [dict get $result q_on]
        dict set units $bit [expr {[dict get $result capacitance] / [dict get $sizes units_b$bit]}]
    }

    # codes by the port alone
    foreach code {0 31} {
        set admittance [dict get $states $code admittance]
        set code_c($code) [expr {[lindex $admittance 1] / $omega}]
        set code_q($code) [measure::susceptance_ratio "code $code" admittance $admittance]
    }

    # on-resistance by DC
    set values [read_file $folder bank-dc.txt {v(ra) v(rc) i(vra) i(vrc)}]
    if {[catch {measure::on_resistance $values $current_limit} dc_resistance]} {
        error "bank-dc.txt: $dc_resistance"
    }
    set series_ratio [expr {[dict get $figures($dc_bit) series] / $dc_resistance}]

    # unit against the kit's model
    set corner [measure::cap_corner [measure::read_text bank [file join $folder run.sp]]]
    set side [dict get $sizes unit_side_um]
    set hand [measure::cmim_hand $side $side $corner]
    if {[catch {measure::hand_ratio [dict get $units $hand_bit] $hand $hand_band} hand_ratio]} {
        error "bit $hand_bit's unit against $side um at cap_$corner: $hand_ratio"
    }

    # plate bias
    set bias [dict create on {} off {}]
    foreach code $codes {
        set values [read_file $folder bank-op-$code.txt [concat {*}[lmap bit $bits {plates $bit}]]]
        foreach bit $bits {
            set state [expr {$code & (1 << $bit) ? "on" : "off"}]
            foreach column [plates $bit] {
                dict set bias $state "$code $column" [expr {abs([dict get $values $column])}]
            }
        }
    }
    lassign [measure::least [dict get $bias off]] - bias_off
    lassign [measure::greatest [dict get $bias on]] - bias_on

    # switches of the off bits
    set data [measure::read_wrdata [file join $folder bank-tran.txt]]
    set period [expr {1.0 / [dict get $sizes frequency]}]
    set times [dict get $data time]
    set drifts [dict create]
    set peaks [dict create]
    foreach bit $bits {
        foreach column [concat v(b$bit) [plates $bit]] {
            if {![dict exists $data $column]} {
                error "bank-tran.txt: no column $column"
            }
        }
        set gate [tcl::mathfunc::max {*}[lmap value [dict get $data v(b$bit)] {expr {abs($value)}}]]
        if {$gate > $gate_limit} {
            error "bank-tran.txt: bit $bit's gate reaches $gate V, so the bit is not off"
        }
        foreach column [plates $bit] {
            if {[catch {measure::plate_drift $times [dict get $data $column] $period \
                    [dict get $sizes window] [dict get $sizes gap]} drift]} {
                error "bank-tran.txt: $column: $drift"
            }
            dict set drifts $column [expr {abs($drift)}]
        }
        set from [expr {[lindex $times end] - [dict get $sizes window] * $period}]
        foreach {device columns} [switches $bit] {
            set terminals [lmap column $columns {dict get $data $column}]
            dict for {quantity peak} [measure::switch_peaks $times {*}$terminals -from $from] {
                lassign $peak value time
                dict set peaks "$device $quantity" $value
                dict set places "$device $quantity" [list $bit $time]
                dict set bit_peaks $bit "$device $quantity" $value
            }
        }
    }
    lassign [measure::greatest $drifts] drift_column drift
    if {$drift > $drift_limit} {
        error [format "bank-tran.txt: %s moves by %.3f mV between the last %g periods and those %g periods earlier, more than %.3f mV" \
            $drift_column [expr {$drift * 1e3}] [dict get $sizes window] [dict get $sizes gap] [expr {$drift_limit * 1e3}]]
    }

    # figures
    foreach {name key scale digits} {
        c_on_ff c_on 1e15 3 c_off_ff c_off 1e15 3 step_ff step 1e15 3 q_on q_on 1 2 q_off q_off 1 2
        step_q step_q 1 2 r_series_ohm series 1 3 top_phase top_phase 1 5
    } {
        foreach bit $bits {
            measure::show bank_${name}_b$bit [expr {[dict get $figures($bit) $key] * $scale}] %.${digits}f
        }
    }
    foreach bit $bits {
        measure::show bank_unit_ff_b$bit [expr {[dict get $units $bit] * 1e15}] %.3f
    }
    measure::show bank_unit_hand_ff [expr {$hand * 1e15}] %.3f
    measure::show bank_unit_over_hand $hand_ratio %.4f
    measure::show bank_r_dc_ohm $dc_resistance %.3f
    measure::show bank_r_series_over_dc $series_ratio %.4f
    measure::show bank_c_fixed_ff [expr {[lindex [dict get $model fixed] 1] / $omega * 1e15}] %.3f
    foreach code {0 31} {
        measure::show bank_c_code${code}_ff [expr {$code_c($code) * 1e15}] %.3f
        measure::show bank_q_code$code $code_q($code) %.2f
    }
    measure::show bank_model_residual $residual %.2e
    lassign [measure::least $q_on] q_bit q_least
    measure::show bank_q_on_least $q_least %.2f
    foreach bit $bits {
        measure::show bank_off_peak_v_b$bit [lindex [measure::greatest [dict get $bit_peaks $bit]] 1] %.3f
    }
    lassign [measure::greatest $peaks] peak_key peak
    measure::show bank_off_peak_v $peak %.3f
    measure::show bank_plate_drift_mv [expr {$drift * 1e3}] %.3f
    measure::show bank_bias_off_v $bias_off %.3f
    measure::show bank_bias_on_v $bias_on %.3f

    puts "bank_r_series_over_dc at bit $dc_bit"
    puts "bank_unit_over_hand at bit $hand_bit, cap_$corner"
    puts "bank_q_on_least at bit $q_bit"
    lassign $peak_key device quantity
    lassign [dict get $places $peak_key] bit time
    puts [format "bank_off_peak_v at %s %s, bit %d, %.3f ns" $device [dict get $labels $quantity] $bit [expr {$time * 1e9}]]
    puts "bank_plate_drift_mv at $drift_column"
}

if {[catch {bank::main [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]} message]} {
    puts stderr $message
    exit 1
}
