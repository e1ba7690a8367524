# Vadda

Vadda is an open arithmetic standard-cell library for SKY130 (sky130A), drawn to abut
`sky130_fd_sc_hd`. Its first target is the simplified carry-save array multiplier of the seed paper
(`../shared/seeds/`, index in `INDEX.md`). This release holds `vadda_fa_1`, the 28-transistor mirror
full adder, `vadda_ha_1`, a 14-transistor half adder, and `vadda_pp4_1`, a four-bit partial-product
row (Xj = Aj & B) whose four AND gates share one NMOS on B (21 transistors for 24), each carried
through every sign-off step; fa_1 and ha_1 are routed in a 4x4 array block in place of the kit's.
The pp4 row is measured beside four `sky130_fd_sc_hd__and2_1` sharing B (`kit_peer_row` in its
`function.tcl`); it enters the block with the simplified array (FIGURES-PENDING.md).

## On a fresh machine

    make        # every view of every cell, the sign-off, the 4x4 block
    make test   # the tests; the last line is `N passed, N failed`

Both need the machine's EDA tools (Magic, Netgen, KLayout with `$PYTHON_EXE`, ngspice, Icarus
Verilog, OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`) and the kit in `$PDK_ROOT` (default
`/opt/pdk`, `PDK=sky130A`); what Debian serves (tcllib) is installed by `make` when missing.
An unknown kit stops at once: `PDK=nokit make` exits with `process kit 'nokit' not found`.
`.ci/run` prints `FIGURES-PENDING.md` and runs `make test`. `make update-views`, `make update-figures`,
`make update-pinaccess` and `make block-report` copy regenerated LEF/Liberty, cell reports, the pin-access
report and the block report into the tree.

## Template
Rows 2.72 um on the 0.46 um `unithd` site, 0.48 um met1 rails shared by abutment, signal pins on li1,
the standard-cell marker (`areaid.sc`, from Magic's `MASKHINTS_STDCELL`), no taps inside a cell (the
kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` does that), devices `nfet_01v8` and `pfet_01v8_hvt`.
`tests/checks/30_views.sh` holds each LEF's rails to exactly the spec's `rail_width` across the cell
and the GDS marker (81/4) to exactly the cell's boundary; 31_lvs holds the devices to the two models.

## Where things are
| path | what |
|---|---|
| `spec/signoff.tcl` | the one spec: corners and RC rules, SDC, derates, limits, table indices, thresholds, tolerances |
| `cells/<cell>/` | the hand-placed `.mag`, the placement script that draws it, the hand-written schematic, the functional Verilog, `function.tcl` |
| `scripts/magic/` | Magic batch scripts: drawing procedures, GDS, LEF, extraction (LVS; parasitic C), DRC, abutment array |
| `scripts/openroad/` | pin access (OpenROAD `pin_access` on a test placement from LEF) and met1 use, its gate and report |
| `scripts/klayout/`, `scripts/netgen/` | KLayout DRC with the kit's deck, XOR against kit cells, LEF pin check; Netgen LVS |
| `scripts/spice/` | the kit's models of a process narrowed to the template's FETs, read by every ngspice deck |
| `scripts/char/`, `scripts/verilog/` | the Tcl characterizer (one ngspice session per corner) and Liberty writer; Verilog specify from Liberty |
| `bench/` | the independent bench: its own decks and Liberty reader, shares no code with `scripts/char/` |
| `scripts/sim/`, `scripts/figures/` | functional simulation at tt and ss; side-by-side figures and datasheets |
| `block/` | the 4x4 carry-save array multiplier (kit and Vadda full adders), its flow config and sign-off |
| `views/` | committed LEF and Liberty, equal to the regenerated ones |
| `reports/` | committed reports: each cell beside its kit peer, the block |
| `tests/checks/` | the tests, run by `tests/run.tcl`; inputs in `tests/cases/` |
| `build/libs.ref/vadda/` | generated views (ignored), shaped like the kit's libs.ref: mag gds lef lib cdl spice verilog doc |

## The one list
`FIGURES-PENDING.md` holds every figure not yet met and every item of the request not yet built, and
nothing else. The request's items are in `spec/request_items.tcl`: each cell with the name it gets,
each block, view, corner, check and fault case, with the stretch of the request that asks for it
(copied exactly from `tests/fixtures/REQUEST.md`, itself a copy of `../shared/REQUEST.md`) and the
evidence that it is built and checked (the cell in `CELLS` with its committed LEF, Liberty and
report; a block variant; a test that checks it). `tests/checks/62_request.sh` fails when a word of
the request lies in no item's or narrative quote, when an item is neither built nor a `not built`
row, and when a row names something built; `make update-figures` rewrites the rows from the items and
the measured figures.

