namespace eval hamor::vco {
    # hamor_pair and hamor_rtail still draw the first sizing; they move to the
    # sizes in core below when the core is laid out
    variable pair {device sg13_lv_pmos width 5 length 0.13 fingers 144 rows 4 dummy_fingers 2}

    # 380 ohm each from two segments of 260 ohm/sq over 1.2 um by 2 um,
    # with 17.5 ohm at each end; the test rtail-resistance holds ngspice to it
    variable tail {resistors 2 segments 2 grouping series width 2.0 length 1.2 track_width 1.0}

    # the core's sizes, as cells/hamor_core.spice gives them (doc/core_design.md)
    variable core {
        pair {device sg13_lv_pmos width 640 length 0.2 fingers 200}
        c1 {units 1 side 22.5}
        c_off {side 10.9}
        c_off_bits {3 {side 9.94 switch 30} 4 {side 12.07 switch 40}}
        bank {unit_side 3.6 units {1 2 4 6 13} switches 2 switch_per_unit 6 fingers_per_unit 2 plate_resistor {width 0.5 length 20} divider_resistor {width 0.5 length 200} pulldown {width 1 length 0.13}}
        varactor {w 9.6 l 0.3 nx 8}
        tail {resistor {width 2 length 7.6 units 10} switch {width 400 length 0.13 fingers 200}}
        replica {resistor_units 10 switch_width 2 pair_width 3.2 servo_units 10}
        bias_filter {resistor {width 0.5 length 1000} capacitor {units 7 side 30}}
        gate_bias {top {width 1 length 211} bottom {width 1 length 13.4}}
        coil {w 16 s 2.1 d 261 nr_r 5 q 14.9}
    }
}
