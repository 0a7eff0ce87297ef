namespace import ::tcltest::*

source [file join $root tests cases bank_run.tcl]
set bank_folder [file join $root build test_build bank]
file delete -force $bank_folder
file mkdir $bank_folder

proc bank_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc bank_near_complex {value expected tolerance} {
    expr {[measure::magnitude [measure::complex_subtract $value $expected]]
        <= $tolerance * [measure::magnitude $expected]}
}

# status, the figures as a dictionary, the other lines, and the first line of stderr
proc bank_run {folder} {
    global root bank_folder
    set errors [file join $bank_folder errors.txt]
    set status [catch {exec tclsh [file join $root benches bank.tcl] $folder 2> $errors} output]
    set channel [open $errors]
    set message [lindex [split [read $channel] \n] 0]
    close $channel
    if {$status} {
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set figures [dict create]
    set others {}
    foreach line [split [string trim $output] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line - name value]} {
            dict set figures $name $value
        } elseif {$line ne {}} {
            lappend others $line
        }
    }
    list $status $figures $others $message
}

# figures off their hand values by more than the tolerance, and the lines that are missing
proc bank_off {folder expected {lines {}}} {
    lassign [bank_run $folder] status figures others message
    if {$status} {
        return [list failed $message]
    }
    set off {}
    foreach {name hand tolerance} $expected {
        if {![dict exists $figures $name]} {
            lappend off "$name not printed"
        } elseif {abs([dict get $figures $name] - $hand) > $tolerance} {
            lappend off "$name [dict get $figures $name] not $hand"
        }
    }
    foreach line $lines {
        if {$line ni $others} {
            lappend off "no line $line"
        }
    }
    return $off
}

# the status and the message of a run that must fail, and whether any figure was printed
proc bank_failure {folder} {
    lassign [bank_run $folder] status figures others message
    list $status [dict size $figures] $message
}

proc bank_variant {name args} {
    global bank_folder
    bank_run::write_folder [file join $bank_folder $name] {*}$args
}

proc bank_edit {folder file map} {
    set path [file join $folder $file]
    set channel [open $path]
    set text [read $channel]
    close $channel
    files::write_text $path [string map $map $text]
    return $folder
}

proc bank_drop {folder file name} {
    set path [file join $folder $file]
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    files::write_text $path [join [lsearch -all -inline -not -glob $lines "$name = *"] \n]
    return $folder
}

# one state

# i(vp) = -(Y + X) and i(vn) = Y - X with Y = 1e-5 + j 1e-3 S and a common-mode X, and the
# plates at +-(0.3 + j 0.02) V over a common 0.01 V, so Y and b = 0.6 + j 0.04 come out
test bank-state-hand {admittance and plate ratio from the source currents} -body {
    set values {
        real(v(outp)) 0.5 imag(v(outp)) 0.0 real(v(outn)) -0.5 imag(v(outn)) 0.0
        real(i(vp)) -3e-5 imag(i(vp)) -1.5e-3 real(i(vn)) -1e-5 imag(i(vn)) 5e-4
        real(v(x1.pb0p)) 0.31 imag(v(x1.pb0p)) 0.02 real(v(x1.pb0n)) -0.29 imag(v(x1.pb0n)) -0.02
    }
    set state [measure::bank_state $values 0]
    lassign [dict get $state admittance] conductance susceptance
    lassign [dict get $state ratios 0] real imaginary
    list [bank_near $conductance 1e-5 1e-9] [bank_near $susceptance 1e-3 1e-9] \
        [bank_near $real 0.6 1e-9] [bank_near $imaginary 0.04 1e-9]
} -result {1 1 1 1}

test bank-state-missing {a state without a plate's imaginary part fails} -body {
    measure::bank_state {
        real(v(outp)) 0.5 imag(v(outp)) 0.0 real(v(outn)) -0.5 imag(v(outn)) 0.0
        real(i(vp)) 0.0 imag(i(vp)) 0.0 real(i(vn)) 0.0 imag(i(vn)) 0.0
        real(v(x1.pb0p)) 0.3 imag(v(x1.pb0p)) 0.0 real(v(x1.pb0n)) -0.3
    } 0
} -returnCodes error -result {phasor: no imag(v(x1.pb0n))}

