# The primitives across their parameters

Each cell below is drawn by its script in `cells/` and compared by signoff's
drc and lvs with its own hand-written schematic, in every CI run (the cell list
in `signoff/hamor.toml`). The first table lists the block's cells, the second the
eight sizes that drew broken cells before the repairs below, and the third the
edges of each parameter. "Per unit" is the fingers of one A or B unit:
fingers / (2 x rows).

## What each check allows

| primitive | parameter | accepted | the rule or limit that refuses the rest |
| --- | --- | --- | --- |
| pair | device | sg13_lv_pmos, sg13_lv_nmos, sg13_hv_pmos, sg13_hv_nmos | only these four are drawn |
| pair | length | from the device's least (0.13, 0.13, 0.40, 0.45 um), in steps of 0.01 um | the kit's minimum gate length; the step is the kit's Magic generator's (below) |
| pair | width | from 2.0 um, in steps of 0.01 um | four Metal3 tracks of at least 0.21 um over each finger; the generator's step |
| pair | rows, fingers | fingers even and a multiple of 2 x rows | the ABBA order of each row |
| pair | rows x width | every diffusion within 20 um of the ring's tap, measured to the ring's top and bottom | LU.a (checked by the kit's deck) and LU.b (not in the deck) |
| pair | gap, ring_spacing, ring_width, trunk_width | at least 0.3, 0.6, 0.3, 0.5 um | M1.b; pSD.j; a tap contact; the trunk's vias |
| resistor_array | resistors | 2 to 8 | the letters A to H |
| resistor_array | width, length | from 0.5 um, in steps of 0.01 um | Rppd.a and Rppd.e; the generator's step |
| resistor_array | spacing | from 0.67 um | EXTB.b: 0.31 um between two segments' EXTBlock, which reaches 0.18 um past each body (Rppd.d) |
| resistor_array | track_width, ring | at least 0.3 um; as the pair | a Metal3 track over its via |
| mim_bank | unit | from 2.3 to 30 um, in steps of 0.01 um | TV2.c (a 0.9 um TopVia2 with 0.5 um of TopMetal1 each side on the unit's TopMetal1 of unit - 0.4 um); the kit generator's clamp at 30 um; its step |
| mim_bank | units | whole counts of at least 1, as many bits as Metal2 tracks fit under a column: 7 at 3.6 um, 5 at 2.3 um | M2.a and M2.b, tracks of 0.3 um at 0.6 um inside the unit's Metal4 bar |
| mim_bank | finger_width, length | from 1.3 um; from 0.13 um; steps of 0.01 um | two Metal3 tracks over each contact stripe, each with a cut of Via2; the least gate length; the generator's step |
| mim_bank | plate_width, plate_length, divider segment | from 0.5 um, steps of 0.01 um; an odd count of segments | Rhi.a and Rhi.f; each half of the divider ends on the row's lower side |
| mim_bank | pulldown_width, pulldown_length | from 0.7 um; from 0.13 um | at 0.5 um the kit cell's contact stripes came 0.105 um from its gate contact (M2.b) |
| mim_bank | ring, ring_spacing, ring_width | 1 or 2 units deep; as the pair | the dummy ring's depth; pSD.j and a tap contact |

The latch-up distance comes from three figures of the kit generator's cell per
device, held in `hamor::device_rules`: its row pitch less the width (1.825,
1.695, 2.135 and 1.695 um for lv_pmos, lv_nmos, hv_pmos and hv_nmos) and its
reach above and below the diffusion. They were read off drawn pairs at lengths
from the least to 5 um and widths of 2 and 7.77 um, where they did not change;
test `pair-latchup-drawn` holds the check's distance to the one measured on a
drawn pair of each device.

## The block's cells

| cell | primitive | parameters | edge |
| --- | --- | --- | --- |
| hamor_pair | pair | lv_pmos w 5, l 0.13, 144 fingers, 4 rows, 2 dummy fingers | the core's pair (first sizing) |
| hamor_pair_lv_small | pair | lv_pmos w 2, l 0.13, 16 fingers, 2 rows | least width at the least length |
| hamor_pair_hv_nmos | pair | hv_nmos w 4, l 1.0, 8 fingers, 2 rows | hv_nmos at a long length |
| hamor_pair_hv_pmos | pair | hv_pmos w 5, l 0.5, 12 fingers, 1 row, 1 dummy finger | one row |
| hamor_pair_tail | pair and resistor_array | the core's pair and tail resistors, joined | two primitives in one cell |
| hamor_rtail | resistor_array | 2 resistors of 2 series segments, w 2, l 1.2 | the core's tail (first sizing) |
| hamor_rlong | resistor_array | 2 of 6 series, w 1, l 20, spacing 0.8, track 0.4 | long segments |
| hamor_rparallel | resistor_array | 3 of 2 parallel, w 1, l 4, order ABCCBA, 2 dummies | three resistors in parallel groups |
| hamor_bank | mim_bank | the core's bank: unit 3.6, units 1 2 4 6 13, series switches of 3 um fingers, 2 per unit per switch, plate rhigh 0.5 x 20, divider halves 0.5 x 200 in 5 segments, pull-down 1 / 0.13 | the block's sizes |
| hamor_bank_b3_single | mim_bank | unit 3.6, units 1 2 4, one switch per bit | the other switch form; a centre place for the LSB |

## The MIM bank

`hamor::mim_bank` draws each side's array of cap_cmim units from one kit
cell, the p side left of x = 0 and the n side its mirror image, so both tank
nodes see the same wiring. The live grid is as square as the count allows,
and each bit's units are placed in pairs that are point-symmetric about the
grid's centre, the nearest pairs first, each pair to the bit furthest behind
its count. Spare places sit on the grid's rim and join the dummy ring. A bit
of odd count takes the centre place where the grid has one; two such bits
without one share the pair next to the centre, so the core's b0 sits half a
pitch off centre and its b4 0.04 pitch (test `bank-pattern-centroids`).

The unit pitch is the unit plus 1.8 um, which keeps the Metal5 plates 0.6 um
apart and the TopMetal2 straps 2.2 um apart. Each live unit's TopMetal1
carries TopVia2 to a TopMetal2 strap along its row, and a spine over the inner
live column joins the straps and leaves the array at the top as the port.
Dummy units have both plates on vss, joined to their neighbours on
TopMetal1 and Metal5 and tied together below the outer corner. Each live
unit's bottom plate drops through a Metal4 bar, from under its plate's edge
to 0.75 um under the MIM, and three cuts of Via3 and Via2 to its bit's track
under the column, Metal2 with Metal3 over it inside the array. The tracks join
one Metal3 bus per bit below the array, 1.6 um tall, each through a column of
three cuts. So no bottom-plate wire runs under the other
side.

Below the buses each bit has a row of switches centred on x = 0, the largest
bit's row first, nearest its bus. In series form device A joins the p plates
to the mid-point left of the centre line and device B the mid-point to the n
plates right of it, so the row is mirror symmetric. In single form one device
joins p to n, with p on its even stripes, and is not. Each contact stripe
reaches its Metal3 level through a column of cuts, and the p and n levels
reach their buses through drops of 1.6 um of Metal4 with arrays of cuts at
both ends. A single cut of Via2 or Via3 is 9 ohm in the kit's extraction, near
the 8 ohm of the block's largest bit's switches on each side, and the first
drawing, with single cuts and 0.4 um buses and drops, gave that bit a Q of 7.1
on its extracted netlist against 40.7 on its schematic (doc/bank.md). The plate resistors, the divider halves (drawn as series
segments, which lvs joins) and the pull-downs lie below, with a ptap bar under
each switch row and above the dividers for LU.b, inside one guard ring.

lvs merges parallel MIM units before it compares sizes within 1 %, so a
single unit of a many-unit bit drawn 0.1 um too wide passes: a schematic with
one of b2's four units at 3.7 um matched hamor_bank_b3_single, while one with
b0's single unit at 3.7 um failed (2026-12-24, `signoff run ... --only lvs`).
The test `bank-one-unit-cell` stands in for the unit's size: every MIM of a
drawn bank is one kit cell, whose MIM is measured.

A probe of 26 sizes that the check accepts (2026-12-24, a scratch copy with
schematics written from the parameters by a short script, `signoff run ...
--only drc,lvs` in batches) found three faults in six of them, each now
mended and kept as a signed-off cell:

| cell | parameters | failed with | cause and repair |
| --- | --- | --- | --- |
| hamor_bank_b6_narrow | unit 4.1, six bits of one unit, one 1.3 um finger per unit | lvs: nets merged | the mid-point drops spread up to bits / 2 pitches each side of x = 0 and met the first p and n drops; those now start at least one pitch further out |
| hamor_bank_pd_long | unit 2.3, one bit, pull-down 1 / 0.51 | Sal.d, pSD.d | the drop pitch took only the plate into account; it now keeps the pull-downs' diffusion 0.21 um apart (Act.b) and 0.2 um from the next plate's SalBlock |
| hamor_bank_pd_pitch | unit 4.1, units 1 2, switches at 0.42 um, pull-down 0.7 / 0.42 | Act.b, M1.b, M2.b, V1.b; lvs put the bias line on vss | the same |
| hamor_bank_pd_wide | unit 2.3, one bit, plate 0.5 x 0.5, pull-down 1.7 / 0.13 | front-end rules under the last tap bar; lvs shorted b0 to vss | the row of plates and pull-downs took its height from the plate alone; a taller pull-down now sets it |

With the repairs every probed size, the boundary sizes drawn to find where
each fault began, and the signed-off cells were clean and matched, and the
cells signed off before the repairs came out equal on every layer. The
probe also drew sizes just past the check: a unit of 2.2 and 2.25 um passed
drc, but lvs found every top plate open, because Magic writes no TopVia2 cut
into the smaller TopMetal1; a sixth bit under a 2.3 um column failed M4.c1
and left a plate open; a pull-down of 0.5 to 0.57 um failed M2.b, and 0.58
and 0.6 um passed, so the 0.7 um limit is 0.12 um wider than it needs to be;
finger widths of 1.0 and 1.01 um gave Metal3 tracks under 0.2 um, and the
1.3 um limit keeps them at 0.3 um. The ring spacing binds against the
resistors' SalBlock (Sal.d) at 0.35 um where the switch row is wider than
the arrays, and the check keeps the other primitives' 0.6 um. Listing every
bank cell in one run exceeds the kit's MIM.gR, 174,800 um2 of MIM per chip,
so the signed-off list holds 23,640 um2.

After the rewiring for Q (doc/bank.md) the same 26 sizes, the three cells
checked against the schematic writer and the 13 boundary sizes were drawn
again, and all were clean and matched (2026-12-24, the same scratch copy). A
sweep of plate widths and pull-down lengths inside the check then found a p
or n drop landing on the Metal4 leg that takes each dummy ring down to the
guard ring. The fault was older than the rewiring (plate widths of 2.3 and
2.4 um shorted before it too), but the 1.6 um drops on every second pitch
reached the leg at many more sizes. A drop whose centre would come within
1.51 um of the leg now moves out by two pitches, and the drops beyond it with
it. With the repair all 19 swept sizes and the 42 sizes above were clean and
matched, and `hamor_bank` came out equal in its extracted netlist.

| cell | parameters | failed with | edge |
| --- | --- | --- | --- |
| hamor_bank_leg_plate | unit 2.3, units 1 2 4, plate 2.2 x 40, divider 150 in 3 segments | lvs: a bit's plates shorted to vss | plates wide enough to carry a drop onto the leg |
| hamor_bank_leg_pd | unit 2.3, five bits of one unit, pull-down 1 / 0.8 | lvs: a bit's plates shorted to vss | pull-downs long enough to do the same |

The sweep also drew finger widths past the check. Below 1.22 um the switches
split in lvs, because each contact stripe's Via2 is now drawn 0.1 um shorter
than its Metal3 level and Magic writes no cut into an area under 0.2 um. The
check's 1.3 um limit keeps 0.23 um.

## The eight sizes that broke

Each of these passed `_check` at b1bb604 and failed signoff. All are signed
off now.

| cell | parameters | failed with | cause |
| --- | --- | --- | --- |
| hamor_pair_hvn_w2_r1 | hv_nmos w 2.0, l 1.0, 4 fingers, 1 row, 1 dummy finger | lvs: 5 devices against 2 | a via2 0.195 um tall (below) |
| hamor_pair_hvn_w2_r3 | hv_nmos w 2.0, l 0.45, 12 fingers, 3 rows, 1 dummy finger | lvs: 18 devices | the same |
| hamor_pair_hvn_w3 | hv_nmos w 3.0, l 1.0, 8 fingers, 2 rows | lvs: two source nets unconnected | the same |
| hamor_pair_lvn_w3 | lv_nmos w 3.0, l 1.0, 8 fingers, 2 rows | lvs: the same | the same |
| hamor_pair_hvp_w2 | hv_pmos w 2.0, l 0.5, 8 fingers, 2 rows | lvs: 13 devices | the same |
| hamor_pair_lvp_f1 | lv_pmos w 5.0, l 0.13, 4 fingers, 2 rows (one finger per unit) | drc M2.d, four places | a B unit's gate pad of 0.120 um2 |
| hamor_rseries_w05_s2 | 2 resistors of 2 series segments, w 0.5, l 3.0 | drc M2.d; lvs 4 rppd against 2 | a dummy's head pad of 0.133 um2; a via2 0.16 um wide |
| hamor_rseries_w05_s4 | 2 of 4 series, w 0.5, l 3.0 | the same | the same |

- **Pair, lvs.** A source, drain or gate via2 was drawn from its track's
  middle, plus and minus 0.1 um. Where the track's height was an odd number of
  5 nm steps the middle fell on the half grid, both edges were snapped
  downwards, and the via came out 0.195 um tall. Magic's output writes no
  0.19 um cut into a via2 that small, so the stripe was left off its track.
  `hamor::cut` now draws every such via from one snapped corner, at its full
  size. This one change cleared all five.
- **Pair, M2.d.** With one finger per unit at 0.13 um the kit's gate pad is a
  0.51 x 0.2 um bar with the via's 0.2 x 0.29 um cover, 0.120 um2. An A unit's
  stub up to its gate track adds area, but a B unit's pad stands alone. Each
  unit's gate bar is now filled out to its contacts' extent, 0.148 um2 here.
- **Array, lvs.** The Metal2 stub from a head to its track was 0.1 um
  narrower than the head's pad, 0.26 um at w 0.5, and the via2 inside it
  0.16 um wide, again too small for a cut. The stub now takes the pad's whole
  width, and the via in it is 0.26 um.
- **Array, M2.d.** A dummy's head pad has no stub. At w 0.5 it is
  0.36 x 0.37 um, 0.133 um2. It is now grown outwards to 0.144 um2.

## The edges

| cell | parameters | edge |
| --- | --- | --- |
| hamor_pair_lvn_min | lv_nmos w 2, l 0.13, 2 fingers, 1 row, 1 dummy finger, gap 0.3, ring width 0.3, trunk 0.5 | every minimum at once; one finger per unit |
| hamor_pair_lvp_l041 | lv_pmos w 2, l 0.41, 4 fingers, 1 row | just under 0.42 um, where the kit generator's stripes change |
| hamor_pair_lvp_l042 | lv_pmos w 2, l 0.42, 4 fingers, 1 row | at 0.42 um |
| hamor_pair_lvn_l041 | lv_nmos w 2.01, l 0.41, 8 fingers, 2 rows | lv_nmos under 0.42 um; a width one 0.01 um step past the least |
| hamor_pair_lvn_l042 | lv_nmos w 2, l 0.42, 2 fingers, 1 row, gap 0.3, ring width 0.3 | lv_nmos at 0.42 um; one finger per unit |
| hamor_pair_hvp_min | hv_pmos w 2, l 0.40, 2 fingers, 1 row, gap 0.3, ring width 0.3, trunk 0.5 | hv_pmos at every minimum, under 0.42 um |
| hamor_pair_hvp_l042 | hv_pmos w 2, l 0.42, 4 fingers, 1 row, 2 dummy fingers | hv_pmos at 0.42 um |
| hamor_pair_hvn_min | hv_nmos w 2, l 0.45, 2 fingers, 1 row, gap 0.3, ring width 0.3, trunk 0.5 | hv_nmos at every minimum (its least length is above 0.42 um) |
| hamor_pair_lvp_lu_rows | lv_pmos w 2.34, l 0.13, 400 fingers, 10 rows, 1 dummy finger | the most rows the latch-up check allows, at the widest width it allows for them (19.97 um from the tap) |
| hamor_pair_hvp_lu_wide | hv_pmos w 37.56, l 0.40, 60 fingers, 1 row | the widest finger the latch-up check allows, in a row long enough that the ring's sides do not help (20.00 um) |
| hamor_pair_lvp_r5 | lv_pmos w 3.37, l 0.77, 10 fingers, 5 rows | five rows, an odd count; one finger per unit |
| hamor_pair_hvn_long | hv_nmos w 3, l 20, 2 fingers, 1 row | a 20 um gate |
| hamor_pair_hvn_r3_d3 | hv_nmos w 2.01, l 0.45, 6 fingers, 3 rows, 3 dummy fingers | three rows; odd dummies; one finger per unit |
| hamor_rmin | 2 resistors of 1 segment, w 0.5, l 0.5, spacing 0.67, track 0.3, ring width 0.3 | every minimum at once; one segment |
| hamor_rparallel_w05 | 2 of 3 parallel, w 0.5, l 2 | parallel at the least width |
| hamor_r8 | 8 of 2 series, w 0.5, l 1, spacing 0.67, track 0.3 | the most resistors, with 16 tracks |
| hamor_rwide | 2 of 2 series, w 10, l 5 | a wide body |
| hamor_r4_order | 4 of 2 series, w 0.5, l 3, order ABCDABCD | more than two resistors in a given order |
| hamor_r3_d2 | 3 of 3 series, w 0.51, l 0.51, 2 dummies each end | three resistors; odd segment count; 0.01 um past the least size |
| hamor_rtrack_wide | 2 of 2 series, w 0.5, l 3, track 2.0 | tracks wider than the head's pad |
| hamor_bank_min | unit 2.3, five bits of one unit, series, fingers 1.3 um one per unit, plate 0.5 x 0.5, divider halves of one 0.5 um segment, pull-down 0.7 / 0.13, ring width 0.3 | every least size at once; the most bits at the least unit |
| hamor_bank_u30 | unit 30, one bit of one unit, single switch of 3 fingers of 10 um at 0.2 um, plate 1 x 5, divider 15 in 3 segments, pull-down 2 / 0.5 | the largest unit; a pull-down at l >= 0.42 um |
| hamor_bank_u5_ring2 | unit 5, units 1 2, ring 2, series switches of 2.5 um at 0.45 um, plate 0.6 x 10, divider 60 in 3 segments, pull-down 0.7 / 0.2 | a dummy ring two units deep; switches at l >= 0.42 um |
| hamor_bank_b7 | unit 3.6, units 1 to 7, series | the most bits at 3.6 um; counts that are not binary |

## Probes outside the list

These ran in a scratch copy, with schematics written from the parameters by
a short script, and are not committed. They were run with `signoff run
... --only drc,lvs`.

- 40 sizes across both primitives (2026-12-23), after the four repairs: all
  but four passed. Two showed the generator's 0.01 um step: hv_nmos with
  w 2.005 and l 0.455 drew 2.01 and 0.46, and lvs failed on the sizes. An rppd
  of 0.505 drew a 0.51 um body, and lvs passed, because 0.51 against 0.505
  lies inside its 1 % size tolerance. The other two failed EXTB.b at a
  spacing of 0.5 um. These led to the 0.01 um step check, to the body check
  in the array's drawing (test `array-body-held`) and to the 0.67 um spacing.
- lvs compares rppd bodies (2026-12-23, `signoff run ... --only lvs` on a
  copy). hamor_rmin with its schematic's `xa` at l 1.0 um against a drawn
  0.5 um failed, and at w 0.505 um against a drawn 0.5 um passed, inside the
  1 % tolerance. The body check in the array's drawing guards the drawing
  against a generator that rounds, which lvs lets through when the rounding
  is under 1 %.
- 25 further sizes with the new checks (2026-12-23): one was refused by the
  latch-up check as meant, and the 24 drawn passed. Among them were single
  rows 34.3 um wide of lv_pmos and hv_pmos, 8 rows of lv_nmos, an array of
  8 resistors of 8 segments, and rppd 100 um long.
- The latch-up check, with the check bypassed: lv_pmos w 2.4 in 10 rows of
  400 fingers (20.27 um) and hv_pmos w 38.2 in a row of 60 fingers
  (20.32 um) failed LU.a; the same at the check's limit (the two cells above)
  passed. With short rows (two to twenty fingers) the ring's sides hold every
  point, and sizes 0.3 um past the limit passed LU.a. That is the miss
  `pair-latchup-short-row-accepted`. LU.b has no rule in the kit's deck, so
  no nmos size was probed against it.

## Not drawn

Listed in tests/misses, and in signoff/pending under `release1:primitive:pair`,
`release1:primitive:resistor_array` and `release1:primitive:mim_bank`:

- A width or length that is an odd multiple of 0.005 um, and a MIM unit side
  of that kind. The layout rules allow it, but the kit's Magic generators draw
  each device about its centre, so both edges fall on the half grid and Magic
  rounds them out (cap_cmim of 3.605 um drew a 3.61 um MIM). `_check` refuses
  such a size and names the generator.
- A short row that the latch-up check refuses, though the ring's sides hold
  it within 20 um.
