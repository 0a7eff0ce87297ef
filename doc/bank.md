# The MIM bank

`hamor_bank` is the tank's coarse bank at the second core design's sizes (doc/core_design.md, section "Sizing"). Each side holds 1, 2, 4, 6 and 13 live units of cap_cmim 3.6 um for bits b0 to b4 inside a ring of dummy units. Each bit joins its p and n bottom plates through two sg13_lv_nmos in series, 6 um per unit at 0.13 um, and biases both plates and the mid-point through rhigh 0.5 um by 20 um from a divider of two 200 um halves whose pull-down the bit drives. The drawing is described in doc/primitives.md, section "The MIM bank". The cell is 13,787 um² (`hamor_bank.area_um2` in `signoff run`).

## Bench

`benches/bank.sp` drives the two tank nodes of `hamor_bank` in antiphase at 1.82 GHz, with `vreg` from the same fixture as the core's benches and each bit's gate at 0 or 1.2 V. It runs an operating point and an AC point at codes 0, 1, 2, 4, 8, 16 and 31, a DC run of bit 4's switch pair alone, and a transient of 550 periods with every bit off. `benches/bank.tcl` reads them.

Dividing a bit's step at the port by the change of its own plate voltage gives its capacitance on the schematic, but not on the extracted bank, where the bottom plates of different bits are coupled by their wiring and switching one bit moves the others' plates too. The post therefore fits the port's differential admittance in each state to Y = Y0 + sum over k of T_k (1 - b_k), where b_k is bit k's plate voltage across its two plates over the drive and T_k is the admittance from the tank node to that bit's plates. The six states 0, 1, 2, 4, 8 and 16 fix Y0 and the five T_k, and code 31 checks the fit, which must hold within 1e-3 of its admittance. Bit k on is T_k (1 - b_k) with the bit on alone, and off is the same with every bit off. Each capacitance is across the tank, so each side sees twice it in the odd mode. The step of a bit is read from the port alone, between code 0 and the bit on alone.

The transient drives the tank at 1.977 V differential at every corner, the greatest settled code-0 amplitude at a fast corner (fast_cold, doc/core_design.md, startup table), and reads the greatest gate-source, gate-drain and drain-source voltage of each off switch over the last 20 periods. fast_hot's own code-0 amplitude is 1.515 V, so its figure is an upper bound.

Every figure below is from `make -j10 bank-bench` at the commit that holds this document, five runs on the extracted netlist (`parasitics = "rc"`) and five on the hand-written schematic. The tables were made from the target's output by a reading aid outside the repository.

## Each bit on the extracted netlist

Capacitance in fF and Q of each bit on:

| corner | b0 | b1 | b2 | b3 | b4 |
| --- | --- | --- | --- | --- | --- |
| tt | 10.17, 22.4 | 20.36, 21.5 | 40.66, 21.2 | 60.95, 17.7 | 132.04, 20.0 |
| slow_hot | 11.12, 17.0 | 22.26, 16.5 | 44.46, 16.4 | 66.63, 14.1 | 144.40, 15.8 |
| slow_cold | 11.14, 21.7 | 22.29, 20.8 | 44.52, 20.5 | 66.73, 17.1 | 144.55, 18.9 |
| fast_hot | 9.20, 20.7 | 18.42, 20.0 | 36.78, 20.0 | 55.13, 16.8 | 119.46, 19.6 |
| fast_cold | 9.21, 26.6 | 18.43, 25.4 | 36.81, 25.1 | 55.18, 20.4 | 119.53, 23.5 |

Capacitance in fF and Q of each bit off:

| corner | b0 | b1 | b2 | b3 | b4 |
| --- | --- | --- | --- | --- | --- |
| tt | 3.93, 18.8 | 6.67, 22.6 | 12.70, 34.9 | 18.39, 31.0 | 38.88, 97.0 |
| slow_hot | 4.10, 18.2 | 6.91, 21.8 | 13.11, 33.9 | 18.96, 30.1 | 40.04, 95.7 |
| slow_cold | 4.09, 26.0 | 6.91, 30.9 | 13.12, 46.9 | 18.98, 36.5 | 40.09, 142.8 |
| fast_hot | 3.75, 11.9 | 6.42, 14.4 | 12.23, 22.5 | 17.74, 23.2 | 37.54, 57.5 |
| fast_cold | 3.75, 17.2 | 6.42, 20.6 | 12.25, 31.9 | 17.77, 29.5 | 37.61, 85.3 |

