# Benches

Each bench is an ngspice deck in `benches/` with its post-processing in Tcl beside it, run by `signoff sim` with the kit's models at each corner. The core's benches feed `hamor_core` from a fixture `vreg` of 1.30 V + 1.2 mV/K (T - 27 C) until the regulator exists, and load each tank node with 20 fF. Numerical settings are in `models/numerics.inc`, which `signoff/hamor.toml` includes in every run, with `set num_threads=1` in its init lines.

| bench | runs per corner | method | figures |
| --- | --- | --- | --- |
| tune | 64 runs of 40 ns, 4 ps maximum step | each code at vtune 0.2 and 1.0 V from its operating point and a 0.4 pC differential kick; the frequency over 40 periods after 12 ns | f_low_ghz, f_high_ghz, overlap_min_mhz, kvco_min_mhz_v, kvco_max_mhz_v, amplitude_min_v, i_core_max_ma, i_core_min_ma |
| loop_gain | 20 runs of 25 ns, 4 ps maximum step, and 2 AC runs | codes 0, 7, 15, 23 and 31, the pair on and off, the coil at 100 % and 80 % of its Q, from a 2 aC kick; at code 31 the pole also from the differential admittance, which must give a loop gain within 10 % of the growth's excess over 1 | loop_gain_high, loop_gain_low and loop_gain_min, each also at 80 % Q, with the rates behind them, and loop_gain_low_ac |
| capacitance | two operating points and their AC runs | the per-side capacitance of every element at codes 0 and 31 | c0_* and c31_* |

A tune or loop-gain run fails, and so does the bench, when a tank node starts more than 0.1 V from ground (a failed operating point, finding K2 of doc/design_review.rst), or when its common-mode swing is 10 % of the differential swing or more. A tune run also fails when its envelope changes by 2 % or more over its last 20 ns, or when its differential amplitude ends under 0.2 V. The settling window is 20 ns and not the architecture's 0.3 us (K7). The 0.2 V floor is a third of the least amplitude the bench reads at any corner (0.454 V at slow_hot), until the characterisation gives a floor for each corner and code.

## Wall time

Measured in `make core-benches` with the five corners of each bench running side by side, one ngspice thread each, as the user time of each corner's `signoff sim`.

| bench | tt | slow_hot | slow_cold | fast_hot | fast_cold | budget per corner |
| --- | --- | --- | --- | --- | --- | --- |
| tune | 257 s | 259 s | 268 s | 258 s | 256 s | 120 s |
| loop_gain | 41 s | 38 s | 42 s | 39 s | 42 s | none in the first budget |
| capacitance | 1.9 s | 2.4 s | 2.1 s | 2.2 s | 2.2 s (wall) | none in the first budget |

The tune bench is more than twice its budget. Its rows are about `hamor_vco`, so it does not run in CI yet (`signoff run` reports each row as not measured), and neither do the other two.

## CI budget

Re-summed with the measured tune and loop-gain times and the architecture's first figures for the benches not built yet (supply 1.5, startup 3, noise 4.5, stress and drift 2 minutes a corner, mc 8 minutes at tt):

| part | core-minutes |
| --- | --- |
| five corners, 16.1 minutes each | 80.5 |
| mc at tt | 8 |
| fault core_pmos_shrunk, startup at five corners | 15 |
| fault msb_mim_open, tune at five corners | 21.5 |
| fault pass_shorted, supply at five corners | 7.5 |
| total | 132.5 |

That is about 66 minutes on two cores before the build and the layout checks, against the 60 minutes of the whole CI run. The tune bench's short form has to come down to about 2 minutes a corner before it runs in CI (K9). A shorter run after a kick matched to each corner's amplitude, or a 5 ps step, are the first things to try.