# the solve

# the first column's pivot is in the second row; 2 x1 = 2 + j 2 gives x1 = 1 + j, and
# j x0 + x1 = -1 + j 2 gives x0 = (-2 + j) / j = 1 + j 2
test bank-solve-hand {a complex system that needs a row swap} -body {
    lassign [measure::complex_solve {{{0.0 0.0} {2.0 0.0}} {{0.0 1.0} {1.0 0.0}}} \
        {{2.0 2.0} {-1.0 2.0}} 1e-6] first second
    list [bank_near_complex $first {1.0 2.0} 1e-12] [bank_near_complex $second {1.0 1.0} 1e-12]
} -result {1 1}

test bank-solve-singular {a row twice another fails} -body {
    measure::complex_solve {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0} {4.0 0.0}}} {{1.0 0.0} {2.0 0.0}} 1e-6
} -returnCodes error -result {complex_solve: column 1's greatest pivot 0 is not above 1e-06 of the largest entry 4}

test bank-solve-shape {a matrix with a row short fails} -body {
    measure::complex_solve {{{1.0 0.0} {2.0 0.0}} {{2.0 0.0}}} {{1.0 0.0} {2.0 0.0}} 1e-6
} -returnCodes error -result {complex_solve: a row of 1 entries for 2 unknowns}

# the model

# two bits at w = 1e10 rad/s with Y0 = 1e-6 + j 5e-4 S, T0 = j 1e-3 S and T1 = j 2e-3 S,
# so C_top / 2 is 100 and 200 fF. Bit 0's ratio b0 is 0.75 + j 0.005 all off, j 0.01 on
# and 0.8 + j 0.005 with bit 1 on. Bit 1's b1 is 0.8 + j 0.004 all off, 0.7 + j 0.004
# with bit 0 on and j 0.02 on. Y(0) = 1.4e-5 + j 1.15e-3 S, Y(1) = 1.9e-5 + j 2.1e-3 S
# and Y(2) = 4.6e-5 + j 2.7e-3 S follow.
proc bank_hand_states {} {
    dict create \
        0 {admittance {1.4e-5 1.15e-3} ratios {0 {0.75 0.005} 1 {0.8 0.004}}} \
        1 {admittance {1.9e-5 2.1e-3} ratios {0 {0.0 0.01} 1 {0.7 0.004}}} \
        2 {admittance {4.6e-5 2.7e-3} ratios {0 {0.8 0.005} 1 {0.0 0.02}}}
}

test bank-model-hand {Y0 and each T from three states} -body {
    set model [measure::bank_model [bank_hand_states] {0 1} 1e-6]
    list [bank_near_complex [dict get $model fixed] {1e-6 5e-4} 1e-9] \
        [bank_near_complex [dict get $model tops 0] {0.0 1e-3} 1e-9] \
        [bank_near_complex [dict get $model tops 1] {0.0 2e-3} 1e-9]
} -result {1 1 1}

# bit 0 on is T0 (1 - j 0.01) = 1e-5 + j 1e-3 S, which is 100 fF at Q 100 and
# 1e-5 / (1e-10 + 1e-6) = 9.999 ohm. Off it is T0 (0.25 - j 0.005) = 5e-6 + j 2.5e-4 S,
# 25 fF at Q 50. Its step Y(1) - Y(0) = 5e-6 + j 9.5e-4 S is 95 fF at Q 190. Bit 1 moves
# b0 and bit 0 moves b1, so dividing the step by bit 0's own swing 0.75 - j 0.005 would
# give C / 2 = 126.67 fF and not 100 fF.
test bank-bit-hand {C, Q, series R and step of a bit whose neighbour moves} -body {
    set states [bank_hand_states]
    set model [measure::bank_model $states {0 1} 1e-6]
    set bit [measure::bank_bit 1e10 [dict get $model tops 0] [dict get $states 0 admittance] \
        [dict get $states 1 admittance] [dict get $states 0 ratios 0] [dict get $states 1 ratios 0]]
    list [bank_near [dict get $bit capacitance] 200e-15 1e-9] \
        [expr {abs([dict get $bit top_phase]) < 1e-9}] \
        [bank_near [dict get $bit c_on] 100e-15 1e-9] [bank_near [dict get $bit q_on] 100 1e-9] \
        [bank_near [dict get $bit series] 9.999000 1e-6] \
        [bank_near [dict get $bit c_off] 25e-15 1e-9] [bank_near [dict get $bit q_off] 50 1e-9] \
        [bank_near [dict get $bit step] 95e-15 1e-9] [bank_near [dict get $bit step_q] 190 1e-9]
} -result {1 1 1 1 1 1 1 1 1}

test bank-model-singular {a bit whose ratio is the same in every state fails} -body {
    set states [bank_hand_states]
    foreach code {0 1 2} {
        dict set states $code ratios 1 {0.8 0.004}
    }
    measure::bank_model $states {0 1} 1e-6
} -returnCodes error -match glob -result {bank_model: the states do not fix bit 1, whose pivot 0 is not above 1e-06 *}

test bank-model-missing {a bit without its state fails} -body {
    measure::bank_model [dict remove [bank_hand_states] 2] {0 1} 1e-6
} -returnCodes error -result {bank_model: no state of code 2}

# Y(0) over 1 - 1e-3 is missed by 1e-3 of it
test bank-residual-hand {the miss at a state as a fraction of its admittance} -body {
    set states [bank_hand_states]
    set model [measure::bank_model $states {0 1} 1e-6]
    set state [dict get $states 0]
    dict set state admittance [measure::complex_divide [dict get $state admittance] {0.999 0.0}]
    list [expr {[measure::bank_residual $model [dict get $states 0] 1e-3] < 1e-12}] \
        [format %.6f [measure::bank_residual $model $state 1.001e-3]] \
        [catch {measure::bank_residual $model $state 0.999e-3} message] $message
} -result {1 0.001000 1 {bank_residual: the model misses the admittance by 0.001 of it, more than 0.000999}}

# one bit

test bank-bit-negative {a top admittance that is not capacitive fails} -body {
    measure::bank_bit 1e10 {0.0 -1e-3} {1e-5 1e-3} {2e-5 2e-3} {0.8 0.0} {0.1 0.0}
} -returnCodes error -match glob -result {bank_bit: C_top / 2 is -1e-13 + j * F, its real part not above zero}

test bank-quality-lossless {a lossless admittance has no Q and fails} -body {
    measure::quality test {0.0 1e-3}
} -returnCodes error -result {test: admittance 0.0 + j 1e-3 S is not a lossy capacitance}

test bank-susceptance-ratio {either sign, and no conductance fails} -body {
    list [measure::susceptance_ratio test step {-1e-5 1e-3}] \
        [catch {measure::susceptance_ratio test step {0.0 1e-3}} message] $message
} -result {-100.0 1 {test: step 0.0 + j 1e-3 S has no conductance}}

# the kit's unit

# 1.5 fF/um^2 times 12.96 um^2 plus 40 aF/um times 14.4 um is 19.44 + 0.576 fF, and the
# area part 0.9 or 1.1 times that at cap_bcs and cap_wcs
test bank-cmim-hand {a 3.6 um unit at the three cap corners} -body {
    lmap corner {typ bcs wcs} {format %.3f [expr {[measure::cmim_hand 3.6 3.6 $corner] * 1e15}]}
} -result {20.016 18.072 21.960}

test bank-cap-corner {the cap section of a deck} -body {
    list [measure::cap_corner ".lib /a/cornerMOSlv.lib mos_ss\n.lib /a/cornerCAP.lib cap_wcs\n"] \
        [measure::cap_corner ".LIB /a/cornerCAP.lib CAP_BCS_MISMATCH"] \
        [measure::cap_corner ".lib cornerCAP.lib cap_typ_stat"]
} -result {wcs bcs typ}

test bank-cap-corner-none {a deck without the cap corner fails} -body {
    measure::cap_corner ".lib /a/cornerMOSlv.lib mos_tt\n"
} -returnCodes error -result {cap_corner: the deck names cornerCAP.lib 0 times, not once}

test bank-cap-corner-unknown {an unknown cap section fails} -body {
    measure::cap_corner ".lib /a/cornerCAP.lib cap_low"
} -returnCodes error -match glob -result {cap_corner: section 'cap_low'*}

test bank-hand-inside {4.9 % either way passes} -body {
    list [format %.3f [measure::hand_ratio 1.049 1.0 0.05]] [format %.3f [measure::hand_ratio 0.951 1.0 0.05]]
} -result {1.049 0.951}

test bank-hand-high {5.1 % high fails} -body {
    measure::hand_ratio 1.051 1.0 0.05
} -returnCodes error -match glob -result {hand_ratio: * is 1.0510 of the hand value *}

test bank-hand-low {5.1 % low fails} -body {
    measure::hand_ratio 0.949 1.0 0.05
} -returnCodes error -match glob -result {hand_ratio: * is 0.9490 of the hand value *}

test bank-hand-mistakes {a factor of 2 and fF read as F fail} -body {
    list [catch {measure::hand_ratio 40.032e-15 20.016e-15 0.05}] \
        [catch {measure::hand_ratio 20.016 20.016e-15 0.05}]
} -result {1 1}

# the DC case

test bank-on-resistance-hand {5 mV over 0.25 mA is 20 ohm} -body {
    measure::on_resistance {v(ra) 2.5e-3 v(rc) -2.5e-3 i(vra) -2.5e-4 i(vrc) 2.5e-4} 0.01
} -result 20.0

test bank-on-resistance-leak {currents 2 % apart fail} -body {
    measure::on_resistance {v(ra) 2.5e-3 v(rc) -2.5e-3 i(vra) -2.5e-4 i(vrc) 2.45e-4} 0.01
} -returnCodes error -match glob -result {on_resistance: * more than 1.0 % apart}

test bank-on-resistance-none {no current fails} -body {
    measure::on_resistance {v(ra) 2.5e-3 v(rc) -2.5e-3 i(vra) 0.0 i(vrc) 0.0} 0.01
} -returnCodes error -match glob -result {on_resistance: the current * is not above zero}

# extremes

test bank-least-orders {the least in both orders} -body {
    list [measure::least {a 3.0 b 1.0 c 2.0}] [measure::least {c 2.0 b 1.0 a 3.0}]
} -result {{b 1.0} {b 1.0}}

test bank-greatest-orders {the greatest in both orders} -body {
    list [measure::greatest {a 3.0 b 1.0 c 2.0}] [measure::greatest {c 2.0 b 1.0 a 3.0}]
} -result {{a 3.0} {a 3.0}}

test bank-least-empty {no values fail} -body {
    measure::least {}
} -returnCodes error -result {least: no values}

# switch voltages

# the drain at 1.5 V over the source at 0.65 V and the gate at 0 V at t = 1
test bank-switch-peaks-hand {vgs, vgd and vds of one switch} -body {
    measure::switch_peaks {0 1 2 3} {0.65 1.5 0.65 -0.1} {0 0 0 0} {0.65 0.65 0.6 0.65}
} -result {vgs {0.65 0} vgd {1.5 1} vds {0.85 1}}

# 1 mV/s over windows of 2 s that end 2 s apart
test bank-drift-hand {the drift of a ramp} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    format %.6f [measure::plate_drift $times [lmap t $times {expr {1e-3 * $t}}] 1.0 2 2]
} -result 0.002000