Step in fF between code 0 and the bit on alone, extracted and on the schematic:

| corner | b0 | b1 | b2 | b3 | b4 |
| --- | --- | --- | --- | --- | --- |
| tt | 9.28, 7.89 | 19.88, 16.46 | 38.74, 33.65 | 60.16, 50.84 | 106.75, 111.02 |
| slow_hot | 10.22, 8.80 | 21.89, 18.32 | 42.73, 37.40 | 66.27, 56.49 | 118.77, 123.30 |
| slow_cold | 10.25, 8.80 | 21.94, 18.31 | 42.80, 37.35 | 66.37, 56.41 | 118.88, 123.11 |
| fast_hot | 8.27, 6.94 | 17.77, 14.61 | 34.62, 29.95 | 53.83, 45.28 | 94.58, 98.96 |
| fast_cold | 8.30, 6.97 | 17.80, 14.60 | 34.64, 29.88 | 53.85, 45.17 | 94.56, 98.70 |

On the extracted netlist the steps do not add, because the plates of neighbouring bits are coupled. Bits 0 to 3 step by 128.06 fF together at tt against bit 4's 106.75 fF, yet an AC probe outside the repository on the same netlist reads 191.12 fF at code 15 and 193.02 fF at code 16, a carry of +1.90 fF against the schematic's +2.18 fF. In the transistor core at slow_cold, this bank leaves a gap between codes 7 and 8.

On the schematic every bit's Q on is the same within 0.1 at a corner: 40.7 at tt, 29.2 at slow_hot, 39.3 at slow_cold, 37.2 at fast_hot and 50.5 at fast_cold, all from the switches' channel.

## The whole bank

| corner | code 0, fF | code 0 on the schematic, fF | code 31, fF | code 31 on the schematic, fF | Q at code 31 | Q at code 31 on the schematic |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 86.27 | 40.15 | 270.19 | 260.00 | 24.90 | 40.74 |
| slow_hot | 88.84 | 40.86 | 295.10 | 285.16 | 19.45 | 29.16 |
| slow_cold | 88.91 | 41.20 | 295.27 | 285.18 | 23.47 | 39.27 |
| fast_hot | 83.41 | 39.06 | 245.01 | 234.80 | 24.43 | 37.22 |
| fast_cold | 83.51 | 39.45 | 245.06 | 234.76 | 29.51 | 50.52 |

doc/core_design.md gives the bank no Q of its own. Its benches simulate the schematic's switches, so the Q they assume is the schematic's above. The extracted bank's Q with all bits on is 0.58 to 0.67 of it over the corners, and each bit's Q on about half (finding B1 of doc/design_review.rst). At code 31 the bank holds about 38 % of a side's capacitance (fast_hot in the capacitance table), so at slow_hot, where the loop gain is least, the extracted bank adds about 0.38 (1 / 19.45 - 1 / 29.16) = 0.0065 to the tank's 1 / Q. That is about 6 % more than the coil and the schematic's bank lose together there, 1 / 10.9 + 0.38 / 29.16 = 0.105 with the coil's resistance 37 % above its 27 C value. slow_hot's loop gain at code 31 was 1.545, and 1.303 at 80 % Q, on the schematic. This estimate was made by hand and not simulated.

The off bits read about twice the schematic's capacitance, and the switched range between codes 0 and 31 falls from 219.85 to 183.92 fF at tt. With every bit off the bank is 88.91 fF across the tank at slow_cold against 41.20 fF on the schematic, about 95 fF more on each side, 12 % of the side's 816 fF at code 0 (capacitance table). Scaled by the square root of the side's capacitance that moves code 0 at slow_cold from 1.941 GHz to about 1.84 GHz, so the core's band cannot close on this bank without a new plan (finding B2). The fixed part, the tank nodes' wiring to vss, is 5.72 fF across the tank.

## Checks

