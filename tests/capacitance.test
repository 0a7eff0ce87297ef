namespace import ::tcltest::*

source [file join $root benches capacitance.tcl]

set capacitance_folder [file join $root build test_build capacitance]
file delete -force $capacitance_folder
file mkdir $capacitance_folder

proc capacitance_near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# a core with round numbers, per side, at w = 1e10 rad/s
proc capacitance_op {} {
    dict create outp_dc 0.012 pair_cgdol 0.2e-12 pair_cgd 0.0 pair_cgsol 0.2e-12 pair_cgs 0.1e-12 \
        pair_cgb 0.2e-12 pair_cdg 0.0 pair_csd 0.0 pair_cbd 0.0 pair_cjd 0.1e-12 pair_gm 20e-3 \
        pair_gds 0.0 tail_r 1000.0 tail_cdd 0.0 var_cap 5e-15 var_m 8 var_w 1e-6 var_l 1e-6 var_cfrw 0.0 \
        var_cfrl 0.0 var_ck 10e-15 var_rk 0.0 var_cic 0.0 coil_cox 50e-15 coil_rsub 1e15 \
        coil_csub 50e-15 load 20e-15 c1 1.9e-12 coff 0.2e-12
}

# units and plate of each switched plate, in F
proc capacitance_plates {} {
    dict create pb0 {20e-15 20e-15} pb1 {40e-15 40e-15} pb2 {80e-15 80e-15} pb3 {160e-15 160e-15} \
        pb4 {240e-15 240e-15} co3 {100e-15 100e-15} co4 {100e-15 100e-15}
}

proc capacitance_branches {omega} {
    dict map {name pair} [capacitance_plates] {
        lassign $pair units plate
        list 0.0 [expr {$omega * $units * $plate / ($units + $plate)}]
    }
}

# C1 = 1.9 + 0.1 = 2.0 pF, C2 = 2 * 0.2 + 0.05 + 0.05 + 0.3 + 0.2 = 1.0 pF, C_s = 2 / 3 pF,
# Y1 = j 0.02 S, Y2 = 0.001 + j 0.01 S, gm + Y1 + Y2 = 0.021 + j 0.03 S,
# Y1 Y2 = -2e-4 + j 2e-5, times (0.021 - j 0.03) gives -3.6e-6 + j 6.42e-6, over
# 0.021^2 + 0.03^2 = 1.341e-3 that is Y = -2.6846e-3 + j 4.7875e-3 S, so the branch is 478.75 fF
# the total is 200 + 478.75 + 270 (bank) + 60 (varactor) + 25 (coil) + 20 (load) = 1053.75 fF
test capacitance-table-hand {C_s, the gm-aware branch and the total against the hand calculation} -body {
    set rows [capacitance::table [capacitance_op] 1e10 [capacitance_branches 1e10]]
    list [capacitance_near [dict get $rows c2] 1.0e-12 1e-3] \
        [capacitance_near [dict get $rows cs] 666.667e-15 1e-3] \
        [capacitance_near [dict get $rows branch] 478.75e-15 1e-3] \
        [capacitance_near [dict get $rows branch_g] -2.6846e-3 1e-3] \
        [capacitance_near [dict get $rows bank] 270e-15 1e-3] \
        [capacitance_near [dict get $rows var] 60e-15 1e-3] \
        [capacitance_near [dict get $rows coil] 25e-15 1e-3] \
        [capacitance_near [dict get $rows total] 1053.75e-15 1e-3] \
        [capacitance_near [dict get $rows cs_over_ctank] 0.63266 1e-3]
} -result {1 1 1 1 1 1 1 1 1}