test bank-drift-short {a record shorter than the windows fails} -body {
    measure::plate_drift {0 1 2 3} {0 0 0 0} 1.0 2 2
} -returnCodes error -match glob -result {plate_drift: the record starts at 0 s, after -1.0 s*}

# the post

# bit 4 has 13 units of 20.016 fF, so C / 2 = 130.104 fF and T = j w 130.104 fF. On, 1 - b =
# 0.99 - j 0.015 gives 0.99 C / 2 = 128.803 fF at Q 0.99 / 0.015 = 66.00 and R = 0.015 /
# (w (C / 2)(0.99^2 + 0.015^2)) = 11.761 ohm. Off, 0.2 - j 0.004 gives 26.021 fF at Q 50.
# The step is T (0.79 - j 0.011), 102.782 fF at Q 0.79 / 0.011 = 71.82. Code 0 is Y0's
# 5 fF and 1 uS with each bit's off part, 52.538 fF and 14.511 uS, so Q 36.21. Code 31 is
# 5 fF with 0.99 of 260.208 fF, 262.606 fF and 37.359 uS, so Q 70.29. Bit 2 has the least
# Q on, 0.99 / 0.0165 = 60, and bit 3 the greatest plate swing, 0.65 + 0.85 V.
set bank_default [bank_variant default]
set bank_figures {
    bank_c_on_ff_b4 128.803 0.001 bank_c_off_ff_b4 26.021 0.001 bank_step_ff_b4 102.782 0.001
    bank_q_on_b4 66.00 0.01 bank_q_off_b4 50.00 0.01 bank_step_q_b4 71.82 0.01
    bank_r_series_ohm_b4 11.761 0.001 bank_top_phase_b4 0.0 1e-5
    bank_q_on_b2 60.00 0.01 bank_q_on_b0 100.00 0.01 bank_c_on_ff_b0 9.908 0.001
    bank_c_off_ff_b0 2.502 0.001 bank_q_off_b0 10.00 0.01
    bank_unit_ff_b0 20.016 0.001 bank_unit_ff_b4 20.016 0.001
    bank_unit_hand_ff 20.016 0.001 bank_unit_over_hand 1.0 0.0001
    bank_r_dc_ohm 10.000 0.001 bank_r_series_over_dc 1.1761 0.0001
    bank_c_fixed_ff 5.000 0.001 bank_c_code0_ff 52.538 0.001 bank_q_code0 36.21 0.01
    bank_c_code31_ff 262.606 0.001 bank_q_code31 70.29 0.01 bank_model_residual 0.0 1e-12
    bank_q_on_least 60.00 0.01 bank_off_peak_v_b3 1.500 0.001 bank_off_peak_v_b4 1.470 0.001
    bank_off_peak_v 1.500 0.001 bank_plate_drift_mv 0.0 0.001
    bank_bias_off_v 0.640 0.001 bank_bias_on_v 0.003 0.001
}
set bank_lines {
    {bank_r_series_over_dc at bit 4}
    {bank_unit_over_hand at bit 4, cap_typ}
    {bank_q_on_least at bit 2}
    {bank_off_peak_v at xmb3p gate-drain, bit 3, 2.042 ns}
}

