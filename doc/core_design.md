# Core design

The core `hamor_core` is the regulated VCO's oscillator at schematic level, `cells/hamor_core.spice`. A PMOS pair drives a three-port spiral, with a Colpitts divider from each drain to its own source and a capacitance between the two sources. The tail is an rppd resistor per side, fed from `vreg` through a PMOS enable switch. Coarse tuning is a 5-bit MIM bank with NMOS switches, fine tuning an svaricap pair whose well is on `vtune`. The bits b3 and b4 also switch capacitance between the sources, so that C_s grows at the low codes, where the loop gain is hardest.

| port | function |
| --- | --- |
| vreg | core supply from the regulator, a fixture in the benches |
| en | high closes the tail switch, through an inverter on `vreg` |
| b0 to b4 | band code with b4 the MSB, a set bit adding capacitance |
| vtune | fine tuning, 0.2 to 1.0 V, frequency rising with it |
| outp, outn | tank nodes, 20 fF load each in the benches |
| vss | ground, the coil's centre tap |

## Sizing

| element | size | note |
| --- | --- | --- |
| coil | inductor3, 5 turns, w 12 um, s 2.1 um, d 255 um | 12.99 nH differential, stated Q 12 at 1.82 GHz and 27 C, conductor-loss bound 16.1 (Spiral model, section "Block coil") |
| M1, M2 | sg13_lv_pmos 680 um / 0.13 um, 136 fingers, bulk on own source | |
| C1 | two cap_cmim of 24.44 um per side, 1.80 pF | split to stay inside the generator's 30 um |
| C_off | cap_cmim 10.9 um, 0.18 pF between the sources | |
| C_off part of b3 | two cap_cmim of 12.055 um (0.22 pF each), 40 um switch | |
| C_off part of b4 | two cap_cmim of 17.075 um (0.44 pF each), 80 um switch | |
| bank unit | cap_cmim 3.69 um, 21 fF, with 3 um of switch per unit | units per bit 1, 2, 4, 3 and 6 |
| plate bias | rhigh 0.5 um x 20 um on each plate, to a divider of two rhigh 0.5 um x 200 um | the divider's pull-down is driven by the bit |
| varactor | sg13_hv_svaricap w 9.6 um, l 0.3 um, Nx 8 | 1.4 % under the generator's 9.74 um clamp |
| tail | rppd 4 um x 7.75 um per side, enable switch 200 um / 0.13 um | |
| gate bias | rppd 1 um x 211 um from `vreg`, 1 um x 13.4 um to ground | about 3.3 kohm Thevenin at 0.06 of `vreg` |

The benches feed the core from a fixture `vreg` of 1.30 V + 1.2 mV/K (T - 27 C), the regulator's plan, so 1.22 V at -40 C and 1.42 V at 125 C. The bank's switch gates are the 1.2 V bit inputs themselves, which keeps an on switch's gate-drain voltage near 1.2 V whatever `vreg` is.

The sizes differ from the second probe's sizing in the architecture (HAMOR architecture, section "Core") for the following reasons.

- The switched capacitance is about 60 % of the probe's. With `vreg` at its corner values the probe's sizing tunes 1.50 to 2.07 GHz at tt, wider than the band needs.
- The loop gain at slow_hot is set by gm, which is about 60 % of the optimum w (C1 + C2). More current is not available, because fast_hot already sits at the 4.4 mA budget and the current spreads widely over the corners (section "Still open"). The pair is therefore wider and C1 smaller than the probe's, at 680 um and 1.8 pF, which lowers C_tank more than it lowers the negative conductance in that regime.
- The C_off part is split between b3 and b4 in binary proportion. With the part on b4 alone, codes 8 to 15 fall to a loop gain of 1.17 at slow_hot, because the tail resistors load the sources more where C2 is small.
- The tank parts of b3 and b4 are 3 and 6 units, trimmed against all five corners, because b4's step moves with gm and a trim at tt alone leaves a gap at slow_hot.
- The switched C_off parts have wider switches than the probe's, for a Q of about 25 at slow_hot. The off-state dividers have longer resistors, and the current that this saves is spent in the tail.

## Capacitance table

Per side, odd mode, in fF, from `make core-benches` (bench `capacitance`, one operating point and one AC run per code). Every value is read from the kit's models at its bias. The pair's rows other than the drain-gate one, C1, C2 and the C_off parts lie inside the Colpitts branch, whose capacitance at the operating point's gm is the row "branch". The total is the sum of the drain-gate, branch, bank, varactor, coil and load rows.

