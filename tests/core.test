namespace import ::tcltest::*

source [file join $root cells hamor_vco_params.tcl]

# instance name to its nodes and parameters
proc core_instances {} {
    global root
    set channel [open [file join $root cells hamor_core.spice]]
    set text [read $channel]
    close $channel
    set instances {}
    foreach line [split $text \n] {
        if {![regexp {^(x\S+)\s+(.*)$} $line - name rest]} {
            continue
        }
        set nodes {}
        set parameters {}
        foreach word $rest {
            if {[regexp {^([a-zA-Z_]+)=(\S+)$} $word - key value]} {
                dict set parameters [string tolower $key] [string trimright $value u]
            } else {
                lappend nodes $word
            }
        }
        dict set instances $name [list nodes $nodes parameters $parameters]
    }
    return $instances
}

proc core_value {instances name key} {
    return [dict get $instances $name parameters $key]
}

proc core_count {instances pattern} {
    llength [lsearch -all -glob [dict keys $instances] $pattern]
}

test core-params-pair {the pair of the schematic is the one in the parameters} -body {
    set instances [core_instances]
    set pair [dict get $hamor::vco::core pair]
    list [expr {[core_value $instances xm1 w] == [dict get $pair width]}] \
        [expr {[core_value $instances xm2 ng] == [dict get $pair fingers]}] \
        [expr {[core_value $instances xm1 l] == [dict get $pair length]}]
} -result {1 1 1}

test core-params-divider {C1, C_off and the C_off parts of b3 and b4} -body {
    set instances [core_instances]
    set core $hamor::vco::core
    set result [list [expr {[core_count $instances xc1p*] == [dict get $core c1 units]}] \
        [expr {[core_count $instances xc1n*] == [dict get $core c1 units]}] \
        [expr {[core_value $instances xc1p1 w] == [dict get $core c1 side]}] \
        [expr {[core_value $instances xcoff w] == [dict get $core c_off side]}]]
    foreach bit {3 4} {
        lappend result [expr {[core_value $instances xco${bit}p w] == [dict get $core c_off_bits $bit side]}] \
            [expr {[core_value $instances xmco$bit w] == [dict get $core c_off_bits $bit switch]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

# each bit's two series switches, xmbBITp and xmbBITn
test core-params-bank {units per bit, their size and their switches} -body {
    set instances [core_instances]
    set bank [dict get $hamor::vco::core bank]
    set result {}
    foreach bit {0 1 2 3 4} units [dict get $bank units] {
        set width [expr {$units * [dict get $bank switch_per_unit]}]
        lappend result [expr {[core_count $instances xb${bit}p*] == $units
            && [core_count $instances xb${bit}n*] == $units
            && [core_value $instances xb${bit}p1 w] == [dict get $bank unit_side]
            && [core_count $instances xmb${bit}?] == [dict get $bank switches]
            && [core_value $instances xmb${bit}p w] == $width
            && [core_value $instances xmb${bit}n w] == $width}]
    }
    set result
} -result {1 1 1 1 1}

test core-params-tank {varactor, tail, gate bias and coil} -body {
    set instances [core_instances]
    set core $hamor::vco::core
    list [expr {[core_value $instances xvar w] == [dict get $core varactor w]}] \
        [expr {[core_value $instances xvar nx] == [dict get $core varactor nx]}] \
        [expr {[core_count $instances xrtp*] == [dict get $core tail resistor units]}] \
        [expr {[core_value $instances xrtp0 l] == [dict get $core tail resistor length]}] \
        [expr {[core_value $instances xmswp w] == [dict get $core tail switch width]}] \
        [expr {[core_value $instances xmswn ng] == [dict get $core tail switch fingers]}] \
        [expr {[core_value $instances xrg1 l] == [dict get $core gate_bias top length]}] \
        [expr {[core_value $instances xrg2 l] == [dict get $core gate_bias bottom length]}] \
        [expr {[core_value $instances xl w] == [dict get $core coil w]}] \
        [expr {[core_value $instances xl d] == [dict get $core coil d]}] \
        [expr {[core_value $instances xl q] == [dict get $core coil q]}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# the replica is 1/N of one side: one switch finger, and N/2 times one side's resistance
# because its resistor also carries the servo's ga branch
test core-params-replica {replica, servo and bias filter} -body {
    set instances [core_instances]
    set core $hamor::vco::core
    set fingers [dict get $core tail switch fingers]
    set side_units [dict get $core tail resistor units]
    list [expr {[core_count $instances {xrr[0-9]*}] == [dict get $core replica resistor_units]}] \
        [expr {[dict get $core replica resistor_units] * $side_units == $fingers / 2}] \
        [expr {[core_value $instances xmsr w] == [dict get $core replica switch_width]}] \
        [expr {[core_value $instances xmsr w] * $fingers == [dict get $core tail switch width]}] \
        [expr {[core_value $instances xmpr w] * $fingers == [dict get $core pair width]}] \
        [expr {[core_count $instances {xrc[0-9]*}] == [dict get $core replica servo_units]}] \
        [expr {[core_value $instances xrf l] == [dict get $core bias_filter resistor length]}] \
        [expr {[core_count $instances xcf*] == [dict get $core bias_filter capacitor units]}]
} -result {1 1 1 1 1 1 1 1}

# the kit's cap_cmim generator draws 2 to 30 um
test core-mim-sizes {every MIM of the core within the generator's range} -body {
    set instances [core_instances]
    set outside {}
    dict for {name instance} $instances {
        if {[lindex [dict get $instance nodes] end] ne "cap_cmim"} {
            continue
        }
        set side [dict get $instance parameters w]
        if {$side < 2.0 || $side > 30.0} {
            lappend outside $name
        }
    }
    set outside
} -result {}
