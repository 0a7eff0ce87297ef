# Benches

Each bench is an ngspice deck in `benches/` with its post-processing in Tcl beside it, run by `signoff sim` with the kit's models at each corner. The core's benches feed `hamor_core` from a fixture `vreg` of 1.30 V + 1.2 mV/K (T - 27 C) and a fixture reference current on `iref` until the regulator exists, and load each tank node with 20 fF. The reference fixture is a voltage of 0.1418 V (1 - 5e-5 (T - 27 C)) across an rppd of 2 um by 116 um, copied onto `iref` from `vreg` by a current-controlled source, so that it follows the res corner. The bypass input `byp` is a fixture too, low in every run that starts from the operating point. Numerical settings are in `models/numerics.inc`, which `signoff/hamor.toml` includes in every run, with `set num_threads=1` in its init lines.

| bench | runs per corner | method | figures |
| --- | --- | --- | --- |
| tune | 64 runs of 40 ns, 4 ps maximum step | each code at vtune 0.2 and 1.0 V from its operating point and a 0.4 pC differential kick; the frequency over 40 periods after 12 ns | f_low_ghz, f_high_ghz, overlap_min_mhz, kvco_min_mhz_v, kvco_max_mhz_v, amplitude_min_v, i_core_max_ma, i_core_min_ma |
| loop_gain | 20 runs of 25 ns, 4 ps maximum step, and 2 AC runs | codes 0, 7, 15, 23 and 31, the pair on and off, the coil at 100 % and 80 % of its Q, from a 2 aC kick; at code 31 the pole also from the differential admittance, which must give a loop gain within 10 % of the growth's excess over 1 | loop_gain_high, loop_gain_low and loop_gain_min, each also at 80 % Q, with the rates behind them, and loop_gain_low_ac |
| capacitance | two operating points and their AC runs | the per-side capacitance of every element at codes 0 and 31 | c0_* and c31_* |
| noise | 7 search runs of 28 ns, `.op`, `.noise` and AC sizing, one tank AC sweep, one run of 0.63 us with 19 injected sources, 25 step runs of 45 to 72 ns, one run of 3.3 us with a 5 mV tone at 1 MHz on `vreg` | the code and vtune nearest 1.82 GHz, the wide-band part from the period jitter of about 1090 periods and the low-offset part from the sensitivity of each of twelve sources, among them the tail switches, the bias node, the reference and each bit's plate bias, with `vreg`'s sensitivity from the tone (doc/phase_noise.md) | pn_1mhz_dbc, pn_40khz_dbc, the two parts and each low-offset term, the sensitivities and densities behind them |
| startup | per code (31 and 0), one start of 5 us from `en` and one settled-amplitude run of 100 ns from the operating point, 5 ps maximum step | the tank seeded only by sqrt(k T C); `en` and `byp` rise at 10 ns, `byp` falls at 3.01 us and `en` at 4.5 us; t90 against the settled run's amplitude; the current from `vreg` as its mean over 10 ns windows while `en` is high | t90_warm_us (code 31), t90_warm_code0_us, t90_warm_max_us, the two amplitudes, stop_fraction_max, i_ramp_peak_ma and its two codes, i_settled_code31_ma, i_settled_code0_ma |
| supply | codes 0 and 31 at vtune 0.6 V, `vreg` at its fixture value and 50 mV either side, 40 ns each | the mean current drawn from the fixture after 12 ns, and the pushing at `vreg` as the least-squares slope of the frequency | i_core_max_ma, i_core_code0_ma, i_core_code31_ma, push_vreg_mhz_v and its two codes |
| stress | codes 0 and 31 at vtune 0.2 and 1.0 V, 40 ns each | every sg13_lv device that the core's netlist holds, its terminal voltages from 12 ns on | lv_peak_v, lv_peak_switch_v (bank and C_off switches), lv_junction_v (drain and source junctions, apart) |
| bank | seven operating points and AC runs at 1.82 GHz, one DC run, one run of 550 periods at an 8 ps step | `hamor_bank` alone, its tank nodes driven differentially; codes 0, 1, 2, 4, 8, 16 and 31, each bit's C and Q on and off from a linear model of the port, the switch pair's DC resistance, the off switches' voltages at fast_cold's code-0 amplitude (doc/bank.md) | bank_c_on_ff_bK, bank_q_on_bK, bank_c_off_ff_bK, bank_q_off_bK, bank_step_ff_bK, bank_c_code0_ff, bank_q_code31, bank_off_peak_v and the checks behind them |

