set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root measure]
package require measure

namespace eval capacitance {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable codes {0 31}
    variable bank {pb0 pb1 pb2 pb3 pb4}
    variable switched_off {co3 co4}
    # the bias filter's capacitor sits on the switches' gates, away from the tank
    variable outside {{nbf vreg}}
    variable outp_limit 0.1
    variable agreement_limit 0.05
    variable op_names {
        outp_dc pair_cgdol pair_cgd pair_cgsol pair_cgs pair_cgb pair_cdg pair_csd pair_cbd
        pair_cjd pair_gm pair_gds tail_r tail_cdd var_cap var_m var_w var_l var_cfrw var_cfrl
        var_ck var_rk var_cic coil_cox coil_rsub coil_csub load
    }
}

proc capacitance::between {a b fraction} {
    measure::complex_add $a \
        [measure::complex_multiply [measure::complex_subtract $b $a] [list $fraction 0.0]]
}

# inputs

# op-CODE.txt holds one "name = value" line per quantity in SI units, as the deck's print
# writes it. capacitors-CODE.txt is ngspice's "show c : capacitance" listing, in blocks of a
# device line and a capacitance line. ac-CODE-drive.txt, ac-CODE-direct.txt and
# ac-CODE-probePLATE.txt are wrdata tables with a header, the frequency first, then
# real(v(NODE)) and imag(v(NODE)) for each node. cells.spice is the netlist that signoff
# ran, read only for the nodes of each cap_cmim.
proc capacitance::read_op {path} {
    variable op_names
    set values [dict create]
    set number 0
    foreach line [split [measure::read_text read_op $path] \n] {
        incr number
        if {[string trim $line] eq {}} {
            continue
        }
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line - name value]
                || ![measure::finite $value]} {
            error "read_op: '$path' line $number '[string trim $line]' is not 'name = number'"
        }
        if {[dict exists $values $name]} {
            error "read_op: '$path' line $number repeats $name"
        }
        dict set values $name [expr {double($value)}]
    }
    foreach name $op_names {
        if {![dict exists $values $name]} {
            error "read_op: '$path' has no $name"
        }
    }
    return $values
}

proc capacitance::read_capacitors {path} {
    set values [dict create]
    set names {}
    set number 0
    foreach line [split [measure::read_text read_capacitors $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            device {
                set names [lrange $fields 1 end]
            }
            capacitance {
                set numbers [lrange $fields 1 end]
                if {[llength $numbers] != [llength $names]} {
                    error "read_capacitors: '$path' line $number has [llength $numbers] values\
                        for [llength $names] devices"
                }
                foreach name $names value $numbers {
                    if {![measure::finite $value] || $value <= 0} {
                        error "read_capacitors: '$path' line $number gives $name '$value'"
                    }
                    dict set values $name [expr {double($value)}]
                }
                set names {}
            }
        }
    }
    if {[dict size $values] == 0} {
        error "read_capacitors: '$path' lists no capacitors"
    }
    return $values
}

# nodes of each cap_cmim instance of the core, top plate first
proc capacitance::read_mim {path} {
    set text [regsub -all {\n\+} [measure::read_text read_mim $path] { }]
    if {![regexp -nocase {\n\.subckt\s+hamor_core\s[^\n]*\n(.*?)\n\.ends} \n$text - body]} {
        error "read_mim: '$path' holds no subcircuit hamor_core"
    }
    set mims [dict create]
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $fields 3] eq "cap_cmim"} {
            dict set mims [lindex $fields 0] [lrange $fields 1 2]
        }
    }
    if {[dict size $mims] == 0} {
        error "read_mim: '$path' has no cap_cmim in hamor_core"
    }
    return $mims
}