# the tail switch's 0.1 pF at the source: C2 = 1.1 pF, C_s = 2 * 1.1 / 3.1 = 0.70968 pF,
# and the tail row holds the 0.1 pF
test capacitance-table-tail {the tail switch's drain capacitance joins C2} -body {
    set rows [capacitance::table [dict replace [capacitance_op] tail_cdd 0.1e-12] 1e10 [capacitance_branches 1e10]]
    list [capacitance_near [dict get $rows tail] 0.1e-12 1e-3] \
        [capacitance_near [dict get $rows c2] 1.1e-12 1e-3] \
        [capacitance_near [dict get $rows cs] 709.68e-15 1e-3]
} -result {1 1 1}

# with units of j 1e-4 S and a plate of j 4e-5 S the drive gives 1 and 1 / 1.4 V, the probe
# 0.1 and (1 + j 1e-5) / (j 1.4e-4) V, and the branch is j 1e-4 * 4e-5 / 1.4e-4 = j 2.857e-5 S
test capacitance-plate-hand {units, plate and branch from the drive and probe voltages} -body {
    set solved [capacitance::plate {1.0 0.0} [list [expr {1 / 1.4}] 0.0] {0.1 0.0} \
        [measure::complex_divide {1.0 1e-5} {0.0 1.4e-4}]]
    list [capacitance_near [lindex [dict get $solved units] 1] 1e-4 1e-6] \
        [capacitance_near [lindex [dict get $solved plate] 1] 4e-5 1e-6] \
        [capacitance_near [lindex [dict get $solved branch] 1] 2.857143e-5 1e-6]
} -result {1 1 1}

# 1 pF and 10 nH give im Y = 9e-3 - 1 / 90 S at 9e9 rad/s and 1.1e-2 - 1 / 110 S at 1.1e10 rad/s
test capacitance-fit-hand {C and L from two susceptances} -body {
    lassign [capacitance::fit 9e9 [expr {9e-3 - 1 / 90.0}] 1.1e10 [expr {1.1e-2 - 1 / 110.0}]] c l
    list [capacitance_near $c 1e-12 1e-9] [capacitance_near $l 10e-9 1e-9]
} -result {1 1}

test capacitance-fit-falling {a susceptance that falls with frequency gives no capacitance and fails} -body {
    capacitance::fit 9e9 1e-3 1.1e10 -1e-3
} -returnCodes error -match glob -result {fit: susceptances 1e-3 and -1e-3 S give C -*}

test capacitance-crossing-hand {first rise through zero, interpolated} -body {
    capacitance::crossing {1e9 2e9 3e9 4e9} {-3 -1 1 3}
} -result {1 2500000000.0}

test capacitance-crossing-none {a susceptance that never rises through zero fails} -body {
    capacitance::crossing {1e9 2e9 3e9} {1 2 3}
} -returnCodes error -match glob -result {crossing: the susceptance does not rise*}

test capacitance-agreement-inside {4.9 % either way passes} -body {
    list [format %.3f [capacitance::agreement 1.049 1.0]] [format %.3f [capacitance::agreement 0.951 1.0]]
} -result {1.049 0.951}

test capacitance-agreement-outside-high {5.1 % high fails} -body {
    capacitance::agreement 1.051 1.0
} -returnCodes error -match glob -result {*differ by 5.10 %, more than 5 %}

test capacitance-agreement-outside-low {5.1 % low fails} -body {
    capacitance::agreement 0.949 1.0
} -returnCodes error -match glob -result {*differ by -5.10 %, more than 5 %}

