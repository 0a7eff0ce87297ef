# Spiral model

The tank coil is a symmetric octagonal spiral on TopMetal2 with ports LA and LB at the tank nodes and its centre tap LC on ground. Its model is the subcircuit `inductor3` in `models/inductor3.lib`, the device name that the kit's LVS deck extracts. The procedure `hamor::spiral_model` in `hamor/spiral_model.tcl` computes the same values in plain Tcl, checks the geometry and the stated Q, and returns the figures below as a dictionary.

## Elements

Each half of the coil is a series resistance and a self inductance from its port to LC, and the two halves are coupled. Each end of a half carries half of that half's oxide capacitance, as in the usual pi model, so LC carries two quarters of the whole.

| element | nodes | value |
| --- | --- | --- |
| r1, r2 | LA to a, b to LB | R_half = w0 L_diff / (2 q coil_q_scale) at 27 C, tc1 = 3.8e-3 /K |
| l1, l2 | a to LC, LC to b | L_half = L_diff / (2 (1 + k)) |
| k1 | l1 with l2 | k, aiding for the current from LA through LC to LB |
| c_oxide_a, c_oxide_b | LA, LB to their substrate nodes | C_ox = eps_ox w l / (4 t_ox) |
| c_oxide_c | LC to its substrate node | 2 C_ox |
| r_substrate_a, r_substrate_b | substrate node to 0 | R_sub = rho_sub h / (w l / 4) |
| c_substrate_a, c_substrate_b | substrate node to 0 | C_sub = eps_si (w l / 4) / h |
| r_substrate_c, c_substrate_c | substrate node to 0 | R_sub / 2, 2 C_sub |

Here w0 is 2 pi times 1.82 GHz, l is the wire length and h is the substrate depth. The substrate nodes return to the global ground node 0, so the subcircuit keeps the three ports LA, LB and LC of the project's netlists.

| parameter | meaning | default |
| --- | --- | --- |
| w, s, d | trace width, spacing and inner diameter across flats, as in the kit's inductor PCell | 16, 2.1 and 261 um |
| nr_r | turns | 5 |
| q | stated Q of the series branch at 1.82 GHz and 27 C | 14.9 |
| k | coupling of the two halves | 0.76 |
| substrate_resistivity | in ohm cm | 50 |
| substrate_depth | h | 60 um |

The subcircuit takes lengths in metres, as the kit's netlists give them (`w=16u`), and the procedure takes them in microns. A global `.param coil_q_scale = 1` in the model file multiplies q. In ngspice 45 a `.param coil_q_scale = 0.8` placed after the include takes effect, and so does `alterparam coil_q_scale = 0.8` followed by `reset`. The same `.param` placed before the include is overridden by the file's own without a warning, and `alterparam` without `reset` changes nothing (test `spiral-ngspice-scale`).

## Expressions

With n turns and the diameters across flats, the outer diameter is d_out = d + 2 n w + 2 (n - 1) s, the average diameter d_avg = (d_out + d) / 2, the fill ratio rho = (d_out - d) / (d_out + d) and the wire length l = 8 tan(pi / 8) n d_avg.

The differential inductance is the current sheet expression of Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances" (IEEE Journal of Solid-State Circuits, 1999), with the octagon's coefficients c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19:

L_diff = mu0 n^2 d_avg c1 / 2 (ln(c2 / rho) + c3 rho + c4 rho^2)

The modified Wheeler formula of the same paper, L = K1 mu0 n^2 d_avg / (1 + K2 rho) with K1 = 2.25 and K2 = 3.55, is the second estimate, and the tests hold the two within 10 %.

