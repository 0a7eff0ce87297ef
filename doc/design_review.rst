Design review
=============

This table holds the findings of the design review of the architecture and of the schematic probes run after it. Each row gives the fix that the plan now carries and the test or run that covers it, and the status column is kept up to date as those tests land. R1 to R12 come from the review itself, P1 to P3 from its section "After the review", and R13 to R19 from its section "Review of the changes". Severity is the review's own, and the probes' rows, which changed the plan without a severity, are marked as plan changes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 12

   * - id
     - finding
     - severity
     - fix
     - covered by
     - status
   * - R1
     - The start-up budget used the small-gm Colpitts condition, but the pair's negative conductance peaks at w C_s / 2 when gm = w(C1 + C2) and falls beyond. The first sizing already sat at that peak, so its best loop gain was 1.6 at tt and about 0.86 at the lowest code at slow_hot (coil Q 7.3 at 125 C, cap_wcs), and more tail current could not start it.
     - serious
     - Start-up is budgeted against the ceiling Q C_s / (2 C_tank). The upper bank bits also switch capacitance into C_off so that C_s / C_tank stays at 0.4 or more at every code, and the coil Q is taken from the drawn geometry first. The target is a loop gain of at least 1.3 at the worst case and 1.1 with the coil at 80 % Q.
     - A loop-gain bench (small-signal growth rate) at the lowest and highest codes at every corner, and the ``startup`` row.
     - Covered at schematic level. The loop-gain bench (``benches/loop_gain.sp``) runs codes 0, 7, 15, 23 and 31 at every corner with the coil at 100 % and 80 % of its Q. At slow_hot it reads 1.308 at code 31 (1.127 at 80 % Q) and 1.299 at code 7, the least over the codes, in ``make core-benches``. The ``startup`` row waits for the startup bench.
   * - R2
     - The tank's capacitance budget did not close. With a 10 nH coil, code 0 at 2.04 GHz allows 1.22 pF per side, but the 720 um pair (about 1.0 pF), the off bank (0.30 pF) and the coil's oxide (0.08 pF) put code 0 at 1.86 to 1.90 GHz, and a 40 fF LSB moved 18 MHz against a 16 MHz fine range, leaving a gap at every boundary.
     - serious
     - The core issue starts with a per-side capacitance table from the models at code 0 (ss, cap_wcs) and code 31 (ff, cap_bcs), and sizes the coil, the pair and the LSB from it. The fine range is at least 1.35 times the LSB step at tt, which keeps 15 % overlap at the slow corners.
     - The capacitance table in the core's design notes, and the ``tune_high`` and ``tune_overlap`` rows.
     - Covered at schematic level by the capacitance table of doc/core_design.md (``benches/capacitance.sp``) and by the tune bench at all 32 codes at every corner (``make core-benches``). The rows themselves wait for hamor_vco.
   * - R3
     - A reference set by a ratio of rhigh to rppd moves with the res corner (1.136 at res_wcs, 0.833 at res_bcs), and the kit's tc2 flattens its slope to 3 % from 27 to 125 C. ``vreg`` then spans 1.54 to 1 over the corners against a 1.26 to 1 window, so it breaks 1.5 V at slow_hot or falls to 0.94 V at fast_cold.
     - serious
     - Every ratio in the reference uses rppd alone. The reference is a current times R_ref, the current being a PTAT part (delta Vbe / R1) plus a CTAT share (V_BE / R2), for about +1.2 mV/K.
     - The ``core_supply`` row, and ``vreg`` over temperature at every corner and res corner in the regulator's testbench.
     - Not built yet. Waits for the regulator.
   * - R4
     - Regulator noise was neither budgeted nor injected. At a core pushing of 50 MHz/V, 123 nV/rtHz on ``vreg`` gives -107 dBc/Hz at 1 MHz, 13 dB over the row, while the noise bench would have read only the core's -124 dBc/Hz.
     - serious
     - ``vreg`` noise is held to at most 9 nV/rtHz at 1 MHz by an RC filter on the reference with its pole at 50 kHz or lower, bypassed for a fixed time after enable so that start-up holds. The noise bench injects the regulator's own noise and the tail resistors' flicker noise, sized from ``.noise``.
     - A regulator noise bench (``vreg`` noise density at 1 MHz), and the ``phase_noise`` row with the regulator's sources injected.
     - Covered for the core, open for the regulator. The noise bench (``benches/noise.sp``) counts ``vreg`` as a low-offset source at the fixture's 9 nV/rtHz times its measured sensitivity (29 to 55 MHz/V), -129.1 to -134.6 dBc/Hz over the corners, and the tail resistors' flicker from ``.noise`` (-144.1 to -153.3 dBc/Hz), in ``make core-benches`` (doc/phase_noise.md). The regulator noise bench waits for the regulator.
   * - R5
     - The noise bench alone broke the CI budget. A Welch spectrum needs about 10 us of record, which costs 58 CPU minutes a corner at the probe's 0.35 s per ns.
     - serious
     - In CI, L(1 MHz) is read from the period jitter of 500 to 2000 cycles, with the noise sources sampled at 10 to 20 ps and switched on after settling. The Welch spectrum and the Leeson fit run outside CI, and each bench states its time per corner so that the CI run ends within 60 minutes on 2 cores.
     - The measured wall time of each bench per corner, and the CI run time.
     - Covered on the first design. The bench reads L(1 MHz) from about 1090 periods with 17 sources sampled at 20 ps and switched on at 30 ns, in 172 to 181 s a corner against 270 s on the first design. The Welch spectrum and the Leeson fit run in ``make noise-method`` only. On the second design the bench takes 1426 to 1526 s a corner, and the re-summed CI budget is about 283 minutes on two cores as built (doc/benches.md, N9), so the budget is open again.
   * - R6
     - The startup bench passed an oscillator that never starts, because an envelope near zero at 2.5 us reaches 90 % of itself at once, so the ``core_pmos_shrunk`` fault would not be caught. It also missed an even mode started by a common-mode kick from ``en``, and a slow regulator flattered t90 (1.75 us reported against 2.30 us true).
     - serious
     - The tune and startup benches fail a run unless the final differential amplitude is above a floor, the envelope has settled (under 2 % change over the last 0.3 us) and the common-mode swing is under 10 % of the differential swing.
     - The ``core_pmos_shrunk`` fault, and a planted dead-oscillator waveform and an even-mode case in the measure tests.
     - The measure package's planted dead and even-mode waveforms (tests ``bench-dead``, ``bench-dead-floor`` and ``bench-even-mode`` in ``tests/measure.test``) and the tune bench's cases ``tune-dead`` and ``tune-even-mode`` in ``tests/benches.test`` fail as they must. The startup bench (``benches/startup.sp``) applies all three checks over the 0.3 us before ``en`` falls and takes the settled amplitude from a separate run, and its planted dead, even-mode, creeping and not-stopping starts fail in ``tests/startup.test``. The ``core_pmos_shrunk`` fault waits for the block layout.
   * - R7
     - The stress figure counted the drain to N-well junction, which reads 1.8 to 2.1 V at every corner and is harmless. It hid the gate-oxide case of an off bank switch, which sees about twice the plate swing from drain to gate.
     - moderate
     - ``lv_stress`` is the greatest of abs(Vgs), abs(Vgd), abs(Vgb) and abs(Vds) of any sg13_lv device, and the row is binding. Junction reverse bias is reported apart.
     - The ``lv_stress`` row.
     - Covered at schematic level. The stress bench (``benches/stress.sp``) prints ``lv_peak_v`` over the four terminal pairs of every sg13_lv device that the core's netlist holds, 1.29 to 1.42 V over the corners (K12), and the junctions apart as ``lv_junction_v``. The row waits for the block layout.
   * - R8
     - Each off bank bottom plate swings by about 0.55 V either way, so its bias must lie between about 0.3 V (no forward bias, switch still off) and 0.95 V (1.5 V across the switch). The block had no such level.
     - moderate
     - The off plates are biased at about half of ``vreg`` from a divider switched with each bit, and the stress bench covers it.
     - The ``lv_stress`` row.
     - The dividers are in the core's schematic (``xrd*``, ``xmd*``), driven from the bit itself. The stress bench reads an off bank switch at 1.00 V (tt) to 1.08 V (fast_hot) and prints the switches apart as ``lv_peak_switch_v``. The ``lv_stress`` row waits for the block layout.
   * - R9
     - A 1.2 V enable cannot turn off a 3.3 V regulator without a level shifter.
     - moderate
     - Release 1 contains one level shifter for the enable (now ``reg_en``), an sg13_hv NMOS with a current-limited pull-up of about 10 uA from vdd33. The startup bench drives the enable both ways.
     - The startup bench's disable case.
     - Not built yet. Waits for the regulator.
   * - R10
     - The varactor's w of 9.74 um is the generator's maximum, and the generator clamps a wider request. The ``varactor_w_over`` patch would therefore draw the same layout and LVS would still match.
     - moderate
     - The varactor is sized with room below the maximum, and the patch draws it 1.04 % wider than the schematic. The fault's build shows that the GDS changed.
     - The ``varactor_w_over`` fault.
     - Not built yet. Waits for the varactor in the tank passives' layout, and for the block layout's faults.
   * - R11
     - A signed ``mc_imbalance`` is negative for about half the samples, and ``signoff`` fails a figure that meets a lone maximum only by being negative.
     - moderate
     - The figure is the magnitude of the difference over the mean.
     - The ``mc_imbalance`` row.
     - ``measure::imbalance`` returns the magnitude, with tests ``imbalance-hand`` and ``imbalance-orders`` for both orders of the two sides. The ``mc_imbalance`` row waits for the mc bench and the block layout.
   * - R12
     - With a pure rppd tail the tail current spreads by 1.22 between res_bcs and res_wcs. Holding the tank power at slow_hot for phase noise then pushes the fast corners past 5 mA.
     - moderate
     - The tail current's spread over the corners is budgeted at 1.15 or less, for example with a tail or gate bias that tracks the rppd corner. The noise design point is set at slow_hot.
     - The ``supply_current`` and ``phase_noise`` rows at fast_hot and slow_hot.
     - Measured, still open. The core draws 2.33 to 2.45 mA at slow_cold, 3.07 to 3.14 mA at slow_hot and 4.29 to 4.38 mA at fast_hot in the tune bench (finding K6 below), and the supply bench's greatest mean current over codes 0 and 31 is 2.40 mA at slow_cold and 4.38 mA at fast_hot. The phase noise at slow_hot misses its row (K10). No tracking tail is built yet.
   * - R13
     - Measured from ``en`` with the regulator already up, the start-up row could only catch a dead oscillator, since the core starts in under 100 ns. The real start from off took at least about 6 us (reference 3 us, filter capacitor 3.3 us at 0.39 V/us, then a 16 us tail), so that measurement narrowed the row the specification states.
     - serious
     - The row is measured from ``reg_en`` and ``en`` rising together, and the regulator gets a pre-charge buffer (about 100 uA, 0.5 us for 40 pF) and a reference start-up well under 1 us. If three recorded attempts fail, the row stays unmet with its best figure. The start from ``en`` alone is printed beside it.
     - The ``startup`` row.
     - Not built yet. Waits for the phase-noise method and core benches and for the regulator.
   * - R14
     - A start from off that has not settled by 2.5 us fails its own settled check, and a run long enough to settle would break the CI budget.
     - serious
     - The regulator's remedies bring the start from off within 2.5 us, and the startup bench's budget is three runs a corner.
     - The startup bench's measured wall time per corner.
     - Not built yet. Waits for the regulator.
   * - R15
     - K_VCO at code 0 exceeds 45 MHz/V at fast_hot (about 46 with the svaricap's corner). Codes 15 and 16 keep a fine-range-to-step ratio of only 1.13 at tt, which leaves a gap of 1 MHz at the slow corners.
     - serious
     - The varactor shrinks by about 10 % (w = 8.8 um, Nx = 8), and b4's tank part is trimmed like b3's until the step is at most the fine range over 1.35. K_VCO is checked at all 32 codes at both fast corners.
     - The ``kvco_max`` and ``tune_overlap`` rows.
     - Covered at schematic level. The varactor is w = 9.6 um with Nx = 8, 1.4 % under the generator's clamp, and the trimmed bits keep the fine range at least 1.44 times each step at tt. The tune bench reads K_VCO at all 32 codes at every corner, 40.1 MHz/V at most (fast_cold) and 15.5 at least (slow_hot), in ``make core-benches``.
   * - R16
     - The second probe's varactor (w = 9.74 um) sits on the generator's clamp again, so the ``varactor_w_over`` fault would draw the same layout, as in R10.
     - serious
     - The varactor is drawn at w = 8.8 um with Nx = 8.
     - The ``varactor_w_over`` fault.
     - The varactor is drawn later. The schematic's w = 9.6 um leaves 1.4 % under the clamp, more than the fault's 1.04 %.
   * - R17
     - With ``reg_en`` high and ``en`` low the regulator stands at a few tens of microamps, where its output pole falls to about 1.2 MHz and its phase margin to about 27 degrees. Raising ``en`` is then a load step from 0 to 4 mA.
     - moderate
     - The regulator is stable with 45 degrees of phase margin from no load to full load. A bleeder of 0.3 to 0.5 mA is switched onto ``vreg`` while ``en`` is low, and ``vreg`` stays above 1.15 V through the step.
     - A regulator bench at no load and through the ``en`` step, at every corner.
     - Not built yet. Waits for the regulator.
   * - R18
     - During a supply ramp with ``reg_en`` high, ``vreg`` rose to 1.58 V near vdd33 = 1.95 V, over the sg13_lv rating.
     - moderate
     - An undervoltage lock on vdd33 holds the regulator off below about 2.7 V.
     - A vdd33 ramp case in the startup bench, with the stress figure.
     - Not built yet. Waits for the regulator.
   * - R19
     - An on bank switch's gate-drain voltage follows ``vreg``. At fast_hot plus three sigma of mismatch it reaches about 1.51 V, which neither the corner runs nor the typical Monte Carlo sees.
     - moderate
     - The bank switches' gates are driven from a lower rail of about 1.3 V or less, or the sum is budgeted against 1.5 V.
     - The ``lv_stress`` row, and a stress case at fast_hot with ``vreg`` at its three-sigma high.
     - Not built yet. Waits for the regulator and the block layout.
   * - P1
     - A sizing covers 1.70 to 1.94 GHz at all five corners, with a loop gain of 1.41 at the lowest code at slow_hot (1.15 with the coil at 80 % Q) and 4.37 to 4.44 mA of core current at the fast corners. Because parts of b3 and b4 also switch into C_off, the bits are not binary in frequency, and the step from code 7 to 8 came out at 2.07 LSB against 1.63 LSB of fine range.
     - plan change
     - The sizing is the core issue's starting point, and the tune bench runs all 32 codes in CI.
     - The tune bench at all 32 codes in CI.
     - Covered at schematic level. The tune bench runs all 32 codes at every corner (``make core-benches``). The sizing moved from the probe's; doc/core_design.md gives the changes.
   * - P2
     - A regulator whose reference is filtered near 10 kHz, as 9 nV/rtHz at 1 MHz requires, settled in tens of microseconds after enable, because only the reference branch charges its filter capacitor.
     - plan change
     - The regulator gets its own enable ``reg_en`` for power-down between bursts, and its start-up gets a pre-charge buffer and a faster reference, as in R13.
     - The ``startup`` row, measured from ``reg_en`` and ``en`` rising together as in R13.
     - Not built yet. Waits for the regulator.
   * - P3
     - The kit's svaricap well diode stopped transients at the first time point at 125 C with vtune at 1.0 V.
     - plan change
     - The benches use a convergence setting that works with the kit's model as it is.
     - Every bench run at 125 C, with the kit's model unmodified in sign-off.
     - Cause found and setting chosen. ``models/numerics.inc`` sets tnom to 125 C, which holds the well diode at its stated values (finding K1 below). Tests ``numerics-well-diode-stops``, ``numerics-well-diode-runs`` and ``numerics-tnom-only-the-diode``.

The review of the changes also capped the coil near 7 nH per half, because at 7.5 nH per half code 0 at slow_cold falls to 1.942 GHz before any extracted capacitance.

Second review of the plan
-------------------------

A second review read the plan and the specification without simulating. Each
of its cases holds for the plan as written, and each concerns a part that is
not built yet, so each is kept here with the rule that the part has to follow
and is named in the reason of its row on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 20 12

   * - id
     - case
     - rule for the part
     - covered by
     - status
   * - S1
     - The 100 kohm resistor that feeds the common gate node has about 41 nV/rtHz of thermal noise at 27 C. At 1 MHz the gate node is filtered mainly by Cgd (about 0.53 pF, a pole near 2.5 MHz), so about 38 nV/rtHz reaches the gates. A gate shift moves the tail current as much as an equal ``vreg`` shift, so at the plan's 50 MHz/V this alone gives about -117 dBc/Hz at 1 MHz against the -120 dBc/Hz row, and the noise bench's list of sources leaves the resistor out.
     - The gate bias is budgeted like ``vreg``, at most 9 nV/rtHz at 1 MHz on the gate node (about 5 kohm in all, divider included), and the noise bench injects its noise.
     - The ``phase_noise`` row.
     - Covered at schematic level. The gate divider is 3.3 kohm Thevenin. Its density at the gate node reads 6.2 to 9.01 nV/rtHz over the corners, and the noise bench counts it whole as a low-offset source at the gate node's measured sensitivity, -131.1 to -139.5 dBc/Hz (doc/phase_noise.md). At slow_hot it is 0.1 % over the 9 nV/rtHz of C5 (K11).
   * - S2
     - The variance of single periods integrates frequency noise up to about half the carrier, so the period-jitter reading misses sources whose noise is concentrated at low offsets. A flicker corner of 1 MHz doubles the noise at 1 MHz but adds only about 0.7 % to the variance of 1000 periods, and regulator noise shaped by its 5 MHz loop is read about 20 dB low. An oscillator at -118 dBc/Hz would read -121 and pass.
     - At every corner the noise bench adds to the white-noise jitter result the 1 MHz density of each flicker, bias and regulator source, multiplied by that source's simulated frequency sensitivity.
     - The ``phase_noise`` row, and the method checks outside CI.
     - Covered at schematic level. The noise bench prints the wide-band and low-offset parts apart at every corner, with ``vreg``, the gate node, the pair's flicker and the tail resistors' flicker each as density times measured sensitivity (doc/phase_noise.md). The method checks of ``make noise-method`` compare the sum with the Welch spectrum of a long run that carries a shaped source.
   * - S3
     - If the filter bypass ends with ``vreg`` 20 % low, the rest settles with the filter's 16 us time constant. At 2.5 us the amplitude still creeps by about 0.4 % over the last 0.3 us, which passes the 2 % settled check and the half-amplitude floor, so t90 is taken against a low final amplitude and reads under 2 us while the true 90 % point lies near 12 us.
     - The startup bench takes the settled amplitude from a separate run at the same corner and code, started from the regulator's converged operating point, and measures t90 from off against it.
     - The ``startup`` row.
     - Not built yet. Waits for the core benches and the regulator.
   * - S4
     - When ``en`` falls at fast_hot the load on ``vreg`` drops from 4.4 mA to the bleeder's 0.3 to 0.5 mA. Scaled from the probe's 40 mV for a 0.9 mA step, ``vreg`` would overshoot by about 180 mV to about 1.62 V at every burst end, and neither the supply nor the stress bench looks outside steady oscillation. Overshoot after ``reg_en`` rises is unmeasured too.
     - ``vreg_max_v`` is the peak over a sequence of ``reg_en`` rising, ``en`` rising, ``en`` falling and a quick ``reg_en`` restart, at every corner, and the regulator's load release is designed to the 1.5 V row.
     - The ``core_supply`` row.
     - Not built yet. Waits for the regulator.

Review of the second review's fixes
-----------------------------------

One more reader checked the fixes for S1 to S4 by reading and arithmetic. Its five cases changed the architecture's phase-noise method and budget.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 20 12

   * - id
     - case
     - rule for the part
     - covered by
     - status
   * - C1
     - Counting only a source's excess over white in the low-offset sum drops the gate-bias term, because period jitter sees only pi f_p / f0 of a source behind a pole at f_p (0.4 % at 100 kohm, 9 % at 5 kohm), so a design at about -116 dBc/Hz would print about -123.
     - Sources are split by band. Wide-band sources go into the jitter transient, and band-limited or low-offset sources (gate network, ``vreg``, device and tail flicker) stay out of it and are counted whole by their sensitivity.
     - The ``phase_noise`` row, and the shaped-source method check.
     - Covered at schematic level. The noise bench injects only the 17 wide-band elements and counts the gate node whole, thermal and flicker, at its measured sensitivity. A long run with a shaped source on ``vreg`` reads -114.70 dBc/Hz at 1 MHz against the bench's sum of -114.32 (``make noise-method``, doc/phase_noise.md).
   * - C2
     - The method check compared the Welch spectrum with the white part only, and every injected source was white, so the low-offset terms and their sensitivities were never compared with a second simulation. A sensitivity off by 2 moves its term by 6 dB.
     - A second long run adds one low-offset source in its real shape and its Welch value at 1 MHz must match the bench's sum within 1 dB. A 1 MHz tone on ``vreg`` gives a second figure for that sensitivity.
     - ``make noise-method`` and doc/phase_noise.md.
     - Covered. The shaped run's Welch value is 0.39 dB under the bench's sum, and the 1 MHz tone gives 0.92 of the step's sensitivity (K14), in ``make noise-method`` (doc/phase_noise.md).
   * - C3
     - The bench budget summed to 14 minutes a corner, not 13, and the mode sequence, the settled-amplitude run and the sensitivity runs added more, for at least 133 core-minutes before the layout checks.
     - ``vreg_max_v`` and ``vreg_min_v`` are read from the startup runs from off, the restart runs in a regulator deck, and the table is re-summed.
     - doc/benches.md and the CI run time.
     - Re-summed from measured times in doc/benches.md: 92 core-minutes as built on the first design, and 565.5 on the second (712.9 with the startup bench's runs from off), far over the budget (N9). The regulator's part waits for the regulator.
   * - C4
     - Neither a bleeder nor a clamp holds ``vreg`` at the load release when ``en`` falls, and the ``en`` step at fast_cold dips ``vreg`` to about 1.07 V with nothing reading it.
     - The tail switch's gate ramps over a few hundred nanoseconds, and the dip is printed as ``vreg_min_v``.
     - The ``core_supply`` row and ``vreg_min_v``.
     - Not built yet. Waits for the regulator. The core's tail switch is still driven by a plain inverter.
   * - C5
     - The 5 kohm example gives 9.1 nV/rtHz at 27 C but 10.5 at 125 C (about 11 at res_wcs), -128.2 dBc/Hz against the budget's -130.
     - The gate network is sized for 9 nV/rtHz at 125 C and res_wcs, about 3.3 kohm nominal.
     - The ``phase_noise`` row.
     - Measured. The core's 3.3 kohm network reads 9.01 nV/rtHz at slow_hot (125 C, res_wcs), 0.1 % over, and 6.2 to 8.2 at the other corners, in ``make core-benches`` (K11). Its term is -138.1 dBc/Hz at slow_hot at the measured 19.5 MHz/V, 8 dB under the budget's -130 because the sensitivity is under the plan's 50 MHz/V.

Findings while drawing the primitives
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - L1
     - At gate lengths of 0.42 um and more the kit's MOS generator runs its source and drain via stripes to 0.03 um from the diffusion edge, 0.15 um under the Metal2 bar that joins the gates, which breaks M2.b (0.21 um). Both hv pairs also failed LVS until the fix.
     - serious
     - The pair primitive asks the generator for shorter stripes at those lengths, keeping the 0.135 um inset that the generator keeps at shorter lengths.
     - ``drc`` and ``lvs`` of hamor_pair_hv_nmos (l = 1 um) and hamor_pair_hv_pmos (l = 0.5 um).
   * - L2
     - A via2 drawn from its track's middle plus and minus 0.1 um came out 0.195 um tall wherever the track's height was an odd number of 5 nm steps, and Magic wrote no cut into it. Five pairs that the check accepted failed lvs with stripes off their tracks.
     - serious
     - ``hamor::cut`` draws each such via from one snapped corner at its full size.
     - ``lvs`` of the five pairs in doc/primitives.md, section "The eight sizes that broke".
   * - L3
     - With one finger per unit at 0.13 um, a B unit's gate pad is 0.120 um2, under M2.d.
     - moderate
     - Each unit's gate bar is filled out to its contacts' extent.
     - ``drc`` of hamor_pair_lvp_f1, hamor_pair_lvn_min and hamor_pair_hvp_min.
   * - L4
     - At rppd 0.5 um the stub to a head was 0.26 um wide with a 0.16 um via2, too small for a cut, so no segment reached its track; a dummy's lone head pad was 0.133 um2, under M2.d.
     - serious
     - The stub takes the head pad's width, and a dummy's pad is grown outwards to 0.144 um2.
     - ``drc`` and ``lvs`` of hamor_rseries_w05_s2, hamor_rseries_w05_s4, hamor_rmin, hamor_rparallel_w05, hamor_r8, hamor_r4_order and hamor_rtrack_wide.
   * - L5
     - The array's check accepted a spacing of 0.5 um, but each segment's EXTBlock reaches 0.18 um past its body, and EXTB.b wants 0.31 um between them.
     - moderate
     - The least spacing is 0.67 um, with EXTB.b named in the refusal.
     - Tests ``array-spacing-limit`` and ``array-spacing-under``; ``drc`` of hamor_rmin and hamor_r8 at 0.67 um.
   * - L6
     - The kit's Magic generators draw a device about its centre, so a width or length that is an odd multiple of 0.005 um comes out 0.005 um larger. lvs caught it in a MOS (hv_nmos l 0.455 drew 0.46). In rppd, 0.505 drew 0.51, which lies inside lvs's 1 % size tolerance and passed.
     - moderate
     - ``_check`` refuses such sizes and names the generator; the array's drawing holds each rppd body to the asked size. The layout rules allow these sizes, so they stay in tests/misses and signoff/pending.
     - Tests ``pair-length-half-step``, ``pair-width-half-step``, ``array-width-half-step``, ``array-length-half-step`` and ``array-body-held``; misses ``pair-half-step-accepted`` and ``array-half-step-accepted``.
   * - L7
     - The pair's latch-up check estimated each row as 2.5 um taller than its width, with a 1 um margin, and refused sizes that LU.a allows (a single row over 34.3 um, six rows of 5 um).
     - minor
     - The check takes the drawn row pitch and the cell's reach above and below its diffusion, per device, and the exact distance to the ring's top and bottom. Probes past the new limit with long rows failed LU.a, and the cells at the limit pass. It still ignores the ring's sides (miss ``pair-latchup-short-row-accepted``).
     - Tests ``pair-latchup-drawn``, ``pair-latchup-distance-hand``, ``pair-latchup-distance-order`` and ``pair-latchup-even-rows``; ``drc`` of hamor_pair_lvp_lu_rows and hamor_pair_hvp_lu_wide.
   * - L8
     - hamor_r8's schematic gave its dummies the names of resistor D's segments, so ngspice refused any deck placing the cell, while LVS accepted it.
     - minor
     - The dummies are named xdummy1 and xdummy2.
     - Tests ``schematics-load`` and ``schematics-repeated-name``.

Findings from the core at schematic level
-----------------------------------------

These came from the core's schematic benches (doc/core_design.md). Severity is set here by the same scale as the review's.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - K1
     - P3's cause. The svaricap's well diode has a junction potential of 0.1 V and no temperature level of its own, so ngspice's default scaling from 27 C takes that potential below zero at 125 C. Once the well is more than about 0.2 V above the substrate the junction charge takes the logarithm of a negative number, and the first time point fails. An initial ramp of vtune (it stopped at 0.29 V), a larger gmin and gear integration all failed the same way.
     - serious
     - ``models/numerics.inc`` sets tnom to 125 C, which holds the diode at its stated values at every corner. Every other model in the core states its own reference temperature and is unchanged, and the coil's metal resistors carry their own model card with tnom = 27 C. The diode lies between vtune and the substrate, so it loads only the vtune source.
     - Tests ``numerics-well-diode-stops``, ``numerics-well-diode-runs`` and ``numerics-tnom-only-the-diode``.
   * - K2
     - An operating point taken after a transient in the same control block, in the run after one with the pair switched off, came back with the coil holding 7.2 V at DC, and ngspice printed no warning. The transient that followed started from it.
     - serious
     - Every bench run starts with ``reset``, and its post-processing fails a run whose tank nodes start more than 0.1 V from ground (``measure::at_rest``).
     - Tests ``rest-inside``, ``rest-outside`` and ``rest-bogus``, and every tune and loop-gain run.
   * - K3
     - The passive decay was fitted down into the simulator's floor near 1e-14 V, which made the passive rate up to 20 % slow and flattered the loop gain by up to 0.04.
     - moderate
     - The fit stops once the envelope falls below 1e-3 of its first value.
     - ``benches/loop_gain.tcl``. No planted case reaches the floor yet.
   * - K4
     - With the C_off part on b4 alone, codes 8 to 15 were the weakest at slow_hot (1.17 at code 15 against 1.31 at code 31), because the tail resistors load the sources more where C2 is small.
     - serious
     - The C_off part is split between b3 and b4 in binary proportion. The least loop gain over the codes is now 1.299, at code 7.
     - The loop-gain bench's codes 7, 15 and 23.
   * - K5
     - The step at b4 moves from about 13 MHz at fast_hot to 30 MHz at slow_hot, because the Colpitts branch's capacitance tends from C_s towards C1's share as gm grows. A trim set at tt alone opened a 14 MHz gap at slow_hot.
     - serious
     - The bits are trimmed against all five corners. The least overlap is 1.84 MHz, at slow_hot.
     - The tune bench at every corner.
   * - K6
     - The core's current spreads from 2.33 mA at slow_cold to 4.38 mA at fast_hot (1.88), and by 1.43 between the two hot corners, against the 1.15 of R12. The slow_hot loop gain is gm-limited while fast_hot sits at the 4.4 mA budget, so both loop-gain targets are met with about 1 % to spare.
     - serious
     - Open. A gate bias that tracks the process corner, or a tail bias taken from the regulator's reference current, would let slow_hot have more current at the same fast_hot current.
     - The supply bench (``i_core_max_ma``, 2.40 to 4.38 mA over the corners), and R12's rows.
   * - K7
     - The tune bench checks settling over the last 20 ns of each 40 ns run, not over 0.3 us as the architecture's bench table says. 64 runs of 0.3 us would take about 40 minutes a corner.
     - moderate
     - Kept at 20 ns with a limit of 2 %. The startup bench keeps 0.3 us.
     - Test ``tune-growing`` (3 % of growth over the window fails).
   * - K8
     - Code 0 at tt reaches 2.022 GHz, under the plan's 2.04 GHz, while every corner meets 1.94 GHz directly with at least 2.4 % to spare (1.987 GHz at slow_cold).
     - moderate
     - Open. Raising it means less fixed capacitance, which the pair and C_s need for the loop gain (K6).
     - The tune bench at tt.
   * - K9
     - The tune bench takes about 4.3 minutes a corner on one core against the 2 minutes of the architecture's budget, so the re-summed CI budget reaches about 66 minutes on two cores. On the second design it takes 10.4 to 11.3 minutes (N9).
     - moderate
     - Open. The bench does not run in CI yet, because its rows are about hamor_vco.
     - doc/benches.md.
   * - K10
     - The core's phase noise at 1 MHz, normalised to 1.82 GHz, misses -120 dBc/Hz at four corners: -118.4 at tt, -114.6 at slow_hot, -119.3 at slow_cold and -116.5 at fast_hot, with -120.9 at fast_cold and -112.3 at slow_hot with the coil at 80 % Q. The wide-band part follows Leeson's formula with the bench's own tank power and loaded Q (0.23 mW and 4.97 at slow_hot, a noise factor of 2.7 to 3.4 dB at every corner), where the architecture's estimate took 0.4 mW and a coil Q of 10. The pair's flicker is the largest low-offset term (-122.8 to -126.5 dBc/Hz), and it puts the 40 kHz estimate at -79.5 to -83.9 dBc/Hz against the stretch row's -100.
     - serious
     - Open. The wide-band part at slow_hot needs about 7 dB, from a higher loaded Q (the coil's Q at its ports, the loss of the bank and C_off switches and of the varactor) and more tank power at slow_hot, which K6 ties to the current spread. The pair's flicker falls with its gate area.
     - The noise bench at every corner (doc/phase_noise.md), and the ``phase_noise`` and ``phase_noise_40k`` rows.
   * - K11
     - The gate divider's noise at the gate node is 9.012 nV/rtHz at slow_hot, 0.1 % over the 9 nV/rtHz that C5 sets at 125 C and res_wcs.
     - moderate
     - Open. About 1 % less resistance in the divider, at the cost of about 1 % more divider current.
     - ``gate_density_nv`` of the noise bench at slow_hot.
   * - K12
     - The greatest stress on an sg13_lv device is the tail switch's gate-source voltage, which is ``vreg`` itself while the switch is on: 1.418 V at both hot corners with the fixture, 82 mV under 1.5 V. The regulator probe's mismatch (1.18 % sigma) would add about 50 mV at three sigma, an estimate that no run has checked. The on C_off switch of b4 reaches 1.29 V and an off bank switch 1.08 V (fast_hot, code 0).
     - moderate
     - Open. R19's case at fast_hot with ``vreg`` at its three-sigma high is run once the regulator exists, and the tail switch's gate can be driven from a level above ground if it fails.
     - The stress bench's ``lv_peak_v`` at every corner, and the ``lv_stress`` row.
   * - K13
     - The startup bench's two runs of 2.5 us from off, which wait for the regulator, would take about 340 s a corner at the 0.068 s per ns of the core's start runs, which with the start from ``en`` puts the bench near 440 s against its 180 s. On the second design the start runs take about 0.18 s per ns and the start from ``en`` alone about 30 minutes a corner (N9).
     - moderate
     - Open. A short form, such as a larger step once the envelope has settled, or a start from off that the regulator's remedies bring well under 2.5 us.
     - doc/benches.md.
   * - K14
     - The frequency sensitivity to ``vreg`` from the static steps (32.6 MHz/V at tt) is 8 % over the one read from a 1 MHz tone on ``vreg`` as frequency modulation (30.0 MHz/V), so the ``vreg`` term is counted about 0.7 dB high. A likely cause, which no run has separated, is the bank plates' bias dividers, whose off-state bias follows ``vreg`` at DC but is filtered near 1 MHz.
     - moderate
     - Kept. The static step is the architecture's method and reads high, so the sum errs on the safe side.
     - ``make noise-method``, the tone run (doc/phase_noise.md).

Review of the landed core and primitives
----------------------------------------

A review of what had landed with the core, the phase-noise method and the size repairs ran CI on a fresh clone, read the pending list, the benches and the measurement package, and stepped the left-out sources in the oscillating core at slow_hot. Severity follows the review's scale.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - V1
     - The pending row ``release1:tool:resistor_bodies`` said that signoff's lvs does not compare rppd bodies. It does, within its 1 % size tolerance: hamor_rmin with its schematic's ``xa`` at l 1.0 um against a drawn 0.5 um fails, and w 0.505 um against a drawn 0.5 um passes (``signoff run ... --only lvs`` on a copy, 2026-12-23).
     - moderate
     - The row is dropped. The miss ``array-half-step-accepted``, doc/primitives.md, L6 and the array's comment give the tolerance as the reason that the half step passes. The array's body check stays as a guard of the drawing.
     - ``signoff lock``; test ``array-body-held``.
   * - V2
     - The Makefile's ``signoff`` target failed only on a last line of ``SIGNOFF FAIL`` or ``SIGNOFF ERROR``, so a sign-off that crashed without a verdict passed ``make test``.
     - serious
     - The target passes only on a last line of ``SIGNOFF PASS`` or ``SIGNOFF OPEN``, and of ``SIGNOFF PARTIAL`` only under ``ONLY=``.
     - Tests ``verdict-silent``, ``verdict-open``, ``verdict-pass``, ``verdict-fail``, ``verdict-not-last``, ``verdict-partial-whole``, ``verdict-partial-only`` and ``verdict-prefix``, each with a stand-in ``signoff`` on PATH.
   * - V3
     - The tests and the benches' post-processing call ``tclsh``, which ``.ci/run`` neither checked nor installed.
     - moderate
     - ``.ci/run`` installs Debian's ``tcl`` where ``tclsh`` is missing, and the README names it.
     - ``.ci/run`` on a fresh clone with an empty HOME.
   * - V4
     - ``left_out_pct`` is the share of the tank's differential noise at 1.82 GHz at the operating point, blind to common-mode sources and low-offset paths, where the bank's plate bias and the enable switch act. Stepped in the oscillating core at slow_hot, they gave about -137 dBc/Hz and -153 dBc/Hz.
     - moderate
     - The noise bench counts the enable switch and the plate bias of every bit as low-offset terms, each a static step and a ``.noise`` density, and prints them. The share is renamed ``tank_left_out_pct``. doc/phase_noise.md states the 2 f0 route of the tail node's noise as a limit of the method.
     - The noise bench at the five corners and at 80 % Q (doc/phase_noise.md, at commit 01e6baa), tests ``noise-bench-figures``, ``noise-bench-low-offset``, ``noise-bench-curvature-last``, ``noise-bench-bias-*``, ``noise-bench-enable-zero-shift`` and ``noise-bench-sizing-bias-missing``.
   * - V5
     - Measurement code stood in several places: the differential output in seven, a frequency from crossings, a 2 x 2 solve, complex arithmetic, ``show``, the sizing reader, two test helpers, and in the noise deck the code-to-bit decode five times, 17 ``alterparam`` lines, nine sources that only read parameters back and 1.82 GHz three times.
     - minor
     - Each has one place in ``measure`` or ``tests/cases/files.tcl``. The noise deck drives the bit sources from one ``code`` parameter, reads its parameters through ``.csparam``, states the target once and echoes it to the post-processing.
     - ``make core-benches`` at tt and slow_hot before (commit 08f413f) and after (commit e1a9bc9), all 14 outputs the same to the printed digit; tests of ``measure::differential``, ``crossings -to``, ``crossings_frequency``, ``show``, ``read_values`` and the complex procedures; ``duplicates --change``.
   * - V6
     - doc/core_design.md and doc/phase_noise.md told how the design was reached, carried review labels, and ``pair_unit_geometry`` used offsets without saying which drawn feature each follows.
     - minor
     - Both documents describe the design as it stands, with each figure's run, and the labels stay in this table and the pending reasons. The comments are labels, and each offset names the kit's 0.2 um via stripe that it follows.
     - The documents. No test reads prose.
   * - V7
     - With the enable switch's and the plate bias's 12 step runs the noise bench took 332 and 344 s at tt and slow_hot (two runs at once, commit 01e6baa), over its 270 s budget. It was 225 and 229 s in the same conditions before.
     - moderate
     - Open. One-sided steps from the base run for the new sources would save about 55 s a corner. The bench does not run in CI yet.
     - doc/benches.md, section "Wall time".

Review of the second core design
--------------------------------

The five cases of the architecture's design review (section "Review of the second core design") against the second design as built. Each status names the run of ``make core-benches`` at the commit that holds this table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 18 12

   * - id
     - finding
     - severity
     - fix
     - covered by
     - status
   * - D1
     - The core current copies the relative noise of I_ref / N, so the bias filter needs a pole under 57 kHz, and a filter node starting at 0 V let fast_hot draw 8.0 mA for microseconds.
     - serious
     - The filter (3.24 Mohm and about 9.6 pF, a pole near 5 kHz at tt) has a transmission-gate bypass closed by ``byp``. While it is closed the servo pre-charges the node and ramps it down from ``vreg`` at its sink current, 0.7 to 1.0 V/us, so the tail current reaches 10 % of its settled value 0.2 to 0.8 us after ``en`` and 90 % 1.1 to 1.9 us after it. ``byp`` is a fixture pulse of 3 us from ``en`` until the regulator exists (N7).
     - The startup bench, its greatest 10 ns mean of the current while ``en`` is high (``i_ramp_peak_ma``), and tests ``startup-figures``, ``startup-current-*``.
     - Covered at schematic level. The greatest 10 ns mean of the current while ``en`` is high is 4.380 mA (fast_cold) and 4.358 mA at fast_hot against 4.4, at most 0.01 mA over each run's settled current, so the ramp has no overshoot; the start from ``en`` takes 0.82 to 1.69 us, and 1.86 us at slow_hot with the coil at 80 % Q (doc/core_design.md, finding N7).
   * - D2
     - The bias node's sensitivity is 1 / (R + 1 / gm), 106 to 129 MHz/V at fast_hot, so the inherited 9 nV/rtHz would cost -121.7 to -123.4 dBc/Hz.
     - serious
     - The bias node, filter resistor and the replica, servo and mirror included, is read by ``.noise`` at the filtered node and counted with its own static step at every corner.
     - The noise bench's ``bias_density_nv``, ``k_bias_mhz_v`` and ``pn_bias_1mhz_dbc``; tests ``noise-bench-*`` on the bias source.
     - Covered at schematic level. 2.28 nV/rtHz at fast_hot against 3.5, and 0.82 to 1.38 at the other corners. Its sensitivity reads 37.8 to 140.8 MHz/V, and the term -137.9 to -148.6 dBc/Hz (doc/phase_noise.md).
   * - D3
     - With the filter capacitor to ground the bias node stops following ``vreg`` above the pole, and the static ``vreg`` step reads 23 to 25 dB under the 1 MHz figure.
     - serious
     - The filter capacitor returns to ``vreg``. The noise bench takes ``vreg``'s sensitivity from a 5 mV tone at 1 MHz over 6000 periods and prints the static step beside it.
     - The noise bench's ``k_vreg_mhz_v`` (tone) and ``k_vreg_step_mhz_v`` at every corner; tests ``noise-bench-tone-*``.
     - Covered at schematic level. The tone reads 6.3 to 8.4 MHz/V at tt and the hot corners and 50 to 60 MHz/V at the cold ones, against static steps of 5.6 to 14.7 and -39 to -56 MHz/V. The ``vreg`` term is -128.4 to -148.0 dBc/Hz.
   * - D4
     - The main switch ran at 0.18 V V_SD against the replica's 0.63 V, so the copy came out 6.6 % short at slow_cold and the spread reached 1.49 with the reference's slope. The I_ref / N sink had 0.15 V of headroom at slow_cold.
     - serious
     - A pair device of 1/200 under the replica switch holds its V_SD to the main switches' (within 3 mV at every corner in DC operating points). A common-gate servo with Ma and Mb of the replica switch's size sets the replica's current, so the sinks' copy errors cancel. The fixture's slope was chosen against the spread, and the sink was run with ``vreg`` at 1.15 V.
     - The supply bench's current at every corner and ``benches/spread.tcl``; DC operating points at 1.15 V (doc/core_design.md).
     - Covered at schematic level. The main and replica switches' V_SD agree within 2.1 mV and the copy of ``iref`` is -1.3 to +2.0 % over the corners in DC operating points. The supply bench reads 3.536 mA (slow_hot) to 4.346 mA (fast_cold), a spread of 1.229 against 1.25 from ``benches/spread.tcl``, with fast_hot at 4.319 mA. With ``vreg`` at 1.15 V the slow_cold current falls by 1.1 % and the sink's drain sits at 0.31 V.
   * - D5
     - The second design's amplitude at the fast corners would put 1.5 to 1.8 V across an off bank switch at code 0.
     - serious
     - Each bit joins its plates with two switches in series, each at twice the bit's width, with the mid-point biased with the plates, so that an off switch takes half of the plates' differential swing.
     - The stress bench at every corner at codes 0 and 31, vtune 0.2 and 1.0 V.
     - Covered at schematic level, with little margin. The stress bench reads 1.418 to 1.497 V over the corners, the greatest an off b4 switch's gate-drain voltage at code 0 at slow_cold (1.497 V) and fast_cold (1.495 V) (finding N8).

Findings from the second core design
------------------------------------

These came from building the second design and from its benches. Severity follows the review's scale.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - N1
     - A servo with Ma at a quarter of Mb's width copied ``iref`` 6 % short at slow_cold and 3.8 % over at fast_hot. The NMOS sinks' output conductance is about 2 % per 100 mV even at L = 8 um, and Ma's 0.75 um width shifted its threshold against Mb's 3 um, which put 10 to 34 mV between the two resistor ends.
     - serious
     - Ma and Mb are the replica switch's own size at its own current, and the servo's resistor carries as much as the replica's, so the two sinks see nearly the same drain voltage and their errors cancel. The copy error falls to -1.3 to +2.0 % over the corners in DC operating points.
     - The supply bench's currents and ``benches/spread.tcl``.
   * - N2
     - The bypass as a single NMOS stopped passing once the bias node was within a threshold of the 1.2 V bypass level, so the node crept down from ``vreg`` at 0.27 V/us and the core had not started 2.5 us after ``en``.
     - serious
     - A transmission gate, its PMOS driven through an inverter on ``vreg``.
     - The startup bench at every corner.
   * - N3
     - The gate node's sensitivity is 114 to 265 MHz/V against 16 to 48 MHz/V in the first design, because with a current-defined tail the gate moves both sources. With the divider's 3.3 kohm its term is the largest low-offset one at every corner, -118.7 to -122.9 dBc/Hz.
     - serious
     - Open. A filtered gate network is proposed (doc/phase_noise.md, section "Analysis"). It is the third attempt's.
     - The noise bench's ``pn_gate_1mhz_dbc``.
   * - N4
     - The core runs voltage-limited except at the hot corners. The pair enters triode at the top of each cycle and at the cold corners the tail switches leave saturation at the swing's peak. The noise factor from Leeson's formula is 8.2 to 12.6 dB against about 3 dB in the first design, and the cold corners' sensitivity to ``vreg`` at 1 MHz rises to 50 to 60 MHz/V.
     - serious
     - Open. An amplitude loop that holds about 0.75 V per side is proposed for the third attempt.
     - The noise bench's wide-band part, tank power and loaded Q at every corner.
   * - N5
     - The band's edges have little left for layout: code 0 at slow_cold reads 1.9410 GHz against 1.94, and code 31 at fast_hot 1.6962 GHz against 1.70. Code 0 at tt is 1.962 GHz against the frequency plan's 2.04.
     - serious
     - Open. The extracted core needs more tuning ratio, from less fixed capacitance at the sources (the tail switches' 200 to 225 fF) or a larger bank.
     - The tune bench at every corner.
   * - N6
     - The tone's reading of ``vreg``'s sensitivity is a magnitude, so the bench cannot tell whether the 1 MHz and the static sensitivities have the same sign.
     - minor
     - Open in the bench. The term is squared, so the phase-noise figure does not depend on it. A probe that steps ``vreg`` by 10 mV inside the run, so that the bias node follows it through the filter capacitor, reads -4.87 MHz/V at tt, 9.81 at slow_hot, -46.81 at slow_cold, 7.01 at fast_hot and -60.06 at fast_cold, against the tone's 6.29, 8.35, 50.46, 7.77 and 59.79 (doc/benches.md, cross-checks).
     - Tests ``noise-bench-tone-*``.
   * - N7
     - The servo's loop is slow. Both its devices are degenerated by their ten rppd units (gm R of about 1), so the bias node sees about 27 uS at slow_hot (37.5 kohm in an AC run), and with the 9.6 pF filter capacitor the node settles with a time constant of about 0.4 us after its ramp. A bypass of 1.5 us froze the node 70 mV above its value at slow_hot, and the start's amplitude came out 15 % under the settled run's.
     - serious
     - The bypass fixture holds for 3 us, and the startup bench's ``en`` falls at 4.5 us. Open for the block's 2 us start from off: a faster servo (less degeneration, or a larger current in Ma and Mb than in the replica) is proposed with the third attempt.
     - The startup bench at every corner; the ``startup`` row.
   * - N8
     - An off bank switch's gate-drain voltage is the plate bias plus the plate's swing, which the two series switches do not halve. At the cold corners, code 0, it reads 1.495 and 1.497 V against 1.5 V, which leaves nothing for mismatch or layout.
     - serious
     - Open. The amplitude loop proposed for the third attempt (N4) lowers the swing; a plate bias nearer 0.5 V would lower it too, inside the forward-bias limit of the off plate.
     - The stress bench at every corner, codes 0 and 31; the ``lv_stress`` row.
   * - N9
     - The second design's benches take 2.3 to 2.8 times the first design's time, and the noise bench 8.7 times with its new step runs: in ``make -k -j8 core-benches`` at the commit that holds this table, tune 627 to 678 s a corner, noise 1426 to 1526 s and startup 1662 to 1849 s (5 us starts at a 5 ps step), against budgets of 120, 270 and 180 s. The tt and fast_cold startups reached ``signoff``'s 30-minute time-out with eight runs on eight cores. The re-summed CI budget is 565.5 core-minutes as built, about 283 minutes on two cores.
     - serious
     - The startup bench sets 60 minutes in ``signoff/hamor.toml``. Open: short forms of the tune, noise and startup benches before the block's benches run in CI; a faster servo (N7) would shorten the starts.
     - doc/benches.md, sections "Wall time" and "CI budget".
   * - N10
     - The five corners pair ss MOS with cap_wcs and ff MOS with cap_bcs, so the shifts cancel; at their crossings the core misses both band edges.
     - serious
     - Open; listed in ``release1:corners:crossings``.
     - No project bench runs the crossings yet.

Findings from the MIM bank
--------------------------

These came from drawing ``hamor::mim_bank`` and from the bank bench on ``hamor_bank``'s extracted netlist (doc/bank.md). Severity follows the review's scale.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - id
     - finding
     - severity
     - fix
     - covered by
   * - B1
     - The first drawing joined each bottom plate to its switches through single cuts of Via2 and Via3, 9 ohm each in the kit's extraction, and 0.4 um buses and drops. Its Q with all bits on was 11.07 at tt on the extracted netlist against 40.74 on the schematic, and the largest bit's on-state Q 7.1.
     - serious
     - Columns and arrays of cuts at every joint, 1.6 um buses and drops, tracks doubled in Metal3, bars that reach under the MIM and the largest bit's row nearest its bus raise it to 24.90 at tt, 0.58 to 0.67 of the schematic's over the corners (doc/bank.md, attempts). By hand that is about 6 % more tank loss at slow_hot, code 31, than the core's benches assume. Open: the rest of the loss splits about evenly between the switches' contact stripes, the units' joints and tracks, and the buses, drops and levels, and each bit's Q on is still about half the schematic's.
     - The bank bench at every corner, ``bank_q_code31`` and ``bank_q_on_bK``.
   * - B2
     - The bank's wiring doubles an off bit's capacitance. With all bits off the extracted bank reads 86.27 fF across the tank at tt against 40.15 fF on the schematic, and 88.91 against 41.20 fF at slow_cold, about 95 fF more on each side, 12 % of the side's 816 fF at code 0 (doc/core_design.md, capacitance table). By hand that moves code 0 at slow_cold from 1.941 GHz to about 1.84 GHz, far past N5's margin.
     - serious
     - Open. The core's next design takes the extracted bank's figures from doc/bank.md into its capacitance table, or the core's tune bench runs on the extracted bank.
     - The bank bench's ``bank_c_code0_ff`` and ``bank_c_off_ff_bK``.
   * - B3
     - The stress bench's off-switch voltage (N8) comes from the schematic. On the extracted bank the plate wiring loads the off plates, so they swing less: the bank bench, driven at fast_cold's code-0 amplitude of 1.977 V at every corner, reads 1.292 V at fast_cold and 1.391 V at fast_hot, against 1.451 and 1.566 V on the schematic.
     - minor
     - N8 stays open at schematic level. The extracted figures are 0.16 to 0.18 V under the schematic's at the fast corners.
     - The bank bench's ``bank_off_peak_v``.
   * - B4
     - LVS merges parallel MIM units before it compares their sizes within 1 %, so one unit of a many-unit bit drawn 0.1 um too large passes. A schematic with one of b2's four units at 3.7 um matched, and one with b0's single unit at 3.7 um failed.
     - minor
     - Every MIM of a drawn bank is one kit cell whose MIM is the unit, which the test ``bank-one-unit-cell`` reads.
     - Test ``bank-one-unit-cell``.
   * - B5
     - A p or n drop could land on the Metal4 leg that takes each dummy ring down to the guard ring, which the check did not foresee. A sweep inside the check's limits shorted a bit's plates to vss at plate widths of 1.5 and 2.2 to 2.4 um and pull-down lengths of 0.8 to 1.2 um on a 2.3 um unit, and put M4.b errors at 2.5 um and 1.0 um.
     - serious
     - A drop whose centre would come within 1.51 um of the leg moves out by two pitches (doc/primitives.md, "The MIM bank").
     - Cells ``hamor_bank_leg_plate`` and ``hamor_bank_leg_pd`` in ``signoff run``.