# C1 and C_off from the listing, the switched units from the probes, and no other cap_cmim
proc capacitance::fixed_mim {mims capacitors plates} {
    variable outside
    set sums [dict create c1p 0.0 c1n 0.0 coff 0.0]
    set groups {{outp sp} c1p {outn sn} c1n {sp sn} coff {sn sp} coff}
    dict for {name nodes} $mims {
        lassign $nodes top bottom
        if {[dict exists $groups $nodes]} {
            if {![dict exists $capacitors c.x1.$name.c1]} {
                error "fixed_mim: the capacitor listing has no c.x1.$name.c1"
            }
            set group [dict get $groups $nodes]
            dict set sums $group [expr {[dict get $sums $group] + [dict get $capacitors c.x1.$name.c1]}]
        } elseif {$nodes in $outside} {
            continue
        } elseif {$top ni {outp outn sp sn} || [string range $bottom 0 end-1] ni $plates} {
            error "fixed_mim: cap_cmim $name between $top and $bottom is not in the table"
        }
    }
    dict with sums {
        if {$c1p <= 0 || $coff <= 0} {
            error "fixed_mim: C1 $c1p F and C_off $coff F, both must be above zero"
        }
        if {abs($c1p - $c1n) > 1e-3 * $c1p} {
            error "fixed_mim: C1 is $c1p F on outp and $c1n F on outn"
        }
        return [dict create c1 $c1p coff $coff]
    }
}

proc capacitance::read_ac {path} {
    set data [measure::read_wrdata $path]
    if {![dict exists $data frequency]} {
        error "read_ac: '$path' has no frequency column"
    }
    set nodes [dict create]
    dict for {name values} $data {
        if {$name eq "frequency"} {
            continue
        }
        if {![regexp {^(real|imag)\((.+)\)$} $name - part node]} {
            error "read_ac: '$path' column '$name' is neither real(...) nor imag(...)"
        }
        set other [expr {$part eq "real" ? "imag($node)" : "real($node)"}]
        if {![dict exists $data $other]} {
            error "read_ac: '$path' has $name but no $other"
        }
        if {$part eq "real"} {
            dict set nodes $node [lmap re $values im [dict get $data $other] {list $re $im}]
        }
    }
    return [dict create frequency [dict get $data frequency] nodes $nodes]
}

# arithmetic

# the drive run gives the plate's divider ratio and the probe run, with 1 A into the plate,
# a second equation, so the units' and the plate's own admittance both come out
proc capacitance::plate {parent_drive plate_drive parent_probe plate_probe} {
    set across [measure::complex_subtract $parent_drive $plate_drive]
    set units [measure::complex_divide {-1.0 0.0} \
        [measure::complex_subtract [measure::complex_subtract $parent_probe $plate_probe] \
            [measure::complex_divide [measure::complex_multiply $across $plate_probe] $plate_drive]]]
    dict create units $units \
        plate [measure::complex_divide [measure::complex_multiply $units $across] $plate_drive] \
        branch [measure::complex_divide [measure::complex_multiply $units $across] $parent_drive]
}

proc capacitance::crossing {frequencies susceptances} {
    for {set k 0} {$k < [llength $frequencies] - 1} {incr k} {
        set low [lindex $susceptances $k]
        set high [lindex $susceptances $k+1]
        if {$low < 0 && $high >= 0} {
            set f_low [lindex $frequencies $k]
            set f_high [lindex $frequencies $k+1]
            return [list $k [expr {$f_low + ($f_high - $f_low) * $low / ($low - $high)}]]
        }
    }
    error "crossing: the susceptance does not rise through zero between\
        [lindex $frequencies 0] and [lindex $frequencies end] Hz"
}

# im Y = w C - 1 / (w L) at two frequencies
proc capacitance::fit {omega1 b1 omega2 b2} {
    set c [expr {($omega2 * $b2 - $omega1 * $b1) / ($omega2 * $omega2 - $omega1 * $omega1)}]
    set inverse [expr {$omega1 * $omega1 * $c - $omega1 * $b1}]
    if {$c <= 0 || $inverse <= 0} {
        error "fit: susceptances $b1 and $b2 S give C $c F and 1/L $inverse /H"
    }
    list $c [expr {1.0 / $inverse}]
}

