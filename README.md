# HAMOR

HAMOR (Hand-laid Analog Macros for Oscillators and Regulators) is a Tcl
library of Magic layout primitives for IHP SG13G2, and the blocks built from
them. Its first block is a regulated, PMOS-only differential Colpitts VCO for
the LO of a UHF RFID reader, running from 1.70 to 1.94 GHz on sg13_lv devices
and fed from a PTAT-referenced regulator on sg13_hv devices at a 3.3 V pin.

Each primitive is a Magic parameterised cell (gencell) in the package `hamor`,
with the toolkit's procedures `_defaults`, `_convert`, `_dialog`, `_check` and
`_draw`. A cell drawn by a build script carries its library, gencell and
parameters as cell properties, so it can be opened in Magic, changed in the
parameter dialog and redrawn. Transistors and resistors inside a primitive are
placed with the PDK's own device generators; the arrangement, dummies, wiring
and guard rings are the library's.

| primitive | draws |
| --- | --- |
| `hamor::guard_ring` | a ptap or ntap ring (Activ, implant, contacts, Metal1) around a box, lv or hv |
| `hamor::pair` | a common-centroid pair of lv or hv, pmos or nmos devices: ABBA rows, a shorted dummy at each row end, a shared well, drains, sources and gates on Metal4 trunks, a guard ring |
| `hamor::resistor_array` | rppd segments interdigitated between two or more resistors, dummies at both ends, series or parallel grouping, terminals on Metal3 tracks, a guard ring |
| `hamor::mim_bank` | a binary bank of cap_cmim units for each tank node, mirrored about the centre line: common-centroid bits, a dummy ring, a row of single or series sg13_lv_nmos switches per bit, rhigh plate bias, dividers and pull-downs, a guard ring |

The pair, the resistor array and the MIM bank are signed off at the edges of
their parameters as well as at the block's sizes: 48 cells in all, each with
its hand-written schematic. doc/primitives.md lists what each check accepts, the
edge that each cell sits on, and the sizes that the kit's rules allow but the
primitives refuse.

The core `hamor_core` exists at schematic level (`cells/hamor_core.spice`), with
its spiral's model in `models/inductor3.lib`, and is characterised by the tune,
loop-gain, capacitance, noise, startup, supply and stress benches in `benches/`
(doc/core_design.md, doc/phase_noise.md, doc/benches.md).

## Use

`make` builds every signed-off cell's GDS from source into `build/gds/` and
prints a table of the cells with their size and area.

`make -j8 core-benches` runs the core's benches at the five corners with `signoff
sim ... --schematic`, and the noise, startup, supply and stress benches again at
slow_hot with the coil at 80 % of its Q, each run in its own folder under
`build/core/`, and prints their figures with each run's CPU time beside it
(doc/benches.md). On eight cores it takes well over an hour at the second core
design, and each startup run about half an hour.

`make -j10 bank-bench` runs the bank bench on `hamor_bank`'s extracted netlist and on
its schematic at the five corners, into `build/bank/`, and prints each bit's
capacitance and Q on and off, the checks against a hand value and a DC run, and
the off switches' peak voltage (doc/bank.md). Each extracted run takes about 25
minutes on one core.

`make -j8 noise-method` runs the phase-noise method's checks at tt, outside CI,
into `build/noise_method/`, and prints their figures (doc/phase_noise.md). Its
long records take about an hour each on one core.

`make test` runs the project's tests, builds everything, runs the sign-off
(`signoff run signoff/hamor.toml`) and prints the pending list and the known
misses. The sign-off step passes only when the last line is a verdict,
`SIGNOFF PASS` or `SIGNOFF OPEN`; `make signoff ONLY=lvs` runs some checks
and also takes `SIGNOFF PARTIAL`. `.ci/run` does the same on a fresh clone and ends with the line
`N passed, N failed` of the project's tests.

## Tools

The build and the tests need Magic, KLayout (and a Python with its `klayout`
module, taken from `PYTHON_EXE` when set), netgen, ngspice, tclsh (Tcl 8.6,
which runs the benches' post-processing and some tests), make and patch, with
the PDK ihp-sg13g2 under `PDK_ROOT`. `.ci/run` installs tclsh, make and patch
from Debian's packages where they are missing. Sign-off is done by `signoff`, the project's
sign-off tool. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF
OPEN` means that everything that failed is on the pending list,
`signoff/pending`, which no release may hold a row of.

## Folders

| folder | holds |
| --- | --- |
| hamor/ | the layout library (package `hamor`), its build driver, the GDS post-pass and the spiral's model values (`hamor::spiral_model`) |
| measure/ | waveform reading and the benches' measurements (package `measure`) |
| models/ | the spiral's SPICE model and the benches' numerical settings |
| benches/ | one ngspice deck per bench, with its Tcl post-processing |
| cells/ | each signed-off cell: its drawing script and its hand-written schematic, and the block's sizes in `hamor_vco_params.tcl` |
| signoff/ | the sign-off configuration, the locked specification's copy and the pending list |
| doc/ | the core's design, the spiral model, the benches and the design review table |
| tests/ | tcltest suites, test inputs in `cases/`, fault patches in `faults/`, and `misses` |
| build/ | everything built; never committed |