| row | slow_cold, code 0, vtune 1.0 V | slow_hot, code 0, vtune 1.0 V | fast_hot, code 31, vtune 0.2 V | fast_cold, code 31, vtune 0.2 V |
| --- | --- | --- | --- | --- |
| pair drain-gate | 246.9 | 238.8 | 255.8 | 264.4 |
| pair drain-bulk junction | 113.0 | 125.5 | 111.8 | 99.2 |
| pair gate-source | 429.0 | 411.1 | 444.5 | 466.7 |
| pair gate-bulk | 46.5 | 48.0 | 51.3 | 50.4 |
| C1 with the junction | 2096.3 | 2109.9 | 1737.9 | 1724.6 |
| 2 C_off | 395.5 | 395.7 | 324.4 | 324.2 |
| C_off part of b3 | 21.9 | 21.6 | 198.1 | 198.0 |
| C_off part of b4 | 42.0 | 41.6 | 396.3 | 396.1 |
| C2 | 934.9 | 918.0 | 1414.6 | 1435.4 |
| C_s | 646.6 | 639.7 | 779.8 | 783.4 |
| branch at gm | 503.3 | 520.1 | 531.3 | 507.7 |
| bank | 32.3 | 32.1 | 303.4 | 303.3 |
| varactor | 77.6 | 78.0 | 110.1 | 111.6 |
| coil oxide and substrate | 25.3 | 25.4 | 27.4 | 27.2 |
| load | 20.0 | 20.0 | 20.0 | 20.0 |
| total | 905.3 | 914.4 | 1247.9 | 1234.2 |
| C_s / C_tank | 0.714 | 0.700 | 0.625 | 0.635 |
| gm of each device, mS | 23.7 | 21.3 | 26.3 | 28.7 |

The bench checks its own total against the same core in AC with the coil opened (within 0.23 % at every corner) and against a two-point fit of the tank's susceptance put through the same formula (within 1.5 %). A plain comparison with the fitted capacitance reads 0.88 to 0.93, because two close points return half the susceptance's slope, not Im(Y)/w, and the gm-aware branch rises with frequency. That ratio is printed but does not gate.

The large-signal frequency lies 4 % under the small-signal one at code 0 (1.987 GHz against 2.070 GHz at slow_cold), because the swing spends part of each cycle where the varactor and the pair's junctions are larger.

## Loop gain

From `make core-benches` (bench `loop_gain`). Each figure is 1 + sigma / |sigma_0|, with sigma the small-signal growth rate from a 2 aC kick and sigma_0 the decay of the same tank with the tail switch open. The same bench finds the tank's pole a second way at code 31, as -G / (dB/dw) of the differential admittance where its susceptance crosses zero, with the pair on and off, and fails when the two loop gains differ by more than 10 % of their excess over 1. The ceiling Q C_s / (2 C_tank) takes Q = w / (2 |sigma_0|) from the same run and C_s / C_tank from the table.

| corner | code 0 | code 31 | code 31 from the admittance | least over codes 0, 7, 15, 23, 31 | code 31 at 80 % Q | least at 80 % Q |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.812 | 1.747 | 1.758 | 1.633 (code 7) | 1.527 | 1.472 (code 7) |
| slow_hot | 1.466 | 1.308 | 1.311 | 1.299 (code 7) | 1.127 | 1.127 (code 31) |
| slow_cold | 2.042 | 2.030 | 2.041 | 1.840 (code 7) | 1.790 | 1.676 (code 7) |
| fast_hot | 1.571 | 1.466 | 1.476 | 1.413 (code 7) | 1.272 | 1.262 (code 7) |
| fast_cold | 2.101 | 2.165 | 2.190 | 1.917 (code 7) | 1.927 | 1.760 (code 7) |

The ceiling per code and corner, Q C_s / (2 C_tank), with Q = pi f_0 / |sigma_0| printed by the same run as `q_tank_high` (code 0) and `q_tank_low` (code 31), f_0 the passive tank's own frequency with the tail switch open, and C_s / C_tank printed by the bench `capacitance` at the same corner (`c0_cs_over_ctank`, `c31_cs_over_ctank`). Every figure is from the `make core-benches` run of 2026-12-23, and the table was computed from its output lines.

| corner | code 0: Q | C_s / C_tank | ceiling | measured | ceiling, 80 % Q | measured, 80 % Q | code 31: Q | C_s / C_tank | ceiling | measured | ceiling, 80 % Q | measured, 80 % Q |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 5.59 | 0.711 | 1.99 | 1.812 | 1.79 | 1.647 | 6.36 | 0.624 | 1.98 | 1.747 | 1.72 | 1.527 |
| slow_hot | 4.96 | 0.700 | 1.74 | 1.466 | 1.53 | 1.307 | 5.12 | 0.615 | 1.57 | 1.308 | 1.34 | 1.127 |
| slow_cold | 6.56 | 0.714 | 2.34 | 2.042 | 2.14 | 1.875 | 7.65 | 0.625 | 2.39 | 2.030 | 2.09 | 1.790 |
| fast_hot | 4.64 | 0.710 | 1.65 | 1.571 | 1.47 | 1.413 | 5.14 | 0.625 | 1.61 | 1.466 | 1.38 | 1.272 |
| fast_cold | 6.03 | 0.725 | 2.19 | 2.101 | 2.02 | 1.944 | 7.46 | 0.635 | 2.37 | 2.165 | 2.09 | 1.927 |