The noise, startup, supply and stress benches also run at slow_hot with the coil at 80 % of its Q (`--at coil_q_scale=0.8`), and each prints the scale it ran with. After the runs, `benches/spread.tcl` reads the five supply runs and prints the core current's greatest, least and spread over the corners and codes against the budget of 1.25, and fast_hot's greatest against 4.4 mA. It fails on a missing corner, a garbled or repeated figure or a line of another form. A tune or loop-gain run fails, and so does the bench, when a tank node starts more than 0.1 V from ground (a failed operating point, finding K2 of doc/design_review.rst), or when its common-mode swing is 10 % of the differential swing or more. A tune run also fails when its envelope changes by 2 % or more over its last 20 ns, or when its differential amplitude ends under 0.2 V. The settling window is 20 ns and not the architecture's 0.3 us (K7). The 0.2 V floor is a third of the least amplitude the bench reads at any corner (0.454 V at slow_hot), until the characterisation gives a floor for each corner and code.

A startup run also fails when its envelope changes by 2 % or more over the 0.3 us before `en` falls, when its amplitude there is under 0.2 V or more than 2 % from the settled run's, or when the tank has not fallen under 5 % of that amplitude by the end. A noise run fails when the sources it does not inject hold more than 5 % of the tank's differential noise at 1.82 GHz (`tank_left_out_pct`), or when the period jitter without injection is less than 10 dB under the injected one. A stress run fails when a terminal node of any sg13_lv device is missing from its file.

A bank run fails when the model of the port misses code 31's admittance by more than 1e-3 of it, when the states do not fix every bit, when an on or off bit is not a lossy capacitance, when bit 4's unit is more than 5 % from the kit's cap_cmim coefficients, when the switch pair's DC currents differ by more than 1 %, when a gate is above 0.1 V in the transient, or when a plate's mean moves by more than 1 mV between the last 20 periods and those 100 periods earlier.

## Cross-checks

Each kind of figure that `signoff` does not simulate again is held once against a hand figure or a second simulation, from the `make core-benches` run at the commit that holds this document, unless the row names another.

