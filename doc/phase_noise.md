# Phase noise

ngspice has no periodic noise analysis, and its transient analysis carries no device noise. The noise bench (`benches/noise.sp` with `benches/noise.tcl`) therefore splits the core's noise sources by band. Sources that reach the tank through a path that is flat up to about half the carrier are injected into a transient and read by period jitter. Sources that reach it only at low offsets, or whose density rises there, are kept out of that transient and counted whole by their frequency sensitivity. The figure is the sum of the two parts at 1 MHz, normalised to 1.82 GHz.

## Method

The bench runs at the code and vtune nearest 1.82 GHz. It finds the code by bisection at vtune 0.6 V on 28 ns runs, and then the vtune by the secant between the code's frequencies at 0.2 and 1.0 V.

**Sizing.** At the operating point a `.noise` run at 1.82 GHz gives each element's contribution to the tank's differential noise, and an AC run gives the transfer from a unit current between the element's terminals to the same output. Their ratio squared is the element's noise current density. A device's generators (channel, induced gate, gate and junction) are lumped into one drain-source current this way. The wide-band elements are the pair devices, the coil's two series halves and its two substrate resistors, the two tail resistor arrays (ten units each, counted as one source), the two tail switches, the five bank bits (two series switches each, counted as one source across the bit's plates), the two C_off switches and the two varactor halves. The bench fails when the elements it does not inject hold more than 5 % of the tank's differential noise at 1.82 GHz at the operating point (`tank_left_out_pct`, about 1 % at every corner). That share sees neither common-mode sources nor any low-offset path, so it does not stand for the sources that the bench counts only at low offset.

**Injection.** Each wide-band element gets a current source of a unit Gaussian `trrandom` sequence (sample interval 20 ps, which repeats for the fixed seed) times sqrt(K S / (2 t_s)), with S its density, t_s the interval and K = 1000 (30 dB). The sources switch on at 30 ns, once the oscillation has settled. A pair device's source also follows its instantaneous conduction current, as sqrt(|i_d(t)| / I_D). The bench takes i_d(t) from a copy of the device on its terminal voltages less a second copy without mobility (`factuo` of 1e-6). Their charges, and so their displacement currents, are the same within 0.2 %, so the difference is the conduction current alone.

**Reading.** The rising zero crossings of the differential output over about 1090 periods give the period variance c T0, and the wide-band part is L(df) = f0^2 (c / K) / df^2 at 1 MHz. The same core without injection gives a period jitter 38 to 50 dB under the injected one (`numerical_floor_db`), and the bench fails when that margin is under 10 dB.

**Low-offset part.** Each low-offset source adds (K_s v_n)^2 / (2 df^2) at 1 MHz, with v_n its density at 1 MHz where it acts and K_s the frequency shift for a small static step of that source in the oscillating core, from 45 ns runs stepped up and down.

| source | density at 1 MHz | step |
| --- | --- | --- |
| `vreg` | 9 nV/rtHz, the regulator's budget, until the regulator exists | sensitivity from a 5 mV tone at 1 MHz over 6000 periods, read as frequency modulation; a static step of 10 mV printed beside it |
| gate node | the gate divider's two resistors at the gate node, from `.noise` | 1.5 uA into the node, read as the node's mean voltage |
| pair flicker, each device | the device's flicker generator, as drain current, from `.noise` over its transfer | 1 % of each device's conduction current, added in parallel |
| tail flicker, each side | the array's density at 1 MHz less its density at 1.82 GHz, as current from `vreg` to the tail node | 1 % of each array's current, added in parallel |
| tail switch flicker, each side | the switch's flicker generator, as drain current, from `.noise` over its transfer | 1 % of the pair current, added beside each switch |
| bias node | the filter resistor and every device of the replica, servo and mirror, at the filtered node nbf, from `.noise` | a current into nbf that moves it about 3 mV, read as the node's mean voltage |
| reference | the reference fixture's resistor at nbf, from `.noise`, so through the filter | 1 % of the reference current, read at nbf; the shift per percent is printed as well |
| plate bias of each bit | the divider, its pull-down and the three resistors of the plates and mid-point (for b3 and b4 also the C_off plates' resistors) at the mean of the bit's two bank plates, from `.noise` | a current into the bias node that moves it about 10 mV, read as the mean of the two plates |

`vreg` takes its sensitivity from the tone because the bias filter's capacitor returns to `vreg`. Above the filter's pole the switches' gates follow `vreg` through the capacitor, while a static step reaches them through the replica, which tracks it (design review, D3).

Both pair devices, both tail arrays and both tail switches are stepped together, so one device's sensitivity is half the shift, and the two devices' uncorrelated terms add 3 dB. Every bit's plate bias is stepped, on or off, because an on bit's plates set its switch's gate-source voltage and so its on-resistance. The step runs' curvature (f_up + f_down - 2 f_base over f_up - f_down) is printed as its greatest over the sources, `step_curvature`, 0.023 to 0.034 in the runs below. That greatest is an on bit's plate bias, whose switch's resistance bends with the step. Computed per source from the same runs' step records outside the bench, every other source's curvature is at most 0.011.

**40 kHz.** The white terms (wide-band, `vreg`, gate node) rise as 1/df^2 from 1 MHz and the flicker terms (pair, tail, tail switch) as 1/df^3. The bias node, the reference and the plate bias nodes take their own density at 40 kHz from the same `.noise`, because their densities are not flat, the first two behind the bias filter. The result is printed as `pn_40khz_dbc`, a Leeson estimate. `flicker_corner_khz` is the corner that the pair's and tail's flicker terms give the wide-band part.

## Method checks

`make noise-method` runs the checks at tt, outside CI, and `benches/noise_method.tcl` prints their figures. The figures below are from the first core design, and `make noise-method` has not been run on the second.

| check | tolerance | figure | run |
| --- | --- | --- | --- |
| sizing against `.noise` on a static case: a pair device at the core's operating point loaded by a tail resistor, the drain's density from 100 MHz to 1 GHz | 0.5 dB | -0.21 dB (device), -0.07 dB (resistor), -0.21 dB (both) | `noise_static` |
| linearity in K: the wide-band part at K = 30 and 40 dB | 1 dB | -119.57 and -119.90 dBc/Hz, 0.33 dB apart | `base`, `gain` |
| the sensitivity to `vreg` from a 20 mV tone at 1 MHz, read as frequency modulation, against the static step | none stated (a factor of 2 is 6 dB) | 29.95 against 32.58 MHz/V, 0.92 | `tone` |
| the wide-band phase spectrum (Welch, three records) against a Leeson fit: slope from 300 kHz to 3 MHz, deviation of each bin, and the 1 MHz value against the period jitter | -20 dB/decade within 2 dB, 2 dB, 1 dB | -19.82 dB/decade, 1.05 dB, Welch -0.16 dB and fit -0.08 dB from the jitter's -119.83 dBc/Hz | `wide0` to `wide2` |
| a shaped source on `vreg` (white behind a 1 MHz low-pass): the record's Welch value at 1 MHz against the bench's sum | 1 dB | -114.70 against -114.32 dBc/Hz, -0.39 dB, and the fitted share of the source's shape gives 0.954 of the step's sensitivity | `shaped` |

The run names are the folders of `make -j8 noise-method` on 2026-12-23 under build/noise_method. Each long record holds 40062 periods, and the three records' spectra (segments of 8192 periods, Hann, half overlap) are averaged bin by bin, with Q_L = 5.86 from the same runs. Every check meets its tolerance. The tone reads a lower sensitivity to `vreg` than the static step, so the bench's `vreg` term errs on the high side. The post-processing reads each record with `measure::read_wrdata -repeated drop`. Two time points closer than the printed digits print alike, and the option takes out the second row. The shaped run's record holds two such rows.

## The core's phase noise

From the noise runs of `make core-benches` on the second core design (targets `build/core/noise.CORNER.out` and `build/core/noise.q80.out`, one run a corner and one at slow_hot with the coil at 80 % of its Q), at the commit that holds this document. Levels are in dBc/Hz at 1 MHz, normalised to 1.82 GHz. The plate bias column is the power sum of the five bits' printed terms.

| corner | code, vtune | f0, GHz | total | wide-band | low-offset sum | vreg | gate | pair | tail | switch | bias | replica | plate bias, five bits | 40 kHz estimate |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 11, 0.5287 V | 1.82018 | -117.66 | -121.36 | -120.07 | -147.95 | -121.03 | -131.81 | -158.28 | -130.55 | -137.91 | -156.31 | -136.36 | -74.39 |
| slow_hot | 10, 0.3743 V | 1.82065 | -117.31 | -119.80 | -120.91 | -145.49 | -122.76 | -126.20 | -172.63 | -141.36 | -148.63 | -166.78 | -135.25 | -80.94 |
| slow_cold | 8, 0.5088 V | 1.81939 | -117.75 | -123.77 | -119.00 | -129.86 | -119.78 | -137.89 | -159.83 | -132.48 | -145.32 | -164.96 | -135.41 | -81.73 |
| fast_hot | 17, 0.7876 V | 1.82107 | -115.92 | -117.40 | -121.31 | -146.12 | -122.92 | -127.30 | -172.85 | -138.42 | -143.05 | -160.08 | -136.58 | -77.40 |
| fast_cold | 11, 0.4679 V | 1.81811 | -116.63 | -122.04 | -118.10 | -128.38 | -118.73 | -143.25 | -166.56 | -134.01 | -147.03 | -165.32 | -137.68 | -82.23 |
| slow_hot, 80 % Q | 11, 0.4537 V | 1.82115 | -117.12 | -118.95 | -121.75 | -142.35 | -125.45 | -124.60 | -167.43 | -145.85 | -152.35 | -170.50 | -135.79 | -81.06 |

The figures behind them, from the same runs:

| figure | tt | slow_hot | slow_cold | fast_hot | fast_cold | slow_hot, 80 % Q |
| --- | --- | --- | --- | --- | --- | --- |
| differential amplitude, V | 1.7395 | 1.4595 | 1.9416 | 1.3281 | 1.9026 | 1.3024 |
| tank R_p, ohm | 1676.8 | 1268.6 | 2068.7 | 1267.5 | 2123.7 | 1055.6 |
| loaded Q | 10.84 | 8.27 | 13.37 | 8.27 | 13.53 | 6.87 |
| tank power, mW | 0.9023 | 0.8396 | 0.9112 | 0.6958 | 0.8522 | 0.8034 |
| K_s vreg at 1 MHz, MHz/V | 6.290 | 8.350 | 50.458 | 7.773 | 59.788 | 11.994 |
| K_s vreg static, MHz/V | 5.647 | 14.686 | -39.094 | 10.692 | -55.644 | 14.703 |
| K_s gate, MHz/V | 169.770 | 114.190 | 213.117 | 123.784 | 265.095 | 83.877 |
| K_s pair, MHz/mA | 4.8449 | 9.6739 | 2.5373 | 7.7832 | 1.2659 | 11.6326 |
| K_s switch, MHz/mA | -3.3443 | -0.9854 | -2.8375 | -1.2797 | -2.2360 | 0.5875 |
| K_s bias node, MHz/V | 140.788 | 37.843 | 93.286 | 43.609 | 47.412 | -24.655 |
| reference step, MHz/% | -0.4174 | -0.1152 | -0.2628 | -0.1356 | -0.1377 | 0.0752 |
| gate density, nV/rtHz | 7.399 | 9.012 | 6.805 | 8.166 | 6.169 | 9.012 |
| bias node density, nV/rtHz | 1.278 | 1.384 | 0.821 | 2.284 | 1.326 | 1.384 |
| reference at the bias node, nV/rtHz | 0.154 | 0.171 | 0.086 | 0.322 | 0.161 | 0.171 |
| pair flicker, pA/rtHz | 53.017 | 50.662 | 50.216 | 55.448 | 54.305 | 50.662 |
| switch flicker, pA/rtHz | 88.760 | 86.847 | 83.716 | 93.740 | 89.079 | 86.847 |
| numerical floor, dB | -31.7 | -39.3 | -17.4 | -32.2 | -15.0 | -46.2 |
| tank noise left out, % | 0.25 | 0.37 | 0.30 | 0.47 | 0.26 | 0.27 |

R_p and the loaded Q come from the passive tank's admittance at the same code and vtune with the tail open, and the tank power is the amplitude squared over 2 R_p. The tone's reading is a magnitude, so the 1 MHz sensitivity to `vreg` carries no sign, and the squared term does not need one. A step of `vreg` inside the run, which the bias node follows through its capacitor, gives the sign and a second figure for the magnitude: the frequency falls with `vreg` at tt and the cold corners and rises at the hot ones, and the magnitudes are within a factor of 1.29 of the tone's (doc/benches.md, cross-checks). The bias node reads 2.28 nV/rtHz at fast_hot against its budget of 3.5 nV/rtHz (design review, D2), and its sensitivity there is 43.6 MHz/V.

## Analysis

The row is -120 dBc/Hz at every corner, and the second design's target at slow_hot is -121.5 dBc/Hz with the pair's flicker term at or under -130 dBc/Hz. The second design reads -117.31 dBc/Hz at slow_hot, 2.7 dB better than the first design's -114.6, and misses the target by 4.2 dB. Its pair flicker term at slow_hot is -126.2 dBc/Hz, 3.8 dB over its target. Every corner misses the row, by 2.2 to 4.1 dB, and fast_cold, which met the row in the first design at -120.9, now reads -116.6.

Three things set these figures.

- The tank power rose from 0.23 to 0.84 mW at slow_hot and the loaded Q from 4.97 to 8.27, as the architecture planned, but the wide-band part improved by only 4.6 dB there. Leeson's formula with each run's own tank power and loaded Q, L = 10 log[(2 k T / P_s) (f0 / (2 Q_L df))^2] + F, gives a noise factor F of 10.5 dB at tt, 8.2 at slow_hot, 11.1 at slow_cold, 9.8 at fast_hot and 12.6 at fast_cold (computed from the tables above, not printed by the bench), against about 3 dB in the first design. The core now runs voltage-limited at every corner but the hot ones. At tt the pair's source swings from 0.19 to 0.91 V while its drain reaches 0.90 V, so the pair enters triode at the top of each cycle, and at the cold corners the tail switches' source-drain voltage falls to about 0.05 V at the swing's peak, so they leave saturation too (60 ns runs at codes 8 to 12, outside the benches). These runs do not separate the noise that this adds from the tail devices' noise mixed down from 2 f0.
- The gate node is the largest low-offset term at every corner. Its sensitivity is 114 to 265 MHz/V against 16 to 48 MHz/V in the first design, because with a current-defined tail a gate shift moves both sources and so the junctions and the triode interval, and no longer trades against a change of current. A small-signal AC run at tt reads 86 MHz/V from the tank's resonance alone, and the rest comes with the swing. With the divider's 6.2 to 9.0 nV/rtHz the term is -118.7 to -122.9 dBc/Hz.
- With the coil at 80 % of its Q the slow_hot total reads -117.12 dBc/Hz, 0.2 dB better than at the nominal Q. Its wide-band part is 0.9 dB worse, but its swing of 1.30 V against 1.46 V lowers the gate node's sensitivity from 114 to 84 MHz/V, and the bench's code moves from 10 to 11.
- At the cold corners the large swing also makes `vreg` count: 50 to 60 MHz/V at 1 MHz there against 6 to 8 MHz/V at the other corners, and -128.4 dBc/Hz at fast_cold.

The bias node, the reference, the tail arrays and the tail switches are all under -130 dBc/Hz at every corner, so the replica and its filter do what D1 to D3 asked of them. The switches' flicker term is -130.6 dBc/Hz at tt, where its sensitivity is greatest.

The next change proposed, the third attempt:

- hold the amplitude at about 0.75 V per side at every corner with an amplitude loop that lowers the bias node's current when the swing passes it, which keeps the pair and the switches in saturation and should bring the noise factor back towards the first design's 3 dB, and lowers the gate node's and `vreg`'s sensitivities with it;
- filter the gate node: the divider at about 330 kohm Thevenin behind seven 30 um MIM units, joined to the gate through 1 kohm, so that the gate keeps a resistive 1 kohm to the common mode at 3.2 GHz. A 60 ns transient at fast_cold and slow_hot, code 0, read the same differential amplitude within 1 % and the same common-mode swing as the present divider, which is no proof against the even mode, and its noise was not read;
- a larger pair gate area for the flicker term, about 2.5 times for the 3.8 dB, which the capacitance table can take only with a smaller C2 elsewhere.

## Limits of the method

- The sizing lumps each device's generators into a drain-source current at 1.82 GHz. The static check bounds the error that this brings for a biased pair device.
- The pair's channel noise follows |i_d(t)|, which holds for a density proportional to the current. A density that follows gm would weigh the conduction peak differently.
- The tail arrays' and the tail switches' thermal and channel noise are injected, so their route through 2 f0 is in the jitter. Their flicker, the bias node, the reference and the plate bias are counted at low offset only.
- A bit's plate resistors are weighted with the sensitivity of their whole bias node. For b3 and b4 that node also moves the C_off plates, so the plate resistors' share is an upper bound where the bank and C_off plates move the frequency the same way, which the runs do not separate. The plates' density is read at their mean, so noise that moves the two plates apart is not counted.
- The static steps give the sensitivity at DC, and each term takes its density at 1 MHz. Only `vreg` takes its sensitivity at 1 MHz, from the tone.
- `vreg` is a fixture with the regulator's budget of 9 nV/rtHz, the reference is a fixture whose only noise is its resistor's, and the gate node's density is that of the divider alone.