# per side in the odd mode. PSP's c_xy = -dQx/dVy exclude the overlaps, and with the gate at
# ground and the bulk on the source the source node sees cgs + cgb, the drain sees cgd to the
# gate and csd + cbd to the source, and cdg - cgd makes gm complex
proc capacitance::table {op omega branches} {
    variable bank
    variable switched_off
    set rows [dict create]
    dict with op {}

    dict set rows pair_dg [expr {$pair_cgdol + $pair_cgd}]
    dict set rows pair_db $pair_cjd
    dict set rows pair_ds [expr {$pair_csd + $pair_cbd}]
    dict set rows pair_gs [expr {$pair_cgsol + $pair_cgs}]
    dict set rows pair_gb $pair_cgb
    dict set rows pair_cm [expr {$pair_cdg - $pair_cgd}]
    dict set rows c1 $c1
    dict set rows c1_total [expr {$c1 + $pair_cjd + $pair_csd + $pair_cbd}]
    dict set rows coff2 [expr {2 * $coff}]

    # the tail switch's drain, a cascode over its rppd, loads the source with its output
    # resistance and its drain capacitance
    dict set rows tail $tail_cdd
    set source_loss [expr {1.0 / $tail_r}]
    set c2 [expr {2 * $coff + $pair_cgsol + $pair_cgs + $pair_cgb + $tail_cdd}]
    foreach name $switched_off {
        lassign [dict get $branches $name] re im
        dict set rows $name [expr {$im / $omega}]
        set c2 [expr {$c2 + $im / $omega}]
        set source_loss [expr {$source_loss + $re}]
    }
    dict set rows c2 $c2
    set c1_total [dict get $rows c1_total]
    dict set rows cs [expr {$c1_total * $c2 / ($c1_total + $c2)}]

    # the drain current returns into the tank node, so the branch is Y1 Y2 / (gm + Y1 + Y2),
    # whose real part is the negative conductance and whose capacitance falls as gm grows
    set y1 [list $pair_gds [expr {$omega * $c1_total}]]
    set y2 [list $source_loss [expr {$omega * $c2}]]
    set gm [list $pair_gm [expr {-$omega * [dict get $rows pair_cm]}]]
    set branch [measure::complex_divide [measure::complex_multiply $y1 $y2] \
        [measure::complex_add $gm [measure::complex_add $y1 $y2]]]
    dict set rows branch [expr {[lindex $branch 1] / $omega}]
    dict set rows branch_g [lindex $branch 0]

    set bank_total 0.0
    foreach name $bank {
        set value [expr {[lindex [dict get $branches $name] 1] / $omega}]
        dict set rows $name $value
        set bank_total [expr {$bank_total + $value}]
    }
    dict set rows bank $bank_total

    # mosvar's cap is ddx(Qg) of one finger, so each finger's fringe 2 (cfrw w + cfrl l) is added
    set fingers [expr {$var_cap + 2 * ($var_cfrw * $var_w + $var_cfrl * $var_l)}]
    set coupling [measure::complex_divide {1.0 0.0} [list $var_rk [expr {-1.0 / ($omega * $var_ck)}]]]
    dict set rows var [expr {$var_m * $fingers + 2 * [lindex $coupling 1] / $omega + $var_cic}]

    # the oxide capacitance in series with its substrate node, as the model joins them
    set substrate [measure::complex_divide {1.0 0.0} \
        [list [expr {1.0 / $coil_rsub}] [expr {$omega * $coil_csub}]]]
    set oxide [list 0.0 [expr {-1.0 / ($omega * $coil_cox)}]]
    dict set rows coil_oxide $coil_cox
    set coil [measure::complex_divide {1.0 0.0} [measure::complex_add $oxide $substrate]]
    dict set rows coil [expr {[lindex $coil 1] / $omega}]
    dict set rows load $load

    set total 0.0
    foreach name {pair_dg branch bank var coil load} {
        set total [expr {$total + [dict get $rows $name]}]
    }
    dict set rows total $total
    dict set rows cs_over_ctank [expr {[dict get $rows cs] / $total}]
    return $rows
}

