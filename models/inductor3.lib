* set coil_q_scale after this include, or with alterparam and reset in the control block,
* because a .param placed before the include is overridden here without a warning
.param coil_q_scale = 1

.subckt inductor3 LA LB LC w=16u s=2.1u d=261u nr_r=5 q=14.9 k=0.76 substrate_resistivity=50 substrate_depth=60u

* geometry, diameters across flats
.param two_pi = 6.283185307179586
.param outer = {d + 2 * nr_r * w + 2 * (nr_r - 1) * s}
.param average = {(outer + d) / 2}
.param fill = {(outer - d) / (outer + d)}
.param length = {8 * (sqrt(2) - 1) * nr_r * average}

* current sheet expression for an octagon
.param l_diff = {2e-7 * two_pi * nr_r * nr_r * average * 1.07 / 2 * (ln(2.29 / fill) + 0.19 * fill * fill)}
.param l_half = {l_diff / (2 * (1 + k))}
.param r_half = {two_pi * 1.82e9 * l_diff / (2 * q * coil_q_scale)}

* oxide and substrate, each half's area split between its ends
.param area = {length * w}
.param c_oxide = {4.1 * 8.8541878e-12 * area / 4 / 11.21u}
.param r_substrate = {substrate_resistivity * 1e-2 * substrate_depth / (area / 4)}
.param c_substrate = {11.9 * 8.8541878e-12 * area / 4 / substrate_depth}

* the benches set tnom for the varactor's well diode, so the metal keeps its own
.model topmetal2 r tc1=3.8e-3 tnom=27

* halves, aiding for the current from LA through LC to LB
r1 LA a topmetal2 r={r_half}
l1 a LC {l_half}
l2 LC b {l_half}
r2 b LB topmetal2 r={r_half}
k1 l1 l2 {k}

* the substrate nodes return to the global ground 0, not to a fourth pin
c_oxide_a LA substrate_a {c_oxide}
r_substrate_a substrate_a 0 {r_substrate}
c_substrate_a substrate_a 0 {c_substrate}
c_oxide_b LB substrate_b {c_oxide}
r_substrate_b substrate_b 0 {r_substrate}
c_substrate_b substrate_b 0 {c_substrate}
c_oxide_c LC substrate_c {2 * c_oxide}
r_substrate_c substrate_c 0 {r_substrate / 2}
c_substrate_c substrate_c 0 {2 * c_substrate}

.ends inductor3
