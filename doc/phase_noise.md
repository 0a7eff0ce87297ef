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

From the noise runs of `make core-benches` at commit 01e6baa on 2026-12-23 (targets `build/core/noise.CORNER.out` and `build/core/noise.q80.out`, one run a corner and one at slow_hot with the coil at 80 % of its Q). The wide-band part and the `vreg`, gate, pair and tail terms are the same to the printed digit as in the run of 2026-12-23 before the enable switch and the plate bias were counted. Levels are in dBc/Hz at 1 MHz, normalised to 1.82 GHz.

| corner | code, vtune | f0, GHz | wide-band | `vreg` | gate node | pair flicker | tail flicker | enable switch | plate bias, five bits | low-offset sum | total | 40 kHz estimate |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 12, 0.608 V | 1.82314 | -119.57 | -133.68 | -139.49 | -125.61 | -149.84 | -154.94 | -139.71 | -124.67 | -118.40 | -82.95 |
| slow_hot | 10, 0.684 V | 1.82261 | -115.20 | -134.38 | -138.14 | -124.00 | -150.10 | -153.38 | -138.03 | -123.31 | -114.58 | -80.86 |
| slow_cold | 9, 0.691 V | 1.82324 | -120.41 | -134.58 | -138.51 | -126.54 | -153.30 | -157.92 | -139.46 | -125.49 | -119.24 | -83.86 |
| fast_hot | 18, 0.576 V | 1.82235 | -118.13 | -129.43 | -131.09 | -122.77 | -144.06 | -147.75 | -141.59 | -121.35 | -116.44 | -80.26 |
| fast_cold | 16, 0.642 V | 1.82270 | -124.23 | -129.11 | -138.82 | -125.39 | -146.54 | -151.86 | -142.71 | -123.63 | -120.91 | -83.11 |
| slow_hot, 80 % Q | 10, 0.437 V | 1.82211 | -112.77 | -133.58 | -139.88 | -122.95 | -148.80 | -152.40 | -137.99 | -122.38 | -112.32 | -79.46 |

The plate bias column is the power sum of the five bits' terms (`pn_bias0_1mhz_dbc` to `pn_bias4_1mhz_dbc`), added from the printed terms. The row is -120 dBc/Hz at every corner. The core meets it at fast_cold only, and misses it by 5.4 dB at slow_hot and by 7.7 dB at slow_hot with the coil at 80 % Q. The Design review carries the shortfall as an open finding (section "Findings from the core at schematic level"). The 40 kHz estimate misses the stretch row's -100 dBc/Hz everywhere, set by the pair's flicker. The enable switch and the plate bias add 0.01 to 0.04 dB to the total.

The plate bias of each bit, from the same runs. The bits that the code sets, whose switches are on, are in italics.

| corner, code | term, dBc/Hz, b0 to b4 | K_s, MHz/V, b0 to b4 | density at the plates, nV/rtHz, b0 to b4 | enable switch K_s, MHz/mA | its density, pA/rtHz |
| --- | --- | --- | --- | --- | --- |
| tt, 12 | -157.80, -152.47, *-154.30*, *-152.86*, -140.43 | 0.240, 0.452, *1.164*, *1.373*, 3.799 | 76.1, 74.6, *23.5*, *23.5*, 35.5 | 0.271 | 93.8 |
| slow_hot, 10 | -156.34, *-154.83*, -146.34, *-147.36*, -139.58 | 0.248, *0.950*, 0.860, *2.247*, 3.768 | 87.2, *27.0*, 79.3, *27.0*, 39.4 | 0.287 | 105.9 |
| slow_cold, 9 | *-164.73*, -151.97, -147.40, *-151.76*, -140.88 | *0.331*, 0.469, 0.909, *1.474*, 4.009 | *24.8*, 76.0, 66.5, *24.8*, 31.9 | 0.266 | 67.8 |
| fast_hot, 18 | -158.94, *-163.59*, -148.06, -143.74, *-150.11* | 0.234, *0.444*, 0.839, 1.637, *2.095* | 68.5, *21.1*, 66.7, 56.2, *21.1* | 0.416 | 139.5 |
| fast_cold, 16 | -159.54, -153.87, -148.38, -145.05, *-155.79* | 0.237, 0.462, 0.907, 1.764, *1.191* | 62.9, 62.1, 59.5, 44.9, *19.3* | 0.407 | 88.9 |
| slow_hot, 80 % Q, 10 | -156.56, *-153.46*, -146.63, *-145.88*, -139.81 | 0.241, *1.112*, 0.831, *2.664*, 3.670 | 87.2, *27.0*, 79.3, *27.0*, 39.4 | 0.321 | 105.8 |

