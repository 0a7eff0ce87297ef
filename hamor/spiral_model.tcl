# TopMetal2 and its oxide from the SG13G2 Process Specification, sections 1.1, 2.13 and 2.16
namespace eval hamor {
    variable spiral_process {
        frequency 1.82e9
        sheet_resistance 0.011
        width_delta -0.14
        thickness 3.0
        tc1 3.8e-3
        oxide_thickness 11.21
        oxide_permittivity 4.1
        silicon_permittivity 11.9
    }
}

# k is the block coil's figure from tests/cases/spiral_halves.py, and the substrate depth
# is the one at which the substrate loss at 1.82 GHz peaks, so the model does not flatter the tank
proc hamor::spiral_model_defaults {} {
    return {k 0.76 substrate_resistivity 50 substrate_depth 60}
}

# smallest inner diameter that the kit's inductor PCell draws, its inductor_minD
proc hamor::spiral_minimum_diameter {w s turns} {
    set floor [list apply {{value} {expr {floor($value / 0.005 + 1e-6) * 0.005}}}]
    set cross [expr {[{*}$floor [expr {$w / sqrt(2) + $s / 2.0}]] + [{*}$floor [expr {$s * 0.4143}]]}]
    if {$turns == 2} {
        return [{*}$floor [expr {($cross + 0.02 + $w) * 2 * (1 + sqrt(2)) + 0.01}]]
    }
    return [{*}$floor [expr {($cross * 2 + 2 * $s + 4 * $w) * (1 + sqrt(2))}]]
}

proc hamor::spiral_model_check {parameters} {
    unknown_keys $parameters [dict merge {w {} s {} d {} nr_r {} q {}} [spiral_model_defaults]]
    set w [need_number $parameters w 2.0 {} "minimum width of the kit's inductor PCell"]
    set s [need_number $parameters s 2.1 {} "minimum spacing of the kit's inductor PCell"]
    set turns [need_integer $parameters nr_r 2 {} "a centre-tapped coil needs two turns"]
    set d [need_number $parameters d]
    set minimum [spiral_minimum_diameter $w $s $turns]
    if {$d < $minimum - 1e-9} {
        error "d: $d is below $minimum, the inner diameter in which $turns turns of w = $w and s = $s fit with their crossings"
    }
    set q [need_number $parameters q]
    if {$q <= 0} {
        error "q: $q must be above 0"
    }
    set k [need_number $parameters k]
    if {$k <= 0 || $k >= 1} {
        error "k: $k must lie between 0 and 1"
    }
    foreach key {substrate_resistivity substrate_depth} {
        if {[need_number $parameters $key] <= 0} {
            error "$key: [dict get $parameters $key] must be above 0"
        }
    }
    return $parameters
}

# differential impedance from LA to LB with LC on ground
proc hamor::spiral_port {values frequency} {
    dict with values {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set series [list [expr {2 * $r_half}] [expr {2 * $omega * ($l_half + $mutual)}]]
    set substrate [measure::complex_divide [list $r_substrate 0] \
        [list 1 [expr {$omega * $r_substrate * $c_substrate}]]]
    set shunt [measure::complex_add [list 0 [expr {-1 / ($omega * $c_oxide)}]] $substrate]
    set admittance [measure::complex_add [measure::complex_divide {1 0} $series] \
        [measure::complex_divide {0.5 0} $shunt]]
    lassign [measure::complex_divide {1 0} $admittance] re im
    return [dict create l [expr {$im / $omega}] q [expr {$im / $re}]]
}

proc hamor::spiral_model {parameters} {
    variable spiral_process
    set parameters [spiral_model_check [dict merge [spiral_model_defaults] $parameters]]
    dict with parameters {}
    dict with spiral_process {}
    set pi [expr {acos(-1)}]
    set mu0 [expr {4e-7 * $pi}]
    set epsilon0 8.8541878e-12
    set omega [expr {2 * $pi * $frequency}]
    set n $nr_r
    foreach key {w s d} {
        set $key [expr {double([set $key])}]
    }

    # geometry, diameters across flats
    set outer [expr {$d + 2 * $n * $w + 2 * ($n - 1) * $s}]
    set average [expr {($outer + $d) / 2.0}]
    set fill [expr {($outer - $d) / ($outer + $d)}]
    set length [expr {8 * tan($pi / 8) * $n * $average}]

    # Mohan et al., current sheet and modified Wheeler, octagon
    set l_diff [expr {$mu0 * $n * $n * $average * 1e-6 * 1.07 / 2 * (log(2.29 / $fill) + 0.19 * $fill * $fill)}]
    set l_wheeler [expr {2.25 * $mu0 * $n * $n * $average * 1e-6 / (1 + 3.55 * $fill)}]
    set l_half [expr {$l_diff / (2 * (1 + $k))}]
    set mutual [expr {$k * $l_half}]

    # series resistance from the stated q, conductor loss with the skin depth
    set r_half [expr {$omega * $l_diff / (2 * $q)}]
    set resistivity [expr {$sheet_resistance * $thickness * 1e-6}]
    set skin [expr {sqrt($resistivity / ($pi * $frequency * $mu0)) * 1e6}]
    set effective [expr {$skin * (1 - exp(-$thickness / $skin))}]
    set r_dc_half [expr {$sheet_resistance * $length / 2 / ($w + $width_delta)}]
    set r_ac_half [expr {$r_dc_half * $thickness / $effective}]
    set q_bound [expr {$omega * $l_diff / (2 * $r_ac_half)}]
    if {$q > $q_bound} {
        error "q: $q is above [format %.2f $q_bound], the conductor-loss bound of this geometry at 1.82 GHz"
    }

    # each half's area split between its two ends, so LC carries two quarters
    set area [expr {$length * $w * 1e-12}]
    set c_oxide [expr {$oxide_permittivity * $epsilon0 * $area / 4 / ($oxide_thickness * 1e-6)}]
    set r_substrate [expr {$substrate_resistivity * 1e-2 * $substrate_depth * 1e-6 / ($area / 4)}]
    set c_substrate [expr {$silicon_permittivity * $epsilon0 * $area / 4 / ($substrate_depth * 1e-6)}]

    set result [dict create outer_diameter $outer average_diameter $average fill_ratio $fill \
        length $length footprint [expr {$outer * $outer * 2 * (sqrt(2) - 1)}] \
        l_diff $l_diff l_wheeler $l_wheeler l_half $l_half mutual $mutual k $k \
        r_half $r_half r_dc_half $r_dc_half r_ac_half $r_ac_half skin_depth $skin q $q q_bound $q_bound \
        tc1 $tc1 c_oxide $c_oxide c_oxide_centre [expr {2 * $c_oxide}] \
        r_substrate $r_substrate c_substrate $c_substrate \
        r_substrate_centre [expr {$r_substrate / 2}] c_substrate_centre [expr {2 * $c_substrate}]]
    set port [spiral_port $result $frequency]
    dict set result l_port [dict get $port l]
    dict set result q_port [dict get $port q]
    return $result
}
