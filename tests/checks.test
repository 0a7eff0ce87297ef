namespace import ::tcltest::*

proc parameters {type args} {
    return [dict merge [hamor::${type}_defaults] $args]
}

proc refused {type args} {
    hamor::${type}_check [parameters $type {*}$args]
}

# kit

test kit-accepted {the kit that is installed} -body {
    hamor::check_kit ihp-sg13g2
} -result ihp-sg13g2

test kit-refused {a kit that hamor does not draw for} -body {
    hamor::check_kit nokit
} -returnCodes error -result {kit: 'nokit' is not supported, hamor draws for ihp-sg13g2 only}

test grid-accepted {the kit's 5 nm internal unit} -body {
    hamor::check_grid 0.004999999888241291
} -result 0.004999999888241291

test grid-refused {an internal unit of 10 nm, Magic without the kit's scalegrid} -body {
    hamor::check_grid 0.01
} -returnCodes error -match glob -result {grid: Magic's internal unit is 0.01 um*}

test kit-device-refused {a device of another kit} -body {
    refused pair device nokit_pmos
} -returnCodes error -match glob -result {device: unknown device 'nokit_pmos'*}

# guard ring

test ring-defaults {the defaults pass} -body {
    dict get [refused guard_ring] spacing
} -result 0.6

test ring-type {a ring type that does not exist} -body {
    refused guard_ring type nwell
} -returnCodes error -result {type: 'nwell' is not one of ptap, ntap}

test ring-voltage {a voltage class that does not exist} -body {
    refused guard_ring voltage mv
} -returnCodes error -result {voltage: 'mv' is not one of lv, hv}

test ring-box-short {a box of three numbers} -body {
    refused guard_ring box {0 0 10}
} -returnCodes error -match glob -result {box: '0 0 10' is not four numbers*}

test ring-box-garbled {a box that is not numbers} -body {
    refused guard_ring box {0 0 ten 10}
} -returnCodes error -match glob -result {box: * is not four numbers*}

test ring-box-empty {a box with x2 below x1} -body {
    refused guard_ring box {10 0 5 10}
} -returnCodes error -match glob -result {box: '10 0 5 10' is empty*}

test ring-box-missing {no box} -body {
    hamor::guard_ring_check [dict remove [parameters guard_ring] box]
} -returnCodes error -result {box: missing value}

test ring-spacing-limit {spacing at the limit} -body {
    dict get [refused guard_ring spacing 0.6] spacing
} -result 0.6

test ring-spacing-under {spacing just under the limit} -body {
    refused guard_ring spacing 0.595
} -returnCodes error -match glob -result {spacing: 0.595 is below 0.6 (*pSD.j)}

test ring-spacing-garbled {spacing that is not a number} -body {
    refused guard_ring spacing 0.6um
} -returnCodes error -result {spacing: '0.6um' is not a number}

test ring-spacing-missing {no spacing} -body {
    hamor::guard_ring_check [dict remove [parameters guard_ring] spacing]
} -returnCodes error -result {spacing: missing value}

test ring-spacing-grid {spacing off the grid} -body {
    refused guard_ring spacing 0.602
} -returnCodes error -match glob -result {spacing: 0.602 is off the 0.005 um manufacturing grid}

test ring-width-under {width just under the limit} -body {
    refused guard_ring width 0.295
} -returnCodes error -match glob -result {width: 0.295 is below 0.3*}

test ring-unknown {a parameter the ring does not have} -body {
    refused guard_ring colour blue
} -returnCodes error -result {colour: unknown parameter}

# pair

test pair-defaults {the first sizing of the core pair passes} -body {
    dict get [refused pair] fingers
} -result 144

foreach {device minimum under} {sg13_lv_pmos 0.13 0.125 sg13_lv_nmos 0.13 0.125 sg13_hv_pmos 0.40 0.395 sg13_hv_nmos 0.45 0.445} {
    test pair-length-limit-$device "length at the minimum of $device" -body {
        dict get [refused pair device $device length $minimum width 2 fingers 8 rows 2] length
    } -result $minimum
    test pair-length-under-$device "length just under the minimum of $device" -body {
        refused pair device $device length $under
    } -returnCodes error -match glob -result "length: $under is below $minimum (minimum gate length of $device)"
}

test pair-length-garbled {length that is not a number} -body {
    refused pair length short
} -returnCodes error -result {length: 'short' is not a number}

test pair-length-missing {no length} -body {
    hamor::pair_check [dict remove [parameters pair] length]
} -returnCodes error -result {length: missing value}

test pair-device-missing {no device} -body {
    hamor::pair_check [dict remove [parameters pair] device]
} -returnCodes error -result {device: missing value}

test pair-width-limit {finger width at the limit} -body {
    dict get [refused pair width 2.0] width
} -result 2.0

test pair-width-under {finger width just under the limit} -body {
    refused pair width 1.995
} -returnCodes error -match glob -result {width: 1.995 is below 2.0 (four Metal3 tracks*}

test pair-width-latchup-limit {the widest finger of one row within 20 um of the ring's tap} -body {
    dict get [refused pair width 38.12 rows 1 fingers 2] width
} -result 38.12

test pair-width-latchup-over {a finger just too wide for the 20 um latch-up distance} -body {
    refused pair width 38.13 rows 1 fingers 2
} -returnCodes error -match glob -result {rows: 1 rows of width 38.13 put diffusion 20.005 um from the ring's tap, over 20 um (LU.a, LU.b)}

test pair-fingers-odd {an odd finger count} -body {
    refused pair fingers 143
} -returnCodes error -match glob -result {fingers: 143 must be even*}

test pair-fingers-zero {no fingers} -body {
    refused pair fingers 0
} -returnCodes error -match glob -result {fingers: 0 is below 1*}

test pair-fingers-rows {fingers that do not fill the rows} -body {
    refused pair fingers 12 rows 4
} -returnCodes error -match glob -result {fingers: 12 must be a multiple of 2 x rows (8)*}

test pair-fingers-garbled {a finger count that is not whole} -body {
    refused pair fingers 14.5
} -returnCodes error -result {fingers: '14.5' is not a whole number}

test pair-rows-zero {no rows} -body {
    refused pair rows 0
} -returnCodes error -match glob -result {rows: 0 is below 1}

test pair-rows-garbled {rows that are not a number} -body {
    refused pair rows four
} -returnCodes error -result {rows: 'four' is not a whole number}

test pair-dummy-zero {a dummy without fingers} -body {
    refused pair dummy_fingers 0
} -returnCodes error -match glob -result {dummy_fingers: 0 is below 1}

test pair-gap-under {a gap just under the limit} -body {
    refused pair gap 0.295
} -returnCodes error -match glob -result {gap: 0.295 is below 0.3 (Metal1 space*}

test pair-length-step {a length on the 0.01 um step} -body {
    dict get [refused pair device sg13_hv_nmos length 0.46] length
} -result 0.46

test pair-length-half-step {a length on the grid but off the generator's 0.01 um step} -body {
    refused pair device sg13_hv_nmos length 0.455
} -returnCodes error -match glob -result {length: 0.455 is not a multiple of 0.01 um; the kit's Magic generator draws the gate about its centre and would round it to 0.46 um*}

test pair-width-half-step {a width off the generator's 0.01 um step} -body {
    refused pair width 2.005
} -returnCodes error -match glob -result {width: 2.005 is not a multiple of 0.01 um; the kit's Magic generator draws the diffusion about its centre and would round it to 2.01 um*}

# sizes that the layout rules allow and the primitives refuse: each of
# these fails and is listed in tests/misses
test pair-half-step-accepted {a gate length on the 0.005 um grid, which the layout rules allow, is accepted} -body {
    dict get [refused pair device sg13_hv_nmos length 0.455] length
} -result 0.455

test array-half-step-accepted {an rppd width on the 0.005 um grid, which the layout rules allow, is accepted} -body {
    dict get [refused resistor_array width 0.505] width
} -result 0.505

test pair-latchup-short-row-accepted {a short row that the ring's sides hold within 20 um of the tap is accepted} -body {
    # hv_pmos 38.2 um wide with two fingers: 20.32 um from the ring's top
    # and bottom, under 5 um from its sides; drawn with the check bypassed
    # it passed the kit's LU.a in signoff's drc
    dict get [refused pair device sg13_hv_pmos length 0.4 width 38.2 fingers 2 rows 1 dummy_fingers 1] width
} -result 38.2

test pair-ring-spacing-under {ring spacing just under the limit} -body {
    refused pair ring_spacing 0.595
} -returnCodes error -match glob -result {ring_spacing: 0.595 is below 0.6*}

test pair-trunk-under {a trunk just under the limit} -body {
    refused pair trunk_width 0.495
} -returnCodes error -match glob -result {trunk_width: 0.495 is below 0.5*}

test pair-latchup-limit {the most rows of width 5 that keep every part within 20 um of the ring's tap} -body {
    dict get [refused pair rows 6 width 5 fingers 144] rows
} -result 6

test pair-latchup-over {one row too many for the 20 um latch-up distance} -body {
    refused pair rows 7 width 5 fingers 140
} -returnCodes error -match glob -result {rows: 7 rows of width 5 put diffusion 23.915 um from the ring's tap, over 20 um (LU.a, LU.b)}

test pair-latchup-even-rows {two rows: the worst point is the edge of a row beside the gap, not the gap's middle} -body {
    list [dict get [refused pair device sg13_lv_pmos rows 2 width 19.03 fingers 4] rows] \
        [catch {refused pair device sg13_lv_pmos rows 2 width 19.04 fingers 4}]
} -result {2 1}

test pair-latchup-distance-hand {the distance of one lv_pmos row from a hand calculation} -body {
    # ring tap 0.6 + 0.31 below the diffusion and 0.6 + 0.37 above it:
    # the middle lies in the diffusion at (10 + 0.06) / 2, 0.91 + 5.03
    format %.3f [hamor::pair_latchup_distance [hamor::device_rules sg13_lv_pmos] 10 1 0.6]
} -result 5.940

test pair-latchup-distance-order {the farther of two rows is found whether it is the upper or the lower} -body {
    # pitch 3.7, rings 0.6 + 0.18 and 0.6 + 0.37 away: the row beside the
    # farther ring is 0.97 + 2 from it, the other row 0.78 + 2 from its own;
    # a reach of 0.37 above makes the upper row the farther, 0.37 below the lower
    list [format %.3f [hamor::pair_latchup_distance {row_extra 1.7 above 0.37 below 0.18} 2 2 0.6]] \
        [format %.3f [hamor::pair_latchup_distance {row_extra 1.7 above 0.18 below 0.37} 2 2 0.6]] \
        [format %.3f [hamor::pair_latchup_distance [hamor::device_rules sg13_hv_pmos] 2 3 0.6]]
} -result {2.970 2.970 6.355}

test pair-unknown {a parameter the pair does not have} -body {
    refused pair well split
} -returnCodes error -result {well: unknown parameter}

# resistor array

test array-defaults {the tail resistors pass} -body {
    dict get [refused resistor_array] grouping
} -result series

test array-resistors-one {a single resistor cannot be interdigitated} -body {
    refused resistor_array resistors 1
} -returnCodes error -match glob -result {resistors: 1 is below 2}

test array-resistors-many {more resistors than letters} -body {
    refused resistor_array resistors 9
} -returnCodes error -match glob -result {resistors: 9 is above 8}

test array-segments-zero {no segments} -body {
    refused resistor_array segments 0
} -returnCodes error -match glob -result {segments: 0 is below 1}

test array-grouping {a grouping that does not exist} -body {
    refused resistor_array grouping star
} -returnCodes error -result {grouping: 'star' is not one of series, parallel}

test array-width-limit {width at the rppd minimum} -body {
    dict get [refused resistor_array width 0.5] width
} -result 0.5

test array-width-under {width just under the rppd minimum} -body {
    refused resistor_array width 0.495
} -returnCodes error -match glob -result {width: 0.495 is below 0.5 (minimum rppd width, Rppd.a)}

test array-length-under {length just under the minimum} -body {
    refused resistor_array length 0.495
} -returnCodes error -match glob -result {length: 0.495 is below 0.5*}

test array-length-garbled {length that is not a number} -body {
    refused resistor_array length 1,2
} -returnCodes error -result {length: '1,2' is not a number}

test array-spacing-limit {spacing at the EXTBlock limit} -body {
    dict get [refused resistor_array spacing 0.67] spacing
} -result 0.67

test array-spacing-under {spacing just under the EXTBlock limit} -body {
    refused resistor_array spacing 0.665
} -returnCodes error -match glob -result {spacing: 0.665 is below 0.67 (EXTBlock space 0.31, EXTB.b*}

test array-width-step {a width on the 0.01 um step} -body {
    dict get [refused resistor_array width 0.51] width
} -result 0.51

test array-width-half-step {a width on the grid but off the generator's 0.01 um step} -body {
    refused resistor_array width 0.505
} -returnCodes error -match glob -result {width: 0.505 is not a multiple of 0.01 um; the kit's Magic generator draws the rppd body about its centre and would round it to 0.51 um*}

test array-length-half-step {a length off the generator's 0.01 um step} -body {
    refused resistor_array length 3.005
} -returnCodes error -match glob -result {length: 3.005 is not a multiple of 0.01 um*3.01 um*}

test array-track-under {a track just under the limit} -body {
    refused resistor_array track_width 0.295
} -returnCodes error -match glob -result {track_width: 0.295 is below 0.3*}

test array-order-given {an order that holds each resistor twice} -body {
    dict get [refused resistor_array order BAAB] order
} -result BAAB

test array-order-letters {an order with a foreign letter} -body {
    refused resistor_array order ABBX
} -returnCodes error -match glob -result {order: 'ABBX' may hold only the letters A to H}

test array-order-length {an order one segment short} -body {
    refused resistor_array order ABB
} -returnCodes error -match glob -result {order: 'ABB' has 3 segments*}

test array-order-count {an order that favours one resistor} -body {
    refused resistor_array order AAAB
} -returnCodes error -result {order: 'AAAB' holds A 3 times, not 2}

test array-order-missing {no order} -body {
    hamor::resistor_array_check [dict remove [parameters resistor_array] order]
} -returnCodes error -result {order: missing value}

test array-dummies-zero {no dummies} -body {
    refused resistor_array dummies 0
} -returnCodes error -match glob -result {dummies: 0 is below 1}

# mim bank

test bank-defaults {the core's bank passes} -body {
    dict get [refused mim_bank] units
} -result {1 2 4 6 13}

test bank-unit-limit {the least unit, whose TopMetal1 holds a TopVia2} -body {
    dict get [refused mim_bank unit 2.3 units {1 1 1 1 1}] unit
} -result 2.3

test bank-unit-under {a unit just under the least} -body {
    refused mim_bank unit 2.29 units {1}
} -returnCodes error -match glob -result {unit: 2.29 is below 2.3 (TV2.c: *}

test bank-unit-most {the largest unit the kit's generator draws} -body {
    dict get [refused mim_bank unit 30 units {1}] unit
} -result 30

test bank-unit-over {a unit just over the generator's clamp} -body {
    refused mim_bank unit 30.01 units {1}
} -returnCodes error -match glob -result {unit: 30.01 is above 30 (the kit's cap_cmim generator clamps*}

test bank-unit-half-step {a unit on the half step that the generator would round} -body {
    refused mim_bank unit 3.605
} -returnCodes error -match glob -result {unit: 3.605 is not a multiple of 0.01 um*}

test bank-unit-garbled {a unit that is not a number} -body {
    refused mim_bank unit big
} -returnCodes error -result {unit: 'big' is not a number}

test bank-unit-missing {no unit} -body {
    hamor::mim_bank_check [dict remove [parameters mim_bank] unit]
} -returnCodes error -result {unit: missing value}

test bank-units-empty {no bits} -body {
    refused mim_bank units {}
} -returnCodes error -result {units: '' is not a list of unit counts}

test bank-units-zero {a bit of no units} -body {
    refused mim_bank units {1 0 4}
} -returnCodes error -result {units: '0' is not a whole number of units of at least 1}

test bank-units-garbled {a count that is not a whole number} -body {
    refused mim_bank units {1 2.5}
} -returnCodes error -result {units: '2.5' is not a whole number of units of at least 1}

test bank-bits-most {seven bits, the tracks that a 3.6 um column holds} -body {
    llength [dict get [refused mim_bank units {1 2 3 4 5 6 7}] units]
} -result 7

test bank-bits-over {eight bits under a 3.6 um column} -body {
    refused mim_bank units {1 1 1 1 1 1 1 1}
} -returnCodes error -match glob -result {units: 8 bits need 8 Metal2 tracks * holds 7 (M2.a, M2.b)}

test bank-bits-least-unit {five bits under the least unit, six refused} -body {
    list [llength [dict get [refused mim_bank unit 2.3 units {1 1 1 1 1}] units]] \
        [catch {refused mim_bank unit 2.3 units {1 1 1 1 1 1}} message] $message
} -result {5 1 {units: 6 bits need 6 Metal2 tracks of 0.3 um at 0.6 um under each column, and a column of a 2.3 um unit holds 5 (M2.a, M2.b)}}

test bank-switch-choice {a switch form that does not exist} -body {
    refused mim_bank switch double
} -returnCodes error -result {switch: 'double' is not one of single, series}

test bank-finger-limit {the least finger width} -body {
    dict get [refused mim_bank finger_width 1.3] finger_width
} -result 1.3

test bank-finger-under {a finger just under the least} -body {
    refused mim_bank finger_width 1.29
} -returnCodes error -match glob -result {finger_width: 1.29 is below 1.3 (two Metal3 tracks*}

test bank-fingers-zero {no fingers per unit} -body {
    refused mim_bank fingers_per_unit 0
} -returnCodes error -result {fingers_per_unit: 0 is below 1}

test bank-length-under {a switch just under the least gate length} -body {
    refused mim_bank length 0.12
} -returnCodes error -match glob -result {length: 0.12 is below 0.13*}

test bank-plate-limits {the least rhigh body, and just under it in each direction} -body {
    list [dict get [refused mim_bank plate_width 0.5 plate_length 0.5] plate_length] \
        [catch {refused mim_bank plate_width 0.49} width] $width \
        [catch {refused mim_bank plate_length 0.49} length] $length
} -result {0.5 1 {plate_width: 0.49 is below 0.5 (minimum rhigh width, Rhi.a)} 1 {plate_length: 0.49 is below 0.5 (minimum rhigh length, Rhi.f)}}

test bank-divider-even {an even count of divider segments} -body {
    refused mim_bank divider_segments 4
} -returnCodes error -match glob -result {divider_segments: 4 must be odd*}

test bank-divider-short {divider segments under the least rhigh length} -body {
    refused mim_bank divider_length 1.4 divider_segments 3
} -returnCodes error -match glob -result {divider_length: 1.4 in 3 segments gives 0.467 um, under the least rhigh length of 0.5 um (Rhi.f)}

test bank-divider-least {divider segments at the least rhigh length} -body {
    dict get [refused mim_bank divider_length 1.5 divider_segments 3] divider_length
} -result 1.5

test bank-divider-step {divider segments off the generator's step} -body {
    refused mim_bank divider_length 200 divider_segments 3
} -returnCodes error -match glob -result {divider_length: 200 in 3 segments gives 66.6667 um, not a multiple of 0.01 um*}

test bank-pulldown-limit {the least pull-down width, and just under it} -body {
    list [dict get [refused mim_bank pulldown_width 0.7] pulldown_width] \
        [catch {refused mim_bank pulldown_width 0.69} message] $message
} -match glob -result {0.7 1 {pulldown_width: 0.69 is below 0.7 (the kit cell's contact stripes*}}

test bank-pulldown-length-under {a pull-down just under the least gate length} -body {
    refused mim_bank pulldown_length 0.12
} -returnCodes error -match glob -result {pulldown_length: 0.12 is below 0.13*}

test bank-ring-depths {dummy rings of one and two units, none and three refused} -body {
    list [dict get [refused mim_bank ring 2] ring] \
        [catch {refused mim_bank ring 0} none] $none [catch {refused mim_bank ring 3} three] $three
} -result {2 1 {ring: 0 is below 1} 1 {ring: 3 is above 2}}

test bank-unknown {a parameter that the bank does not take} -body {
    refused mim_bank bits 5
} -returnCodes error -result {bits: unknown parameter}

# a probe drew cap_cmim w 3.605 with the kit's generator as a 3.61 um MIM
test bank-half-step-accepted {a unit side on the 0.005 um grid, which the layout rules allow, is accepted} -body {
    dict get [refused mim_bank unit 3.605] unit
} -result 3.605