| figure | against | result |
| --- | --- | --- |
| bit 4's unit, `bank_unit_over_hand` | the kit's cap_cmim coefficients by hand, 1.5 fF/um² times 3.6 um squared plus 40 aF/um times the 14.4 um perimeter, 20.016 fF at cap_typ, with the area part 0.9 and 1.1 times at cap_bcs and cap_wcs | 0.9998 to 1.0004 on the schematic, 1.0166 to 1.0208 extracted, where the wiring between the tank node and bit 4's plates adds 4.8 fF on each side, 0.37 fF a unit |
| bit 4's series resistance on, `bank_r_series_ohm_b4` | the DC resistance of bit 4's switch pair alone with 1.2 V on its gate, 16.464 ohm at tt | 1.0024 of it at tt and 1.0020 to 1.0036 over the corners on the schematic, 1.82 to 2.12 times it extracted, the rest being the bottom-plate wiring |
| bit 4's off switch, `bank_off_peak_v` at tt | the bias of the off plates plus 1.977 V times the AC amplitude of bit 4's plate against its mid-point at code 0, from the bench's own AC files by a reading aid outside the repository: 1.495 V on the schematic, 1.351 V extracted | 1.504 and 1.352 V in the transient, 0.6 % and 0.1 % over the small-signal figure |
| the fit | code 31's admittance | within 2.5e-07 of it extracted, 2e-11 to 2e-10 on the schematic |

## Off switches

| corner | extracted, V | schematic, V | off plates' bias, V |
| --- | --- | --- | --- |
| tt | 1.352 | 1.504 | 0.650 |
| slow_hot | 1.428 | 1.573 | 0.709 |
| slow_cold | 1.329 | 1.470 | 0.610 |
| fast_hot | 1.391 | 1.566 | 0.708 |
| fast_cold | 1.292 | 1.451 | 0.610 |

On the schematic the greatest is bit 4's p-side switch from gate to drain, the plate bias plus the plate's swing. On the extracted netlist the plate wiring loads the off plates, which swing less, and the greatest moves to bit 4's n-side switch from gate to source. The extracted fast corners stay under 1.5 V (finding B3), at fast_cold's own amplitude by 0.208 V.

## Area and wiring

There is no area budget for the bank in doc/core_design.md. The cell, both sides' arrays with their switches and bias, is 13,787 um², a fifth of the 261 um square that the coil's outer diameter spans. `signoff`'s pex check reports 957.0 fF of wiring capacitance in `hamor_bank`, summed over all its nets. What the tank sees of it is the fixed part and the rise of the off bits above, in all about 95 fF on each side at code 0, which the capacitance table's 816 fF per side at slow_cold did not hold (B2). The largest parts are the couplings between the bottom plates of neighbouring bits, 54 fF between b3 and b4 on each side, and each plate of b4 to vss, 28 fF.

## Attempts at the bank's Q

| attempt | drawing | Q with all bits on, tt | code 0, tt, fF | area, um² | run |
| --- | --- | --- | --- | --- | --- |
| first | single cuts of Via2 and Via3 at each unit's joint, at each track's bus and at each drop, 0.4 um Metal3 buses and Metal4 drops, Metal2 tracks, bit 0's row nearest the buses | 11.07 | 82.20 | 13,233 | `make bank-bench` on the layout of commit 8297c53, its AC files read again by the post of this commit |
| second | buses and drops 1.6 um with arrays of cuts at both ends, three-cut columns at each track's bus and each contact stripe, tracks doubled in Metal3 inside the array, bit 4's row nearest the buses | 23.70 | 86.07 | 13,787 | `make bank-bench` on that layout, not committed |
| third | the second, with each unit's Metal4 bar reaching 0.75 um under the MIM so that three cuts of Via3 and Via2 join it to the tracks, and a three-cut joint at the foot of each track's Metal3 | 24.90 | 86.27 | 13,787 | `make bank-bench` at the commit that holds this document |

In the third drawing's extracted netlist, setting the wire resistors of the p and n plate nets to 1 mohm raises the Q at code 31 from 24.9 to 36.7, and doing so for one class at a time gives 30.1 for those at the switches' contact stripes, 31.9 for those at the units and 30.4 for the rest (buses, drops and levels). This was a probe outside the repository with AC runs only. The loss is spread over the whole path, so the next gains need wider tracks (the 3.6 um column has room for 0.6 um tracks at five bits), more than one column of cuts per unit, and Metal4 over the switches' levels. Each widening adds capacitance to the off bits, which B2 already finds too large.
