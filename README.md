# Vadda

Vadda is an open arithmetic standard-cell library for SKY130 (sky130A), drawn to abut
`sky130_fd_sc_hd`. Its first target is the simplified carry-save array multiplier of the seed paper
(`../shared/seeds/`, index in `INDEX.md`). This release holds its central cell, `vadda_fa_1`, the
28-transistor mirror full adder, carried through every sign-off step and routed in a 4x4 array block.

## On a fresh machine

    make        # every view of every cell, the sign-off, the 4x4 block
    make test   # the tests; the last line is `N passed, N failed`

Both need the machine's EDA tools (Magic, Netgen, KLayout with `$PYTHON_EXE`, ngspice, Icarus
Verilog, OpenSTA, OpenROAD-flow-scripts in `$FLOW_HOME`) and the kit in `$PDK_ROOT` (default
`/opt/pdk`, `PDK=sky130A`); what Debian serves (tcllib) is installed by `make` when missing.
An unknown kit stops at once: `PDK=nokit make` exits with `process kit 'nokit' not found`.
`.ci/run` prints `FIGURES-PENDING.md` and runs `make test`. `make update-views`, `make update-figures`
and `make block-report` copy regenerated LEF/Liberty, cell reports and the block report into the tree.

## Template
Rows 2.72 um on the 0.46 um `unithd` site, 0.48 um met1 rails shared by abutment, signal pins on li1,
the standard-cell marker (`areaid.sc`, from Magic's `MASKHINTS_STDCELL`), no taps inside a cell (the
kit's `sky130_fd_sc_hd__tapvpwrvgnd_1` does that), devices `nfet_01v8` and `pfet_01v8_hvt`.

## Where things are
| path | what |
|---|---|
| `spec/signoff.tcl` | the one spec: corners and RC rules, SDC, derates, limits, table indices, thresholds, tolerances |
| `cells/<cell>/` | the hand-placed `.mag`, the placement script that draws it, the hand-written schematic, the functional Verilog, `function.tcl` |
| `scripts/magic/` | Magic batch scripts: drawing procedures, GDS, LEF, extraction (LVS; parasitic C), DRC, abutment array |
| `scripts/klayout/`, `scripts/netgen/` | KLayout DRC with the kit's deck, XOR against kit cells, LEF pin check; Netgen LVS |
| `scripts/char/`, `scripts/verilog/` | the Tcl characterizer (one ngspice session per corner) and Liberty writer; Verilog specify from Liberty |
| `bench/` | the independent bench: its own decks and Liberty reader, shares no code with `scripts/char/` |
| `scripts/sim/`, `scripts/figures/` | functional simulation at tt and ss; side-by-side figures and datasheets |
| `block/` | the 4x4 carry-save array multiplier (kit and Vadda full adders), its flow config and sign-off |
| `views/` | committed LEF and Liberty, equal to the regenerated ones |
| `reports/` | committed reports: each cell beside its kit peer, the block |
| `tests/checks/` | the tests, run by `tests/run.tcl`; inputs in `tests/cases/` |
| `build/libs.ref/vadda/` | generated views (ignored), shaped like the kit's libs.ref: mag gds lef lib cdl spice verilog doc |

## Sign-off of a cell
Magic DRC `drc(full)` on the lone cell (only the tap rules nwell.4, LU.2, LU.3 may show) and on an
abutment array with kit tap cells, the cell normal and mirrored, kit cells on both sides and a flipped
second row (zero); the kit's KLayout deck `sky130A_mr.drc` with feol, beol and offgrid (zero); Netgen
LVS of the Magic extraction against the hand-written schematic (unique match) and the device count;
ngspice on the extraction with parasitic capacitance (C only, no R: Magic's `extresist` double-counts
coupling in this version) at tt and ss against the Verilog model; a KLayout XOR against every kit cell
of the same size; Liberty at tt_025C_1v80 and ss_100C_1v60 read by OpenSTA, re-simulated by the
independent bench; the committed LEF and Liberty against the regenerated ones. Each check has damaged
copies, made at test time, that must fail.

## Liberty conventions
- Delay at 50 %, transition 20-80 % (`slew_derate_from_library` 1), input ramps linear; tables on the
  spec's 7x7 slew x load indices, worst over the side-input states of each timing sense (a non-unate
  arc has one timing group per sense, as the kit's fa_1).
- Internal power in pJ: supply energy over the edge less C_load x V^2 on a rising output, shared evenly
  between outputs that switch on the same edge (the kit's Liberty takes 1/2 C V^2 off both edges
  instead; the energy per cycle is the same).
- Leakage from DC operating points at gmin 1e-15 (ngspice's default gmin dominates otherwise).
- `max_capacitance` of an output is the spec's x1 ceiling, or less: the load at which the worst
  transition in that pin's tables reaches `max_transition`.

## Notes
- `make -j2` runs the two corners' characterizations side by side; `make test` takes about 13 minutes
  with two jobs on two cores (21 minutes with one).
- Measured figures are in `reports/`; goals not met are in `FIGURES-PENDING.md`.
- The block comparison also times the kit's fa_1 re-characterized by Vadda's characterizer, because
  the kit's own Liberty and ours come from different characterizations (see `reports/block_4x4.md`).