# a run folder whose drive run is the table's own capacitance, scaled, against 6 nH
proc capacitance_run {name args} {
    global capacitance_folder
    set options [dict merge {drive 1.0 direct 1.0 outp_dc 0.012 c1n 1.9e-12} $args]
    set folder [file join $capacitance_folder $name]
    file delete -force $folder
    file mkdir $folder
    set op [dict merge [capacitance_op] [list outp_dc [dict get $options outp_dc]]]
    set plates [capacitance_plates]

    set channel [open [file join $folder cells.spice] w]
    puts $channel ".subckt hamor_core vreg en b0 b1 b2 b3 b4 vtune outp outn vss"
    puts $channel "xc1p outp sp cap_cmim w=10u l=10u"
    puts $channel "xc1n outn sn cap_cmim w=10u l=10u"
    puts $channel "xcoff sp sn cap_cmim w=10u l=10u"
    puts $channel "xb0p1 outp pb0p cap_cmim w=3u l=3u"
    puts $channel "xco4p sp co4p cap_cmim w=10u l=10u"
    puts $channel ".ends hamor_core"
    close $channel

    foreach code $capacitance::codes {
        set channel [open [file join $folder capacitors-$code.txt] w]
        puts $channel " Capacitor: Fixed capacitor"
        puts $channel "     device          c.x1.xc1p.c1          c.x1.xc1n.c1         c.x1.xcoff.c1"
        puts $channel "      model             cmim_core             cmim_core             cmim_core"
        puts $channel "capacitance              1.9e-12 [format %21.6e [dict get $options c1n]]                 2e-13"
        close $channel

        set channel [open [file join $folder op-$code.txt] w]
        dict for {key value} $op {
            if {$key ni {c1 coff}} {
                puts $channel "$key = $value"
            }
        }
        close $channel

        set columns [dict create drive {} direct {}]
        for {set f 1.5e9} {$f < 2.55e9} {set f [expr {$f + 1e8}]} {
            set omega [expr {2 * acos(-1) * $f}]
            set total [dict get [capacitance::table $op $omega [capacitance_branches $omega]] total]
            foreach run {drive direct} {
                set coil [expr {$run eq "drive" ? -1.0 / ($omega * 6e-9) : 0.0}]
                set side [list 1e-4 [expr {$omega * $total * [dict get $options $run] + $coil}]]
                set outp [measure::complex_divide {1.0 0.0} $side]
                set row [list $f {*}$outp {*}[measure::complex_subtract {0.0 0.0} $outp]]
                if {$run eq "drive"} {
                    lappend row {*}[measure::complex_multiply $outp {0.5 0.0}]
                    dict for {plate pair} $plates {
                        lassign $pair units own
                        set parent [expr {[string match pb* $plate] ? $outp : [measure::complex_multiply $outp {0.5 0.0}]}]
                        lappend row {*}[measure::complex_multiply $parent [list [expr {$units / ($units + $own)}] 0.0]]
                    }
                }
                dict lappend columns $run $row
            }
            dict for {plate pair} $plates {
                lassign $pair units own
                set across [list 0.0 [expr {$omega * ($units + $own)}]]
                set voltage [measure::complex_divide [list 1.0 [expr {0.1 * $omega * $units}]] $across]
                dict lappend columns probe$plate [list $f 0.1 0.0 0.1 0.0 {*}$voltage]
            }
        }
        dict for {run rows} $columns {
            set channel [open [file join $folder ac-$code-$run.txt] w]
            if {$run eq "drive"} {
                set nodes [concat v(outp) v(outn) v(x1.sp) [lmap plate [dict keys $plates] {string cat v(x1. $plate p)}]]
            } elseif {$run eq "direct"} {
                set nodes {v(outp) v(outn)}
            } else {
                set nodes [list v(outp) v(x1.sp) v(x1.[string range $run 5 end]p)]
            }
            puts $channel "frequency [join [lmap node $nodes {list real($node) imag($node)}]]"
            foreach row $rows {
                puts $channel [join [lmap value $row {format %.10e $value}]]
            }
            close $channel
        }
    }
    return $folder
}

proc capacitance_post {folder} {
    global root
    set status [catch {exec tclsh [file join $root benches capacitance.tcl] $folder} output]
    return [list $status $output]
}

proc capacitance_figure {output name} {
    regexp -line "^$name = (\\S+)$" $output - value
    return $value
}

proc capacitance_replace {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
}

