namespace eval hamor::vco {
    variable pair {device sg13_lv_pmos width 5 length 0.13 fingers 144 rows 4 dummy_fingers 2}

    # 380 ohm each from two segments of 260 ohm/sq over 1.2 um by 2 um,
    # with 17.5 ohm at each end; the test rtail-resistance holds ngspice to it
    variable tail {resistors 2 segments 2 grouping series width 2.0 length 1.2 track_width 1.0}
}