## Sign-off of a cell
Magic DRC `drc(full)` on the lone cell (only the tap rules nwell.4, LU.2, LU.3 may show) and on an
abutment array with kit tap cells, the cell normal and mirrored, kit cells on both sides and a flipped
second row (zero); the kit's KLayout deck `sky130A_mr.drc` with feol, beol and offgrid (zero); Netgen
LVS of the Magic extraction against the hand-written schematic (unique match) and the device count;
ngspice on the extraction with parasitic capacitance (C only, no R: Magic's `extresist` double-counts
coupling in this version) at tt and ss against the Verilog model (every state settles within the
spec's `level_rel` of its rail, every single-input toggle crosses 50 % once on each output that must
change, and an output that must not change stays within `level_rel` of its rail over the whole toggle:
no glitch); a KLayout XOR against every kit cell
of the same size; Liberty at tt_025C_1v80 and ss_100C_1v60 read by OpenSTA, re-simulated by the
independent bench; the committed LEF and Liberty against the regenerated ones; OpenROAD's own pin-access
analysis (`pin_access`, sky130hd tracks, routing layers met1-met5) on the cell placed from LEF in N, FN,
FS and S between kit cells finds at least two access points on every signal pin, and no OBS lies over a
signal pin (the analysis does not see an OBS on li1); `reports/pin_access.md` holds the points of every
pin and the met1 use beside the kit peer. Each check has damaged
copies, made at test time, that must fail.

## Liberty conventions
- Delay at 50 %, transition 20-80 % (`slew_derate_from_library` 1), input ramps linear; tables on the
  spec's 7x7 slew x load indices, worst over the side-input states of each timing sense (a non-unate
  arc has one timing group per sense, as the kit's fa_1).
- Internal power in pJ: supply energy over the edge less V times the load's charge (C_load x V^2) on a
  rising output, shared evenly
  between outputs that switch on the same edge (the kit's Liberty takes 1/2 C V^2 off both edges
  instead; the energy per cycle is the same).