The stated q sets the series resistance and must not exceed the conductor-loss bound. The bound takes the skin depth delta = sqrt(rho_m / (pi f mu0)) at 1.82 GHz, with rho_m the sheet resistance times the thickness t, and the effective thickness delta (1 - exp(-t / delta)) of C. P. Yue and S. S. Wong, "Physical Modeling of Spiral Inductors on Silicon" (IEEE Transactions on Electron Devices, 2000). So R_ac = R_sheet (l / 2) / (w + dw) t / (delta (1 - exp(-t / delta))) per half, and Q_bound = w0 L_diff / (2 R_ac). The same paper is the source of the pi split of the oxide and substrate elements.

The procedure also returns the port figures, the inductance and Q of the differential impedance from LA to LB with LC on ground, where the two shunt branches (C_ox in series with R_sub parallel to C_sub) lie in series across the ports.

## Constants

| constant | value | source |
| --- | --- | --- |
| TopMetal2 sheet resistance | 11 mohm/sq (7.5 to 14.5) | SG13G2 Process Specification, section 2.13, RSTM2 |
| its temperature coefficient | 3800 ppm/K | section 2.13, TC1RSTM2 |
| TopMetal2 line width delta | -0.14 um | section 2.13, DWTM2 |
| TopMetal2 thickness | 3.0 um | section 2.16, TTM2 |
| oxide from substrate to TopMetal2 | 11.21 um | the layers and isolators of section 2.16 over the 400 nm of STI, with ILD0 at the effective 620 nm of the remark under Fig. 1.1.2 in section 1.1 |
| oxide permittivity | 4.1 | the cross-section of section 1.1 |
| substrate resistivity | 50 ohm cm (37.5 to 62.5) | section 2.13, RSBLK |
| silicon permittivity | 11.9 | the usual value for silicon |
| smallest w and s | 2 um and 2.1 um | the kit's inductor PCell |
| smallest inner diameter | the PCell's own expression for the turns, w and s | the kit's inductor PCell |

The architecture quotes 11 mohm/sq, 3 um and +3800 ppm/K for TopMetal2, and the specification gives the same targets. The specification's electrical figures are typically measured at 27 C (section 1.2), which is the model's reference temperature. The two resistors carry their own model card with tnom = 27 C, because the benches set the global tnom to 125 C for the varactor's well diode (doc/design_review.rst, K1).

The substrate depth of 60 um is the one at which the shunt conductance per unit area at 1.82 GHz peaks (63 um, within 0.1 % at 60 um), so the substrate loss is at its worst for the stated resistivity. The time constant R_sub C_sub is rho_sub eps_si whatever the depth.

## Block coil

The core needs about 13 nH differential (6.5 nH per half as L_diff / 2). The architecture, section Second design of the tail and bias, states a Q of 14.9 at 1.82 GHz for the coil and keeps its conductor-loss bound 34 % above that figure, as the first design did with a Q of 12. The table gives the first design's coil and three geometries at the kit's smallest spacing of 2.1 um that meet the inductance, each with the stated q of its row. The figures come from `hamor::spiral_model`.

| geometry | L_diff | Q bound | stated q | bound / q | d_out | footprint | C_ox per port | port Q at 1.82 GHz |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| n = 5, w = 12, d = 255 um, first design | 12.99 nH | 16.1 | 12 | 1.34 | 391.8 um | 0.127 mm2 | 52.1 fF | 10.19 |
| n = 5, w = 16, d = 261 um | 13.01 nH | 19.9 | 14.9 | 1.34 | 437.8 um | 0.159 mm2 | 75.0 fF | 11.35 |
| n = 5, w = 14, d = 258 um | 12.98 nH | 18.1 | 14.9 | 1.21 | 414.8 um | 0.143 mm2 | 63.2 fF | 11.81 |
| n = 4, w = 16, d = 379 um | 12.99 nH | 19.4 | 14.9 | 1.30 | 519.6 um | 0.224 mm2 | 77.1 fF | 11.27 |