| figure | against | result |
| --- | --- | --- |
| `lv_peak_v` at the hot corners | the bypass inverter's PMOS has its gate at 0 V and its drain at `vreg`, 1.30 V + 1.2 mV/K x 98 K = 1.4176 V | 1.418 V at slow_hot and fast_hot |
| `i_core_code0_ma`, `i_core_code31_ma` at tt | the tune bench's mean currents at vtune 0.2 and 1.0 V, a second simulation at other vtune | 3.937 and 3.934 mA inside the tune bench's 3.929 to 3.947 mA |
| `i_settled_code31_ma` at tt | the supply bench's current at code 31, a second simulation from the operating point | 3.937 mA in both |
| `i_ramp_peak_ma` at tt | the DC operating point of the core with the bias node on the servo's output, as in the bypass, a second simulation without oscillation: 3.902 mA | 3.943 mA, 1.1 % over, the oscillation's share |
| `i_core_spread` | the greatest over the least of the five supply runs' printed currents, 4.346 / 3.536 | 1.2291 by hand, 1.2291 printed |
| `push_vreg_mhz_v` at slow_hot | the noise bench's static `vreg` step at code 10 | 14.69 MHz/V at code 10, between 7.22 (code 31) and 20.83 MHz/V (code 0) |
| `pn_wide_1mhz_dbc` | Leeson's formula with the bench's tank power and loaded Q and the architecture's noise factor of 3 dB | the noise factor that fits is 8.2 to 12.6 dB, so the wide-band part is 5 to 10 dB over that estimate (design review, N4) |
| `bias_density_nv` at tt | the filter resistor's thermal noise through the filter, sqrt(4 k T / R) / (2 pi f C) with R = 3.24 Mohm, C = 9.49 pF (seven 30 um MIM units at 1.5 fF/um^2 and their edges), T = 300 K, f = 1 MHz: 1.199 nV/rtHz | 1.278 nV/rtHz, 0.55 dB over, the servo's devices included |
| `k_vreg_mhz_v`, from the tone | a second simulation, a probe outside the repository (2026-12-24): the noise bench's deck at each corner's code and vtune, with the injected sources off and `vreg` stepped by +10 mV and -10 mV at 50 ns inside a run of 110 ns, so that the bias node follows `vreg` through the filter capacitor as it does at 1 MHz while the replica has no time to act; the frequency from the rising zero crossings over 65 to 108 ns | -4.87 MHz/V at tt against the tone's 6.29, 9.81 against 8.35 at slow_hot, -46.81 against 50.46 at slow_cold, 7.01 against 7.77 at fast_hot and -60.06 against 59.79 at fast_cold: the magnitudes agree within a factor of 1.29 (tt), 2.2 dB on the term, and the step gives the sign the tone does not (N6). Windows of 55 to 70, 70 to 90 and 90 to 108 ns read within 11 % of each other (fast_hot) |
| the low-offset terms | the Welch spectrum of a long run with a shaped source on `vreg`, and a 1 MHz tone on `vreg` | doc/phase_noise.md, method checks, on the first design |
| `bank_unit_over_hand` | the kit's cap_cmim coefficients by hand, 1.5 fF/um^2 times 3.6 um squared plus 40 aF/um times the 14.4 um perimeter, 20.016 fF at cap_typ, with the area part 0.9 and 1.1 times at cap_bcs and cap_wcs | from `make -j10 bank-bench`: on the schematic 0.9998 to 1.0004 at the five corners; on the extracted netlist 1.0166 to 1.0208, the wiring between each tank node and bit 4's plates (4.8 fF on each side in the extracted netlist, 0.37 fF a unit) |
| `bank_r_series_ohm_b4` | the DC resistance of bit 4's switch pair alone at 1.2 V on its gate, a second simulation | from `make -j10 bank-bench`: on the schematic 1.0020 to 1.0036 of it; on the extracted netlist 1.82 to 2.12 times of it, the rest being the bottom-plate wiring (finding B1) |
| `bank_off_peak_v` at tt | the off plates' bias plus 1.977 V times the AC amplitude of bit 4's plate against its mid-point at code 0, read from the same run's AC file by a reading aid outside the repository: 1.495 V on the schematic and 1.351 V extracted | from `make -j10 bank-bench`: 1.504 and 1.352 V |
| `bias0_density_nv` (b0 off) | the thermal noise of the divider's Thevenin resistance and half of one plate resistor, rhigh at 1360 ohm/sq over a width of 0.46 um, at 27 C: 4 k T (296 kohm + 59.1 kohm / 2) gives 73.4 nV/rtHz | 76.1 nV/rtHz in the first design's noise run of commit 01e6baa; the plate network of an off bit is now three resistors (plates and mid-point) |

## Wall time

Measured in `make -k -j8 core-benches` at the commit that holds this document (the second core design), on 2026-12-23 and 24, as the user time of each run's `signoff sim` (ngspice and the post), which the target writes beside each run's figures. Eight runs shared the machine's eight cores for most of the run. Two startup runs (tt and fast_cold) reached `signoff`'s 30-minute time-out under that load; the startup bench now sets 60 minutes in `signoff/hamor.toml`, and the same target ran the tt and fast_cold startups again with fewer runs beside them (fast_cold nearly alone, at 1849 s, so the load moves these times little).