test bank-post-figures {the figures of a bank without coupling} -body {
    bank_off $bank_default $bank_figures $bank_lines
} -result {}

# bit 4 switching moves bit 3's ratio by 0.05, which takes T3 0.05 = j w 3.002 fF out of
# bit 4's step and out of code 31. Dividing the step by bit 4's own swing 0.79 - j 0.011
# would give C / 2 = 126.30 fF, a unit of 19.431 fF, and pass the hand band.
test bank-post-coupling {a bit that moves another's plates keeps its own figures} -body {
    bank_off [bank_variant coupling coupling {{4 3 {0.05 0.0}}}] {
        bank_step_ff_b4 99.780 0.001 bank_c_code31_ff 259.604 0.001 bank_model_residual 0.0 1e-12
        bank_c_on_ff_b4 128.803 0.001 bank_c_off_ff_b4 26.021 0.001 bank_q_on_b4 66.00 0.01
        bank_q_off_b4 50.00 0.01 bank_unit_ff_b4 20.016 0.001 bank_unit_ff_b3 20.016 0.001
        bank_c_on_ff_b3 59.448 0.001 bank_step_ff_b3 50.440 0.001
    }
} -result {}

# a phase of -0.06 multiplies bit 4's on admittance w (C / 2)(0.015 + j 0.99) by 1 - j 0.06,
# which gives 0.0744 + j 0.9891, so 128.686 fF at Q 13.29 with the unit unchanged
test bank-post-top-phase {a top admittance with a phase is a figure} -body {
    bank_off [bank_variant top_phase bits {4 {phase -0.06}}] {
        bank_top_phase_b4 -0.06 1e-5 bank_unit_ff_b4 20.016 0.001 bank_c_on_ff_b4 128.686 0.001
        bank_q_on_b4 13.29 0.01 bank_q_on_least 13.29 0.01
    } {{bank_q_on_least at bit 4}}
} -result {}