The plates of an off bit among b0 to b2 carry the divider's noise, 59 to 87 nV/rtHz, and those of an on bit 19 to 27 nV/rtHz, from the pull-down and the plate resistors. An off b3 or b4 reads lower at 1 MHz (32 to 56 nV/rtHz), because its bias node also carries the C_off plates, which filter it. At 40 kHz the off b4 reads 89 nV/rtHz at slow_hot (`bias4_density_40k` of that run's sizing). B4's plate bias gives the largest of these terms wherever b4 is off, with K_s of 3.7 to 4.0 MHz/V.

The figures behind them, from the same runs:

| corner | differential amplitude, V | tank R_p, ohm | loaded Q | tank power, mW | K_s vreg, MHz/V | K_s gate, MHz/V | K_s pair, MHz/mA | K_s tail, MHz/mA | gate density, nV/rtHz | pair flicker, pA/rtHz | numerical floor, dB | tank noise left out, % |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.801 | 878 | 5.86 | 0.366 | 32.6 | 20.3 | 8.49 | 12.0 | 7.40 | 61.9 | -43.0 | 0.93 |
| slow_hot | 0.584 | 752 | 4.97 | 0.227 | 30.1 | 19.5 | 9.58 | 11.3 | 9.01 | 66.0 | -50.1 | 0.85 |
| slow_cold | 0.735 | 1051 | 7.01 | 0.257 | 29.4 | 24.7 | 9.41 | 11.0 | 6.81 | 50.1 | -46.5 | 0.78 |
| fast_hot | 0.872 | 732 | 4.92 | 0.519 | 53.1 | -48.4 | 9.40 | 16.8 | 8.17 | 77.4 | -46.4 | 1.08 |
| fast_cold | 1.153 | 1028 | 6.93 | 0.647 | 55.1 | -26.3 | 9.05 | 17.0 | 6.17 | 59.5 | -38.1 | 1.15 |
| slow_hot, 80 % Q | 0.441 | 652 | 4.28 | 0.149 | 32.9 | 15.9 | 10.8 | 13.1 | 9.01 | 66.0 | -56.8 | 0.85 |

R_p and the loaded Q come from the passive tank's admittance at the same code and vtune with the tail switch open, and the tank power is the amplitude squared over 2 R_p. The gate node's sensitivity changes sign at the fast corners, which the squared term does not see.

## Analysis

Leeson's formula with the bench's own tank power and loaded Q, L = 10 log[(2 k T / P_s) (f0 / (2 Q_L df))^2] + F, gives the wide-band part with a noise factor F of 3.05 dB at tt, 2.69 at slow_hot, 3.34 at slow_cold, 3.27 at fast_hot, 3.42 at fast_cold and 2.0 at slow_hot with the coil at 80 % Q (computed from the table above, not printed by the bench). That agrees with the 3 dB that the architecture's probe gave, so the injected noise is of the expected size, and the shortfall lies in P_s and Q_L. The architecture's estimate took about 0.4 mW and a Q of 10, where the core has 0.23 mW and a loaded Q of 4.97 at slow_hot. The coil's own Q at its ports is about 10 at 27 C (Core design, section "Loop gain"), and the bank, the varactor, the pair's junctions and the coil's heating take the tank down to 5 to 7.

To meet the row at slow_hot, the wide-band part has to come down by about 7 dB while the low-offset sum stays at -123.3 dBc/Hz. Doubling the loaded Q gives 6 dB and the tank power the rest, and the tank power at slow_hot is tied to the current spread over the corners (Core design, section "Still open"). The pair's flicker term is the largest low-offset one at every corner, 1.2 to 8.8 dB under the wide-band part, and it sets the 40 kHz estimate. A larger gate area lowers it.

## Limits of the method

- The sizing lumps each device's generators into a drain-source current at 1.82 GHz. The static check bounds the error that this brings for a biased pair device.
- The pair's channel noise follows |i_d(t)|, which holds for a density proportional to the current. A density that follows gm would weigh the conduction peak differently.
- The enable switch and the plate bias are counted at low offset only. The tail node's noise also has a route through 2 f0, where the pair's switching mixes it to the carrier's sidebands. The tail resistors' thermal noise is injected, so their part of that route is in the jitter, but the enable switch's is not. The bench's own sensitivities put that share low: a current at the tail node moves the frequency by 0.27 to 0.42 MHz/mA against 11 to 17 MHz/mA for one at a tail resistor, so about 2.5 % of the switch's noise current reaches the sources. This is an estimate from the printed sensitivities, and no run has read the 2 f0 route.
- A bit's plate resistors are weighted with the sensitivity of their whole bias node. For b3 and b4 that node also moves the C_off plates, so the plate resistors' share is an upper bound where the bank and C_off plates move the frequency the same way, which the runs do not separate. The plates' density is read at their mean, so noise that moves the two plates apart is not counted.
- The static steps give the sensitivity at DC, and each term takes its density at 1 MHz. Only `vreg` has a second reading of its sensitivity at 1 MHz, from the tone.
- `vreg` is a fixture with the regulator's budget of 9 nV/rtHz, and the gate node's density is that of the divider alone.