The Q here is the whole passive tank's (coil, bank switches, varactor, the pair's junctions with the tail open), not the coil's. The coil's Q at its ports is 10.2 at 27 C for a stated series Q of 12, because the model's substrate takes a share, and 125 C takes it lower again. The measured loop gain sits 4 to 17 % under its ceiling (at slow_hot, code 31, 1.308 against 1.57). The ceiling is the most that the feedback divider can give, at gm = w (C1 + C2). At any other gm, x times that optimum, the negative conductance is 2 x / (1 + x^2) of its peak. At slow_hot, code 31, C1 + C2 is 2110 + 1580 fF from the table's run and f 1.615 GHz, so the optimum is 37.4 mS against the 21.3 mS there, x = 0.57, a factor of 0.86, and 1.57 x 0.86 = 1.35 against the 1.308 measured. At code 0 the same reckoning gives x = 0.55, 0.84, and 1.74 x 0.84 = 1.46 against 1.466. The rest, a few per cent, lies in what the ceiling leaves out (the pair's output conductance, loss in the C1 and C_off path), which these runs do not separate.

The targets are 1.3 at the worst case and 1.1 with the coil at 80 % of its Q. Code 31 meets both at every corner. The least over the five codes misses 1.3 by 0.001 at slow_hot, at code 7.

## Tuning

From `make core-benches` (bench `tune`, all 32 codes at vtune 0.2 and 1.0 V).

| corner | f_low, GHz | f_high, GHz | least overlap, MHz | K_VCO, MHz/V | least amplitude, V | core current, mA |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 1.6164 | 2.0217 | 5.50 | 18.5 to 36.1 | 0.665 | 3.17 to 3.27 |
| slow_hot | 1.5792 | 2.0013 | 1.84 | 15.5 to 32.1 | 0.454 | 3.07 to 3.14 |
| slow_cold | 1.5613 | 1.9867 | 4.31 | 16.8 to 34.5 | 0.562 | 2.33 to 2.45 |
| fast_hot | 1.6900 | 2.0710 | 6.86 | 20.6 to 37.7 | 0.718 | 4.29 to 4.38 |
| fast_cold | 1.6644 | 2.0441 | 7.56 | 22.0 to 40.1 | 0.894 | 3.46 to 3.56 |

The amplitude is the differential one, and the current is the mean drawn from the fixture `vreg` over each run's settled window, the least and greatest over the codes. Every corner covers 1.70 to 1.94 GHz, with the band's edges held by fast_hot at code 31 (10 MHz to spare) and slow_cold at code 0 (47 MHz). At tt the fine range is at least 1.44 times each step, against the 1.35 of the frequency plan. Code 0 at tt reaches 2.022 GHz, under the plan's 2.04 GHz.

## Still open

- The least loop gain over the codes at slow_hot is 1.299 at code 7 against 1.3, and every loop-gain and current figure sits within about 1 % of its target, because the current spreads by 1.88 over the corners. The proposed change is a gate bias that tracks the process, or a tail referred to the regulator's reference current, so that slow_hot gets about 15 % more current at the same fast_hot current.
- Code 0 at tt is 2.022 GHz against the plan's 2.04 GHz, which leaves 2.4 % for layout at slow_cold. Raising it would take away fixed capacitance that the pair and C_s need for the loop gain.
- The tune bench takes 4.3 minutes a corner against its 2 minutes (Benches, section "Wall time").
- The phase noise misses -120 dBc/Hz at every corner but fast_cold, -114.6 dBc/Hz at slow_hot, because the tank's loaded Q and power are low there (Phase noise, section "Analysis").
- The start-up from `en`, the current and pushing at `vreg`, and the stress are in the Benches document and in the Design review (section "Findings from the core at schematic level"). The greatest stress is the tail switch's gate-source voltage, which follows `vreg`, and its margin stays open until the regulator exists. The regulator is not simulated here.

## Commands

`make core-benches` runs `signoff sim signoff/hamor.toml BENCH --schematic --corner CORNER` for the benches tune, loop_gain and capacitance at the five corners, each in its own folder under build/core, and prints their figures. Every figure above comes from that target at the schematic in this commit.