test bank-post-fixed-negative {a fixed part with a negative conductance passes} -body {
    bank_off [bank_variant fixed_negative fixed {-1e-5 5e-5}] \
        {bank_c_fixed_ff 5.000 0.001 bank_c_on_ff_b4 128.803 0.001 bank_c_code0_ff 52.538 0.001}
} -result {}

test bank-post-residual-inside {code 31 missed by 0.99e-3 passes} -body {
    bank_off [bank_variant residual_inside miss 0.99e-3] {bank_model_residual 0.99e-3 0.005e-3}
} -result {}

test bank-post-residual-outside {code 31 missed by 1.01e-3 fails} -body {
    bank_failure [bank_variant residual_outside miss 1.01e-3]
} -result {1 0 {code 31: bank_residual: the model misses the admittance by 0.00101 of it, more than 0.001}}

test bank-post-singular {a bit whose ratio is the same on and off fails} -body {
    bank_failure [bank_variant singular bits {2 {off {0.01 0.0165}}}]
} -match glob -result {1 0 {bank_model: the states do not fix bit 2, whose pivot 0 is not above 1e-06 of the largest entry *}}

test bank-post-near-singular {a bit whose ratio moves by 1e-8 fails} -body {
    bank_failure [bank_variant near_singular bits {2 {off {0.01000001 0.0165}}}]
} -match glob -result {1 0 {bank_model: the states do not fix bit 2, whose pivot 1e-08 is not above 1e-06 *}}