The block uses five turns of 16 um, whose bound keeps the first design's 34 % over the higher stated Q. Against the 12 um coil it takes 0.032 mm2 (25 %) more area and adds 22.9 fF of oxide capacitance at each port. The 14 um trace saves 11.8 fF per port and gives a higher port Q for the same stated Q, but its bound sits only 21 % above it. Four turns of 16 um take 41 % more area than five for a lower bound and more oxide capacitance.

| figure | value | made by |
| --- | --- | --- |
| L_diff, current sheet | 13.01 nH | `hamor::spiral_model`, test `spiral-block` |
| L_diff, modified Wheeler | 13.01 nH | `hamor::spiral_model`, test `spiral-wheeler-block` |
| L_diff, sum over the drawn halves | 12.43 nH | `tests/cases/spiral_halves.py 16 2.1 261 5`, test `spiral-halves-coupling` |
| L_diff / 2 | 6.50 nH | `hamor::spiral_model` |
| self inductance per half, L_half | 3.70 nH | `hamor::spiral_model` |
| mutual inductance | 2.81 nH | `hamor::spiral_model` |
| k | 0.76 (0.750 from the sum) | `tests/cases/spiral_halves.py 16 2.1 261 5`, test `spiral-halves-coupling` |
| R_half at 27 C and 125 C | 4.99 and 6.85 ohm | `hamor::spiral_model`, and ngspice in test `spiral-ngspice` |
| R_ac per half at the bound | 3.73 ohm | `hamor::spiral_model` |
| Q bound at 1.82 GHz | 19.94 | `hamor::spiral_model`, tests `spiral-block` and `spiral-block-bound-over` |
| bound over the stated q of 14.9 | 1.34 | `hamor::spiral_model`, test `spiral-block` |
| C_ox at LA and LB, at LC | 75.0 fF, 150.0 fF | `hamor::spiral_model` |
| R_sub and C_sub at LA and LB | 1.30 kohm, 40.7 fF | `hamor::spiral_model` |
| outer diameter | 437.8 um | `hamor::spiral_model` |
| footprint | 0.159 mm2 | `hamor::spiral_model` |
| port L and Q at 1.82 GHz | 13.41 nH, 11.35 | `hamor::spiral_port`, and ngspice within 2 % in test `spiral-ngspice` |
| port Q with the coil at 80 % of q | 9.48 | `hamor::spiral_port`, and ngspice within 2 % in test `spiral-ngspice` |

The coupling is the ratio of the partial mutual inductance of the two halves to their partial self inductance, summed over the centre lines of the drawn segments (each half takes one side of each ring in turn, inward from its port). That sum gives an inductance about 4.5 % below the current sheet expression, so its k is taken as it stands. The default k of 0.76 is the sum's figure for the 12 um coil. The 16 um coil gives 0.750, within the 0.02 that test `spiral-halves-coupling` allows, so the default is kept. The coupling does not change L_diff, R_half or the differential figures. It sets the common-mode inductance from LA and LB together to LC, L_half (1 - k) / 2 or 0.44 nH, on which the even-mode checks of the core depend.

The stated Q of 14.9 is the Q of the series branch. The substrate path takes the port Q at 1.82 GHz down to 11.35, so the tank sees less than the stated figure.

## Limits

The bound counts the spiral's turns only. The leads, the TopMetal1 underpasses and their vias and the proximity effect between turns all add resistance, which is why the bound is held well above the stated Q.

C_ox is the plate value of the trace area. The fringe field at the edges of the winding is not small over 11 um of oxide and is not in the model, and neither is the capacitance between turns or across the underpasses. The model's capacitance is therefore a lower estimate.

The series resistance does not vary with frequency. It is set at 1.82 GHz, so the model's DC resistance (9.98 ohm across LA and LB for the block coil, from an ngspice operating point) is well above the coil's.

The substrate resistance has no temperature coefficient.

The architecture cites a public openEMS result for a 4 nH SG13G2 spiral with Q = 16.8 at 2.45 GHz as the one outside figure. Its turns, width, spacing, diameter and metal are not known, so the formula is not compared with it.