proc capacitance::agreement {table ac} {
    variable agreement_limit
    set ratio [expr {$table / $ac}]
    if {abs($ratio - 1) > $agreement_limit} {
        error [format "the table's %.2f fF and the AC run's %.2f fF differ by %.2f %%, more than %g %%" \
            [expr {$table * 1e15}] [expr {$ac * 1e15}] [expr {100 * ($ratio - 1)}] \
            [expr {100 * $agreement_limit}]]
    }
    return $ratio
}

# one state

proc capacitance::run {folder code name frequencies} {
    set path [file join $folder ac-$code-$name.txt]
    set ac [read_ac $path]
    if {$frequencies ne {} && [dict get $ac frequency] ne $frequencies} {
        error "code $code: '$path' is not on the drive run's frequencies"
    }
    dict set ac path $path
    return $ac
}

proc capacitance::voltage {ac node index} {
    if {![dict exists $ac nodes $node]} {
        error "capacitance: '[dict get $ac path]' has no $node"
    }
    lindex [dict get $ac nodes $node] $index
}

# differential admittance, from 1 A into outp and out of outn
proc capacitance::differential {ac index} {
    measure::complex_divide {1.0 0.0} \
        [measure::complex_subtract [voltage $ac v(outp) $index] [voltage $ac v(outn) $index]]
}

proc capacitance::switched {rows solved plate name omega} {
    set figures [list ${name}_ff [dict get $rows $plate]]
    foreach part {units plate} {
        lappend figures ${name}_${part}_ff [expr {[lindex [dict get $solved f0 $plate $part] 1] / $omega}]
    }
    return $figures
}