| bench | tt | slow_hot | slow_cold | fast_hot | fast_cold | slow_hot, 80 % Q | budget per corner |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tune | 648 s | 627 s | 674 s | 678 s | 659 s | | 120 s |
| noise | 1513 s | 1477 s | 1523 s | 1439 s | 1526 s | 1426 s | 270 s |
| startup | 1800 s | 1733 s | 1838 s | 1799 s | 1849 s | 1662 s | 180 s |
| supply | 53 s | 54 s | 64 s | 69 s | 66 s | 62 s | 90 s |
| stress | 56 s | 47 s | 51 s | 50 s | 55 s | 51 s | 120 s with drift |
| loop_gain | 107 s | 101 s | 112 s | 94 s | 98 s | | none in the first budget |
| capacitance | 5.3 s | 3.5 s | 3.9 s | 3.3 s | 5.2 s | | none in the first budget |
| bank, extracted | 1527 s | 1501 s | 1517 s | 1514 s | 1514 s | | none in the first budget |
| bank, schematic | 18.7 s | 19.8 s | 19.2 s | 18.5 s | 23.9 s | | none in the first budget |

The table was made from the targets' time files by a reading aid outside the repository. The first design's benches took 234 s (tune), 173 s (noise), 100 s (startup, then 3 us starts), 23 s (supply) and 21 s (stress) at tt in `make -j3 core-benches` at commit 01e6baa. The second design's netlist is larger (the replica, servo and filter, ten-unit tail arrays and two switches per bit), which slows every run by 2.3 to 2.8 times, and the noise bench has gained the step runs of the bias node, the reference, the tail switches and the plate biases, so it takes 8.7 times as long. The startup bench's starts are now 5 us long, because the bias node's ramp and the servo's settling (N7) take about 2.5 us at slow_hot, at about 0.18 s per ns. Only supply and stress are inside their budgets (finding N9).

The bank rows come from `make -j10 bank-bench` at the commit that holds this document, its five extracted runs side by side on eight cores and its five schematic runs after them. The bank bench has no row of the specification, so `signoff run` and CI do not run it.

The startup bench holds only the start from `en`. The two runs of 2.5 us from off wait for the regulator; at 0.18 s per ns they would add about 880 s a corner for the core alone. None of these benches runs in CI yet, because every row of the specification is about `hamor_vco`.

## CI budget

Re-summed from the measured times above (the mean over the corners), with the architecture's first figures for what is not built (drift, the rest of 2 minutes shared with stress, and mc, 8 minutes at tt):

| part | core-minutes |
| --- | --- |
| tune, five corners at 11.0 minutes | 54.8 |
| noise, five corners at 24.9 minutes | 124.6 |
| startup from `en`, five corners at 30.1 minutes | 150.3 |
| supply, five corners at 1.02 minutes | 5.1 |
| stress, five corners at 0.86 minutes | 4.3 |
| drift, five corners at 1.6 minutes | 8.2 |
| mc at tt | 8 |
| fault core_pmos_shrunk, startup at five corners | 150.3 |
| fault msb_mim_open, tune at five corners | 54.8 |
| fault pass_shorted, supply at five corners | 5.1 |
| total as built | 565.5 |
| startup from off, two runs of 2.5 us, in the rows and in the fault | 147.4 |
| total with the start from off | 712.9 |

As built that is about 283 minutes on two cores before the build and the layout checks, nearly five times the 60 minutes of the whole CI run; the first design's sum was about 51 minutes. The tune, noise and startup benches need short forms before the block's benches run in CI (K9, K13, N9): the startup bench's 5 us starts at a 5 ps step are the largest part, and a faster servo (N7) would let them shorten.