- Input capacitance: the charge the input's source gives over its edge and the settling after it (the
  Miller charge of an output that switches after the ramp included) / V, at the table's middle slew and
  load, the mean over side-input states (the load STA sees on average; the worst state is 11 %
  above it on vadda_ha_1's B); `capacitance` is the mean of rise and fall.
- Leakage from DC operating points at gmin 1e-15 (ngspice's default gmin dominates otherwise), one
  `leakage_power` group per input state.
- `max_capacitance` of an output is the spec's x1 ceiling, or less: the load at which the worst
  transition in that pin's tables reaches `max_transition`.

## Characterization: how, and what it costs
- One ngspice session per corner (`scripts/char/characterize.tcl`), one thread, one transient per
  (side-input state, switching input, measured output, slew, load): the input rises, then falls, in the
  same transient; each half ends 2 ns + 50 ns/pF after the ramp (the parser rejects a half whose outputs
  have not reached their rail). ngspice chooses the steps: Gear integration (the trapezoidal rule rings
  in the flat tails, which moved internal energies by up to 20 %), `chgtol` 1e-16 C (the default 1e-14 C
  exceeds the charge of a few-fF node, so those nodes' truncation error went unchecked), `trtol` 0.2.
  The load's charge is measured on the same time points as the supply's, so internal energy is not a
  small difference of two differently integrated numbers.
- Against a one-off converged reference (the previous deck with 8x finer steps, `reltol` 1e-5, `chgtol`
  1e-17, Gear; 946 s per corner), every delay lies within the regression tolerance (1 % or 0.5 ps), all
  but 2 of 882 transitions at tt (1.01x the tolerance) and 6 of 882 at ss (at most 1.34x), and internal
  power within 1 %. The previous characterizer (400 forced steps per half, trapezoidal) was off by up
  to 2x the tolerance on 30 transitions at tt and by up to 10 % on internal power at the largest loads;
  that is where the regenerated Liberty differs from the one committed before it (delays all within the
  tolerance, one transition 1.3x where the old value was 2x off the reference).
- Models: every deck reads `$BUILD/models/<process>.spice`, the kit's `.lib <process>` section with
  `models_fet.spice` narrowed to the template's two FETs (`scripts/spice/models.tcl`): 0.5 s to load
  instead of 3.2 s, the same numbers to every digit (`tests/checks/43_models.sh`).
- Reproducible: Magic writes the coupling capacitors of the parasitic netlist in an order that changes
  from run to run, and ngspice's numbers move with the element order (two builds of one commit gave
  internal powers 0.5 % apart); `scripts/magic/pex_order.tcl` sorts them, and
  `tests/checks/42_reproducible.sh` extracts and characterizes again in folders of its own and compares
  byte for byte.
- Several instances in one deck cost more than the same transients one after the other (7 loads in one
  transient took twice as long as 7 transients; 16 instances 23x one): the characterizer keeps one
  instance, the bench four per deck.
- Every job runs on one core (ngspice `num_threads=1`, KLayout `thr=1`, OpenROAD `-threads 1`, the
  flow's `NUM_CORES=1`, `BENCH_JOBS=1`): `make -j` decides how many run.

CPU time on this machine (one core each, `taskset`; the previous version at commit dbfbc4b):

| step, vadda_fa_1 | before | now | factor |
|---|---|---|---|
| characterization, tt_025C_1v80 (882 transients) | 141.2 s | 68.8 s | 2.05 |
| characterization, ss_100C_1v60 | 138.7 s | 67.0 s | 2.07 |
| independent bench, tt_025C_1v80 | 80.7 s | 15.6 s | 5.2 |
| independent bench, ss_100C_1v60 | 190.5 s | 19.4 s | 9.8 |
| kit fa_1 re-characterized, per corner | as characterization | 65 s | 2.1 |
| `taskset -c 0,1 make -j2 test` from a clean clone | 555 s (1071 s CPU) | 347-364 s (607-625 s CPU) | 1.6 |

(The bench has since grown to every table's four corners and middle, with function, arc and area
checks: 33 s per corner for vadda_fa_1.)

The characterization misses the five-fold cut its issue asked for. Its transients now take ngspice's
own steps through the edges (about 300 points each, against 850 forced before); every setting tried that
took fewer steps left transitions further from the converged reference than the old tables were, and
none reached five-fold even so (trapezoidal at `trtol` 2: 37 s, transitions up to 7x the tolerance off).

Per cell of vadda_fa_1's size (three inputs, two outputs), `make test` spends about 68 s per corner
characterizing, 33 s per corner on the bench (every table at its four corners and middle; vadda_ha_1:
7.4 s), 25 s on layout, DRC, LVS, views, simulation and figures, and about 160 s in the tests (of which
the min-for-max characterization of 51_minmax is 68 s and the DRC damage of four rule kinds 26 s); once
per library, 65 s per corner on each re-characterized kit peer (fa_1; ha_1 about 15 s), about 150 s on
the two block flows and their sign-off, and 160 s on the reproducibility test. `taskset -c 0,1 .ci/run`
from a clean clone with vadda_fa_1 and vadda_ha_1: `make test` 552 s. Fourteen cells of fa_1's size
at three corners would be 14 x (3 x 68 + 3 x 33 + 25 + 160) + 3 x 80 + 150 + 160 s = 7380 s of CPU, 62
minutes on two cores: over the hour, so smaller cells (inverter, buffer, tie, fill) and the cost of the
bench's points are what keep the whole library inside it; the next cells must be measured against it.

vadda_pp4_1 (five inputs, four outputs: each B edge is characterized over all eight states of the other
three A inputs, 4753 transients per corner) costs about 200 s per corner characterizing, three times
fa_1; its min-for-max run in 51_minmax as much again. With it, `taskset -c 0,1 .ci/run` from a clean
clone with vadda_fa_1, vadda_ha_1 and vadda_pp4_1: `make test` 1492 s (25 minutes) on two cores.

## Kit peers on the figures bench
Each cell is measured beside its kit peer (`kit_peer`, or a row of them, `kit_peer_row`) on one bench
(`scripts/figures/`). 61_figures checks the bench on the peer: delays, transitions and input
capacitance against the kit's Liberty at the same point (OpenSTA) within `kit_bench_rel`, leakage
against the kit's own netlist (`libs.ref/sky130_fd_sc_hd/spice`) at DC with the kit's full model
library. The kit's Liberty leakage is printed beside but not compared: it came from other models
(`sky130_fd_sc_hd__and2_1` in state A&B reads 1.47 pW there and 8.3 pW with `libs.tech/combined`'s tt,
a 55 % difference on the cell's average; fa_1 and ha_1 differ by 20 % and 12 %).

## Notes
- `make -j2 test` from a clean clone takes about 25 minutes on two cores (three cells).
- Measured figures are in `reports/`; goals not met are in `FIGURES-PENDING.md`.
- The block comparison also times the kit's fa_1 and ha_1 re-characterized by Vadda's characterizer, because
  the kit's own Liberty and ours come from different characterizations (see `reports/block_4x4.md`).