proc capacitance::state {folder code} {
    variable bank
    variable switched_off
    variable outp_limit
    set pi [expr {acos(-1)}]
    set plates [concat $bank $switched_off]

    set op [read_op [file join $folder op-$code.txt]]
    if {abs([dict get $op outp_dc]) > $outp_limit} {
        error "code $code: v(outp) is [dict get $op outp_dc] V, not within $outp_limit V of 0 V,\
            so the operating point did not converge"
    }
    set op [dict merge $op [fixed_mim [read_mim [file join $folder cells.spice]] \
        [read_capacitors [file join $folder capacitors-$code.txt]] $plates]]

    # small-signal resonance
    set drive [run $folder $code drive {}]
    set frequencies [dict get $drive frequency]
    set susceptances {}
    for {set index 0} {$index < [llength $frequencies]} {incr index} {
        lappend susceptances [lindex [differential $drive $index] 1]
    }
    lassign [crossing $frequencies $susceptances] k f0
    set brackets [list $k [expr {$k + 1}]]
    lassign [lmap index $brackets {lindex $frequencies $index}] f1 f2
    set fraction [expr {($f0 - $f1) / ($f2 - $f1)}]
    set omega0 [expr {2 * $pi * $f0}]

    # plates at the bracketing frequencies and at f0
    foreach name $plates {
        set probe [run $folder $code probe$name $frequencies]
        set parent [expr {$name in $bank ? "v(outp)" : "v(x1.sp)"}]
        foreach index $brackets {
            dict set solved $index $name [plate [voltage $drive $parent $index] \
                [voltage $drive v(x1.${name}p) $index] [voltage $probe $parent $index] \
                [voltage $probe v(x1.${name}p) $index]]
        }
        foreach part {units plate branch} {
            dict set solved f0 $name $part [between [dict get $solved $k $name $part] \
                [dict get $solved [expr {$k + 1}] $name $part] $fraction]
        }
    }
    set rows [table $op $omega0 [dict map {name parts} [dict get $solved f0] {dict get $parts branch}]]

    # the fit returns half the susceptance slope, C + (w / 2) dC/dw, and the gm-aware branch
    # rises with frequency, so the table goes through the same fit before the two are compared
    set fitted {}
    foreach index $brackets {
        set omega [expr {2 * $pi * [lindex $frequencies $index]}]
        set branches [dict map {name parts} [dict get $solved $index] {dict get $parts branch}]
        lappend fitted $omega [lindex $susceptances $index] [dict get [table $op $omega $branches] total]
    }
    lassign $fitted omega1 b1 table1 omega2 b2 table2
    lassign [fit $omega1 $b1 $omega2 $b2] c_eff l_eff
    set table_fit [expr {($omega2 * $omega2 * $table2 - $omega1 * $omega1 * $table1)
        / ($omega2 * $omega2 - $omega1 * $omega1)}]

    # the same tank without the coil's inductance, read at f0
    set direct [run $folder $code direct $frequencies]
    lassign [lmap index $brackets {
        expr {2 * [lindex [differential $direct $index] 1] / (2 * $pi * [lindex $frequencies $index])}
    }] direct1 direct2
    set c_direct [expr {$direct1 + $fraction * ($direct2 - $direct1)}]

    set figures {}
    foreach name {pair_dg pair_db pair_ds pair_gs pair_gb pair_cm c1 c1_total coff2 tail} {
        lappend figures ${name}_ff [dict get $rows $name]
    }
    foreach name $switched_off {
        lappend figures {*}[switched $rows $solved $name [string map {co coff} $name] $omega0]
    }
    foreach name {c2 cs branch} {
        lappend figures ${name}_ff [dict get $rows $name]
    }
    foreach name $bank {
        lappend figures {*}[switched $rows $solved $name [string map {pb bit} $name] $omega0]
    }
    foreach name {bank var coil_oxide coil load total} {
        lappend figures ${name}_ff [dict get $rows $name]
    }
    lappend figures cs_over_ctank [dict get $rows cs_over_ctank]
    lappend figures gm_ms [dict get $op pair_gm]
    lappend figures f_small_ghz $f0
    lappend figures c_eff_ff $c_eff l_eff_nh $l_eff fit_ff $table_fit direct_ff $c_direct
    lappend figures total_over_2ceff [expr {[dict get $rows total] / (2 * $c_eff)}]
    lappend figures fit_over_2ceff [expr {$table_fit / (2 * $c_eff)}]
    lappend figures total_over_direct [expr {[dict get $rows total] / $c_direct}]
    return [dict create figures $figures checks [list \
        "table through the fit against 2 C_eff" $table_fit [expr {2 * $c_eff}] \
        "table against the tank without the coil" [dict get $rows total] $c_direct]]
}

proc capacitance::main {folder} {
    variable codes
    set units {_ff {1e15 2} _ms {1e3 3} _nh {1e9 3} _ghz {1e-9 4}}
    set failures {}
    foreach code $codes {
        set result [state $folder $code]
        foreach {name value} [dict get $result figures] {
            set unit [regexp -inline {_[a-z]+$} $name]
            if {[dict exists $units $unit]} {
                lassign [dict get $units $unit] scale digits
                puts [format "c%s_%s = %.${digits}f" $code $name [expr {$value * $scale}]]
            } else {
                puts [format "c%s_%s = %.4f" $code $name $value]
            }
        }
        foreach {check table ac} [dict get $result checks] {
            if {[catch {agreement $table $ac} message]} {
                lappend failures "code $code, $check: $message"
            }
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {capacitance::main [expr {[llength $argv] ? [lindex $argv 0] : $env(SIGNOFF_DIR)}]} message]} {
        puts stderr $message
        exit 1
    }
}