test capacitance-post-hand {the post on a hand-made run folder agrees with itself} -body {
    lassign [capacitance_post [capacitance_run good]] status output
    list $status [capacitance_figure $output c0_cs_ff] [capacitance_figure $output c31_c2_ff] \
        [capacitance_figure $output c0_bit4_ff] \
        [capacitance_near [capacitance_figure $output c0_fit_over_2ceff] 1.0 1e-3] \
        [capacitance_near [capacitance_figure $output c31_total_over_direct] 1.0 1e-3]
} -result {0 666.67 1000.00 120.00 1 1}

test capacitance-post-fit-inside {the table 4.9 % above the fit passes} -body {
    lindex [capacitance_post [capacitance_run fit_inside drive [expr {1 / 1.049}]]] 0
} -result 0

test capacitance-post-fit-outside {the table 5.1 % above the fit fails} -body {
    lassign [capacitance_post [capacitance_run fit_outside drive [expr {1 / 1.051}]]] status output
    list $status [string match "*code 0, table through the fit against 2 C_eff:*differ by 5.10 %*" $output]
} -result {1 1}

test capacitance-post-direct-outside {the table 5.1 % below the tank without the coil fails} -body {
    lassign [capacitance_post [capacitance_run direct_outside direct [expr {1 / 0.949}]]] status output
    list $status [string match "*table against the tank without the coil:*differ by -5.*, more than 5 %*" $output]
} -result {1 1}

test capacitance-post-op-inside {v(outp) at 99 mV passes} -body {
    lindex [capacitance_post [capacitance_run op_inside outp_dc 0.099]] 0
} -result 0

test capacitance-post-op-outside {v(outp) at 101 mV fails as an operating point that did not converge} -body {
    lassign [capacitance_post [capacitance_run op_outside outp_dc 0.101]] status output
    list $status [string match "*did not converge*" $output]
} -result {1 1}

test capacitance-post-c1-inside {C1 0.09 % larger on outn passes} -body {
    lindex [capacitance_post [capacitance_run c1_inside c1n [expr {1.9e-12 * 1.0009}]]] 0
} -result 0

test capacitance-post-c1-outside {C1 0.11 % larger on outn fails} -body {
    lassign [capacitance_post [capacitance_run c1_outside c1n [expr {1.9e-12 * 1.0011}]]] status output
    list $status [string match "*C1 is 1.9e-12 F on outp and 1.9020* F on outn*" $output]
} -result {1 1}

test capacitance-post-missing {a missing probe file fails} -body {
    set folder [capacitance_run missing]
    file delete [file join $folder ac-31-probeco4.txt]
    lassign [capacitance_post $folder] status output
    list $status [string match "*cannot read*ac-31-probeco4.txt*" $output]
} -result {1 1}

test capacitance-post-garbled-op {a garbled operating point fails} -body {
    set folder [capacitance_run garbled_op]
    capacitance_replace [file join $folder op-0.txt] "pair_gm = 20e-3" "pair_gm = 2Oe-3"
    lassign [capacitance_post $folder] status output
    list $status [string match "*op-0.txt' line * 'pair_gm = 2Oe-3' is not 'name = number'*" $output]
} -result {1 1}

test capacitance-post-garbled-ac {a garbled number in the drive run fails} -body {
    set folder [capacitance_run garbled_ac]
    capacitance_replace [file join $folder ac-0-drive.txt] "e+09 " "e+0.9 "
    lassign [capacitance_post $folder] status output
    list $status [string match "*ac-0-drive.txt*is not a finite number*" $output]
} -result {1 1}

test capacitance-post-unknown-mim {a cap_cmim that the table does not place fails} -body {
    set folder [capacitance_run unknown_mim]
    capacitance_replace [file join $folder cells.spice] ".ends" "xcx outp gate cap_cmim w=5u l=5u\n.ends"
    lassign [capacitance_post $folder] status output
    list $status [string match "*cap_cmim xcx between outp and gate is not in the table*" $output]
} -result {1 1}