# bit 4 at 1 - b = 0.99 - j 0.018 has Q 55, and bit 0 at 0.99 - j 0.0198 Q 50
test bank-post-least-last {the least Q on at the last bit} -body {
    bank_off [bank_variant least_last bits {4 {on {0.01 0.018}}}] \
        {bank_q_on_least 55.00 0.01} {{bank_q_on_least at bit 4}}
} -result {}

test bank-post-least-first {the least Q on at the first bit} -body {
    bank_off [bank_variant least_first bits {0 {on {0.01 0.0198}}}] \
        {bank_q_on_least 50.00 0.01} {{bank_q_on_least at bit 0}}
} -result {}

test bank-post-greatest-moved {the greatest switch voltage at the last bit} -body {
    bank_off [bank_variant greatest_moved bits {4 {swing 0.90}}] {bank_off_peak_v 1.550 0.001} \
        {{bank_off_peak_v at xmb4p gate-drain, bit 4, 2.042 ns}}
} -result {}

test bank-post-hand-inside {units 4.9 % high pass} -body {
    bank_off [bank_variant hand_inside unit [expr {20.016e-15 * 1.049}]] {bank_unit_over_hand 1.049 0.0001}
} -result {}

test bank-post-hand-outside {units 5.1 % high fail} -body {
    bank_failure [bank_variant hand_outside unit [expr {20.016e-15 * 1.051}]]
} -result {1 0 {bit 4's unit against 3.6 um at cap_typ: hand_ratio: 2.104e-14 is 1.0510 of the hand value 2.002e-14, outside 1 +- 0.05}}

test bank-post-corner {the wcs unit against the wcs hand value} -body {
    bank_off [bank_variant corner_wcs unit 21.960e-15 corner cap_wcs] \
        {bank_unit_hand_ff 21.960 0.001 bank_unit_over_hand 1.0 0.0001} {{bank_unit_over_hand at bit 4, cap_wcs}}
} -result {}

test bank-post-corner-left-out {the typical unit at cap_wcs fails} -body {
    bank_failure [bank_variant corner_left_out corner cap_wcs]
} -match glob -result {1 0 {bit 4's unit against 3.6 um at cap_wcs: hand_ratio: * is 0.9115 of the hand value *}}

test bank-post-drift-inside {a plate that moves 0.9 mV over the gap passes} -body {
    bank_off [bank_variant drift_inside ramp {v(x1.pb4m) 0.9e-3}] {bank_plate_drift_mv 0.900 0.001} \
        {{bank_plate_drift_mv at v(x1.pb4m)}}
} -result {}

test bank-post-drift-outside {a plate that moves 1.1 mV over the gap fails} -body {
    bank_failure [bank_variant drift_outside ramp {v(x1.pb4m) 1.1e-3}]
} -result {1 0 {bank-tran.txt: v(x1.pb4m) moves by 1.100 mV between the last 2 periods and those 2 periods earlier, more than 1.000 mV}}

# 1 - b = 0.25 + j 0.025 off gives the bit a negative conductance, so it has no Q
test bank-post-active {an off bit with a negative conductance fails} -body {
    bank_failure [bank_variant active bits {0 {off {0.75 -0.025}}}]
} -match glob -result {1 0 {bit 0: bank_bit: admittance -* S is not a lossy capacitance}}

test bank-post-gate {a bit on in the transient fails} -body {
    bank_failure [bank_variant gate gate 1.2]
} -result {1 0 {bank-tran.txt: bit 0's gate reaches 1.2 V, so the bit is not off}}

test bank-post-leak-inside {DC currents 0.9 % apart pass} -body {
    bank_off [bank_variant leak_inside returned 0.991] {bank_r_dc_ohm 10.000 0.001}
} -result {}

test bank-post-leak-outside {DC currents 1.1 % apart fail} -body {
    bank_failure [bank_variant leak_outside returned 0.989]
} -match glob -result {1 0 {bank-dc.txt: on_resistance: * more than 1.0 % apart}}

# missing and garbled files

test bank-post-missing-ac {a missing state fails} -body {
    set folder [bank_variant missing_ac]
    file delete [file join $folder bank-ac-8.txt]
    bank_failure $folder
} -match glob -result {1 0 {read_values: cannot read '*bank-ac-8.txt'*}}

test bank-post-missing-plate {a state without one plate's imaginary part fails} -body {
    bank_failure [bank_drop [bank_variant missing_plate] bank-ac-8.txt imag(v(x1.pb2n))]
} -result {1 0 {bank-ac-8.txt: imag(v(x1.pb2n)) is missing}}

test bank-post-missing-deck {a missing run.sp fails} -body {
    set folder [bank_variant missing_deck]
    file delete [file join $folder run.sp]
    bank_failure $folder
} -match glob -result {1 0 {bank: cannot read '*run.sp'*}}

test bank-post-missing-tran {a missing transient fails} -body {
    set folder [bank_variant missing_tran]
    file delete [file join $folder bank-tran.txt]
    bank_failure $folder
} -match glob -result {1 0 {read_wrdata: cannot read '*bank-tran.txt'*}}

test bank-post-garbled-ac {a garbled value fails} -body {
    bank_failure [bank_edit [bank_variant garbled_ac] bank-ac-0.txt [list "real(v(outp)) = 5" "real(v(outp)) = x5"]]
} -result {1 0 {bank-ac-0.txt: read_values: real(v(outp)) 'x5.000000000000000e-01' is not a finite number}}

test bank-post-garbled-dc {an error line in place of a value fails} -body {
    bank_failure [bank_edit [bank_variant garbled_dc] bank-dc.txt [list "i(vrc)" "Error: no such vector i(vrc)\ni(vrc)"]]
} -result {1 0 {bank-dc.txt: line 'Error: no such vector i(vrc)' is not name = value}}

test bank-post-garbled-sizes {a size that is missing fails} -body {
    bank_failure [bank_edit [bank_variant garbled_sizes] bank-sizes.txt {units_b3 units_3}]
} -result {1 0 {bank-sizes.txt: units_b3 is missing}}

test bank-post-garbled-tran {a transient row that is cut short fails} -body {
    set folder [bank_variant garbled_tran]
    set path [file join $folder bank-tran.txt]
    set channel [open $path]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 5 [lrange [lindex $lines 5] 0 10]
    files::write_text $path [join $lines \n]\n
    bank_failure $folder
} -match glob -result {1 0 {read_wrdata: '*bank-tran.txt' line 6 has 11 fields, the header has 23}}
