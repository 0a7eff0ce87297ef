source [file join [file dirname [info script]] hamor_vco_params.tcl]

# the core's bank in the primitive's terms; each switch's width per unit is
# split into fingers_per_unit fingers
set core [dict get $hamor::vco::core bank]
set fingers [dict get $core fingers_per_unit]
set bank [hamor::place mim_bank [dict create \
    unit [dict get $core unit_side] \
    units [dict get $core units] \
    switch [expr {[dict get $core switches] == 2 ? "series" : "single"}] \
    finger_width [hamor::snap [expr {double([dict get $core switch_per_unit]) / $fingers}]] \
    fingers_per_unit $fingers \
    plate_width [dict get $core plate_resistor width] \
    plate_length [dict get $core plate_resistor length] \
    divider_length [dict get $core divider_resistor length] \
    pulldown_width [dict get $core pulldown width] \
    pulldown_length [dict get $core pulldown length]] 0 0]

hamor::mim_bank_pins $bank
