# CETAF

CETAF is a Tcl generator of SG13G2 1-write/1-read register files and the split
DAC unit cell they feed, for tri-level time-approximation-filter (TAF)
transmitter test tiles (reference architecture: *SAW-Less Direct RF Transmitter With Multimode
Noise Shaping and Tri-Level Time-Approximation Filter*, sections III and IV).
It targets the IHP SG13G2 open PDK at 1.2 V and uses only `sg13_lv_nmos` and
`sg13_lv_pmos`. Every circuit is drawn by the project: no kit macro, bitcell or
standard cell is copied.

It emits:
- register files on an 8T-style cell with a decoupled read stack (Release 1: 16x16;
  Release 2: the family rf16x16, rf8x32, rf32x8d2 (32x8, drive 2) and rf32x8m2 (32x8, column
  mux 2)). Views committed today: LEF of all four; per-corner Liberty and the Verilog model of
  rf16x16, rf8x32 and rf32x8m2 (rf32x8d2's not yet: unmet row U3); a datasheet from the full
  form of rf16x16 only, and out of date (U5, U7); the other datasheets are generated in the
  short form by every gate run under `build/rf/<name>/datasheet/`;
- the matched current-steering DAC unit: two equal half cells sharing ground,
  switched by split mixing latches;
- the digital side of the TAF (pattern generation, wraparound counter, 64-to-1 muxes,
  error-feedback delta-sigma modulator) as Verilog for Verilator `d_cosim` in ngspice;
- macro views of the register-file variants (`views/<name>/`), and a real client: a TAF tile
  on the ORFS ihp-sg13g2 platform with two register-file macros, rf16x16 and rf32x8m2
  (`make tile`);
- Release 3: the TAF datapath co-simulated. A stored TAF pattern is written into the
  extracted 16x16 register file and read back by the digital side (Verilator `d_cosim`) at
  the datasheet's sampling point; the captured bits go through the pattern register,
  counter, muxes, LO mixing and modulators into two extracted DAC slices, checked symbol by
  symbol against a Tcl model (`make cosim`, `reports/cosim.md`). `taf/loader.tcl` maps a
  128-bit pattern word onto any register-file organisation.

## Set-up: two commands

```
make          # main job: generate and sign off every block and register-file variant, print the spec table
make test     # the tests (CI gate, short forms, side by side); ends with the unmet list and "N passed, N failed"
```

`make` with no target runs the main job (`all`; the Makefile sets `.DEFAULT_GOAL`). The gate's
check `newcomer` copies the tracked files to `build/test/newcomer/`, reads these two commands
from this section, and holds `make -n` to `make -n all` (and `make -n test` to the gate's runner)
with an empty `HOME`.

`PDK_ROOT` must point at the kit folder holding `ihp-sg13g2` (default `/opt/pdk`).
The Makefile forces `PDK=ihp-sg13g2` itself and generates everything the run needs
(`build/.spiceinit`, rule-file copies) into `build/`, which git ignores.

Other targets: `make hand` (hand analysis, `reports/hand.md`), `make spec`
(`build/spec/report.tsv`: measured value, our limit and the brief's figure per row,
corner, view and block; a missing figure is FAIL; exits non-zero on any FAIL),
`make full` (long forms: full Monte Carlo, full sweeps, every pattern, for the datasheets),
`make check-tools`, `make release VERSION=..` (tags a release; refused while
`spec/unmet.tsv` holds a row), and one target per block (`make slice`, `make bitcell`,
`make rf16x16`, `make rf8x32`, `make rf32x8d2`, `make taf`), `make lef` (every variant's LEF,
checked), `make tile` (the ORFS client), `make cosim` (the co-simulation, short form;
`FORM=full`: tt ss ff, two wraps, `reports/cosim.md`), `make rf-drive` (see below).

### The register-file family

`spec/variants.tsv` lists the variants that `make`, `make spec` and the gate build and
sign off (name, words, bits, mux, read drive, the corners of the schematic view).
Any other variant is built by its parameters:

```
make rf RF="words=32 bits=8 mux=1 drive=2"     # layout, DRC, LVS, extraction, benches, datasheet
make rf-signoff rf-publish RF="..."            # layout and sign-off only
make rf-bench RF_NAME=rf16x16 VIEW=extracted CORNER=ss   # one transient
```

A bad parameter or combination stops with a named error and the allowed values before
anything is written. The name is derived: `rf<words>x<bits>`, then `m<mux>` when the
column mux is above 1 and `d<drive>` when the read drive is above 1. The read drive
scales the cell's read stack (`rg_w`, `ra_w`) and the read-bitline periphery (precharge,
keeper, sense inverter); a drive-2 cell is taller (2.97 um against 2.79 um).

The read drive is chosen by measurement (`benches/rf/drive.tcl report`, `reports/rf_drive.md`,
`spec/drive.tsv`): the smallest drive whose extracted ss clock-to-out meets the 2.5 ns
limit of R2 with 10 % margin. 16x16: 2.19 ns at drive 1; 8x32: 2.02 ns at drive 1; 32x8:
2.61 ns at drive 1 (fails R2), 2.21 ns at drive 2, so the family holds rf32x8d2. The
generator takes the drive from that table when none is given; the gate's `rf-drive` check
fails if a listed variant moves more than 5 % from it or loses the margin.
`benches/rf/stages.tcl` gives the read-path stage breakdown of any variant.

Every cell of a variant carries the variant's name: the bitcell `<name>_bitcell` (the cell of
`cells/bitcell` at the variant's sizes), the bank masters `<name>_bitcell_w<b>` and the leaves
`<name>_<leaf>`, in the GDS, the Magic views and the schematic and extracted netlists
(`rf::cell_master`, `cells/rf/netlist.tcl`; Magic names the bitcell instances
`<name>_bitcell_<k>`). A layout or netlist that holds several variants keeps one cell per name,
so no two variants may share a name for two different cells (rf32x8d2's bitcell, taller at
drive 2, is `rf32x8d2_bitcell`). The gate's `rf-cell-names` merges the GDS of every listed
variant and of rf8x8 and rf16x8 (not listed; `make -s RF_NAME=<name> rf-signoff`) into one
layout and fails on a cell name with two contents, or on a subcircuit name with two bodies
among their schematic or their extracted netlists (`tests/cases/rf/merge_names.py`);
`rf-cell-names-collide` holds it to damaged copies (`tests/cases/rf/gds_rename.py`): rf32x8d2's
bitcell, and rf8x8's with one shape moved 1 nm, renamed `rf16x16_bitcell`, must fail it; rf8x8's
unchanged under that name (the same cell) passes. The renamed blocks are the same circuits
and layouts as before, and pass LVS and the pattern tests (`reports/rf_cell_names.md`).

Column mux 2 is drawn (`rf32x8m2`: bit-interleaved columns, one write word line per bank on
the cell's Metal3 tracks, `cells/bitcell/wwl.tcl`; extracted ss clock-to-out 2.22 ns,
44.1 um2/bit against 47.4 for rf32x8); mux 4 is refused by the layout with a named error.
See `reports/rf32x8m2.md`.

### Macro views and the real client
- LEF (`make lef`, `cells/rf/lef_flow.tcl`): generated from the layout; `CLASS BLOCK`, `SIZE`
  = the boundary (the GDS origin is the boundary's lower-left corner), `SYMMETRY X Y`.
  Signal pins are Metal4 stubs 0.2 x 0.85 um (0.17 um2 >= 0.144) whose centres sit on the
  ORFS ihp-sg13g2 Metal4 tracks (`make_tracks.tcl`: x pitch 0.42 um); DOUT on the top edge,
  inputs on the bottom edge. Place the macro origin at x a multiple of 0.42 um and y a
  multiple of 0.48 um. VDD/VSS: vertical Metal4 stripes over the Metal3 edge straps. OBS:
  Metal1-Metal3 whole block, Metal4 outside pins and stripes. Checked against the GDS (every
  pin on a label of its net, grid, minimum area, SIZE, OBS coverage) and read and placed by
  OpenROAD without MPL-0002; the committed LEF must equal the generator's output.
- Liberty per corner (`views/<name>/<name>_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib`)
  and the Verilog behavioural model (`views/<name>/<name>.v`): `make views-<name> FORM=full`
  (`mk/views.mk`). Every figure comes from ngspice on the **extracted** netlist
  (`benches/rf/liberty.tcl`): CLK->DOUT `cell_rise`/`cell_fall` and transitions over 7 CLK slews x
  6 loads, setup and hold of WADDR, DIN, WE, RADDR, RE at two CLK slews (0.01 and 0.5 ns) by
  bisection of write/read trials (20 ps), minimum period and pulse widths, pin
  capacitances, leakage, energy per write / read / both / idle cycle; `memory()`, `pg_pin`s.
  The model takes every delay and its `specify` block from the Liberty files. Committed:
  **rf16x16**, **rf8x32** and **rf32x8m2** (the last characterised 2026-12-17/18 by the 48 items of
  `benches/rf/liberty.tcl` FORM=full with the code of commit 3c684eb, 39 562 s of CPU, one ngspice
  thread each, 6-8 at a time on this machine's 8 cores); rf32x8d2 has none yet (`spec/unmet.tsv` U3:
  its characterisation was started and stopped for the gates, most recently on 2026-12-18, when
  its 48 items would have needed about 3 h of this machine's 8 cores).
  - **Minimum period and CLK pulse widths** (`make views-clk-<name> FORM=full`): the shortest
    at which the block both reads every bit right and keeps its CLK->DOUT arcs. Each trial is a
    whole transient of the extracted block with CLK at 0.12 ns (20-80 %), which the Liberty
    states as CLK's `max_transition`, and 0.01 pF on every DOUT. It passes when every DOUT bit is
    right 0.98 T after its rising CLK edge (just before the next one, where a register takes it),
    and when the latest rising and falling clock-to-out and the largest DOUT transitions are at
    most 5 % above the characterisation's own CLK->DOUT at that CLK transition and load.
    The minimum period and the CLK high time use the 'worst' pattern
    (`tests/cases/rf/<words>x<bits>/worst.pat`: every kind of cycle, a word read the cycle after
    its write, reads and writes that flip every bit, complementary addresses, WE and RE low while
    the inputs move). The CLK low time uses 'worst' followed by 'clk_low' (write-only cycles, an
    idle cycle moving every input, then the first reads of words holding all ones). The period is
    taken at 50 % duty, a pulse width with the other phase a whole bench period. One figure
    judges three arcs, not four: rf32x8m2's CLK low time at ff, where the pattern's rising DOUT
    transition lies 5.4 % above the Liberty's at every low time (U47).
    Before this definition the figures were the shortest at which the block worked, at a 0.03 ns CLK
    edge. There the clock-to-out was up to 25 % later than the Liberty's
    (`reports/rf_clk_period.md`), and at the old CLK low times writes were lost
    (`reports/rf_clk_low.md`). The new figures, the old ones and each bisection's bracketing
    trials with their arcs: `reports/views_clk.md`.
  - **Cost.** Every bisection trial is a whole transient of the extracted block, and the
    full form of one variant takes tens of thousands of seconds of CPU (unmet row U32: the
    requirement asks for ten times less). One faster method was built and measured, then
    taken out: the part of a bisection that all its trials share simulated once, its node
    voltages stored, one ngspice process per bisection (`ngspice -p`, sources changed with
    `alter`) running each trial from an operating point that holds those voltages, each
    transient ending at its last DOUT sample. It gave the same figures, but side by side on
    the extracted rf16x16 at ff (setup and hold of WADDR and RADDR at both CLK slews) it took
    1754 s of CPU against 1627 s for whole transients (2026-12-17, `benches/rf/char_cost.tcl` of
    commit 18032fa, removed since): the trials still span their read-back
    cycles, each start needs an operating point, and at the slow CLK slew (0.83 ns ramps) the
    clock moves nearly all the time, so little can be shared. U32 records it as attempt 1.
    The bound of shorter trials and a smaller netlist was then measured (`tclsh
    benches/rf/trial_cost.tcl -corner ff -test ws`, code of commit 1676bf6, 2026-12-18, extracted
    rf16x16, five runs side by side on a loaded machine): the whole WADDR-setup trial 62.8 s of
    CPU; power-up plus the cycle before the test and the test cycle, cut 0.98 T after its edge,
    34.1 s (1.84x); the same on a netlist left with the cells of 2 of the 16 rows (a lower bound on
    a critical-path netlist; measurement only) 19.0 s (3.31x); with the netlist read once per
    bisection 2.56x and 4.55x. U32 (attempt 3) carries the analysis: about 4x for a whole variant
    with these means, not the 10x asked; no faster method is in the tree.
  - **A variant that is not on the list** is named by the generator's default name
    (`rf<words>x<bits>[m<mux>][d<drive>]`, e.g. `make views-rf16x8 FORM=full`;
    `cells/rf/variants.tcl params -name rf16x8`). `make views-<name>` first makes what the views
    need when it is missing (`views-block-<name>`): the pattern files of a new organisation
    (`build/rf/patterns/<words>x<bits>/`), the block (layout, kit DRC, LVS, extraction), its
    extracted pattern runs (short form: the model check's records) and its LEF; then the same
    characterisation, Liberty, model, datasheet (under `build/rf/<name>/datasheet/`) and checks
    as a listed variant. Only the full form applies (the short form re-measures committed views):
    `make views-rf16x8` refuses and names `FORM=full` (`rf-variant-lookup`). End to end on a fresh
    clone: `make views-rf8x8 FORM=full` (8 words x 8 bits, not on the list; code of commit 206e17a,
    `HOME` an empty folder, 2026-12-18) took **2593 s (43 min) of wall on this machine's 8 cores**
    with nothing else running, 18 693 s of CPU, of which the 48 characterisation items 18 340 s;
    every step passed (kit DRC 0 on its second try: the deck crashed once and the flow ran it
    again; LVS match; OpenSTA read the three Liberty files without a warning; the model equals the
    transistor-level runs). A 256-bit variant takes about twice that CPU (U32).
  In the gate (`tests/checks/views.gen.tcl`, per variant with views): OpenSTA reads each file
  without a warning; the model's numbers equal the Liberty's; the model (Icarus and Verilator)
  gives the transistor-level DOUT of every read of the gate's extracted pattern runs bit for bit;
  the **CI re-measure**: the gate's own extracted pattern transient of each corner gives the worst
  rising and falling DOUT edge at the bench's CLK edge (0.03 ns) and load (10 fF), grid points of
  the tables, which must agree with `cell_rise`/`cell_fall` within 5 % (no extra simulation),
  and lie nearer that worst bit than the run's best bit, so that a minimum written where the
  maximum belongs fails (`views-<name>-dout-<c>`, `benches/rf/dout_check.tcl`; rf8x32's
  `cell_fall` at every corner and rf32x8m2's at tt do not: U51-U54); the write, read and idle
  `internal_power` against the same run's cycle energies within 30 % (`views-<name>-power-<c>`,
  `benches/rf/power_check.tcl`: the characterisation's write flips every stored bit and its read
  moves every DOUT bit, the pattern's cycles do not; `reports/views_power_check.md`);
  one setup/hold figure per variant is re-tried at the fast corner (two trials at the figure
  +- max(5 %, 20 ps)); the minimum period or one pulse width per variant (in turn) is re-tried
  at the fast corner with whole transients (the characterisation's trial, every bit right and every
  CLK->DOUT arc within 5 % of the Liberty's, must pass at the Liberty's figure and fail max(5 %,
  20 ps) below it, `views-<name>-clk`: the period of rf16x16, the CLK low time of rf8x32, the CLK
  high time of rf32x8m2); the re-try itself is tried on copies of
  the rf16x16 fast Liberty whose minimum period, CLK high or CLK low time is planted just past its
  limit on each side (`views-clk-just-past-*`: the bisection's last failing trial must be called too
  small, the first passing trial / 0.95 too large). These re-tries run the characterisation's
  own trial decks: they catch a figure that does not match its trials, not a wrong trial (U20). The CLK low
  time at tt is also tried with another pattern under a user's conditions (`views-<name>-clk-low` for rf8x32,
  rf16x16 and rf32x8m2: pattern `clk_low` at the Liberty's figure, CLK 0.06 ns, `benches/rf/clk_low.tcl`): every read
  is right at the re-derived figures, and at rf8x32's figure before the re-derivation (0.8984 ns) the same run loses
  the writes of ones (`views-rf8x32-clk-low-old`, 128 of 160 bits wrong; reports/rf_clk_low.md). A variant without views passes only while the unmet list names it (`views-<name>-pending`).
- The tile (`make tile`, `tile/`): two TAF channels, each loading 128-bit TAF words through its
  own macro's write port and playing them cyclically through its read port (`taf_rf_chan`),
  channel A on **rf16x16**, channel B on **rf32x8m2** (`tile/tile.tcl -step names`; `-name` takes
  one or two variants), Verilog to GDS with `make -f $FLOW_HOME/Makefile`, config generated into
  `build/tile/`. The macros side by side, each origin on its own pin grid; PDN Metal5 straps over
  each macro's Metal4 stripes up to TopMetal1, every macro pin routed, DRT 0, STA at slow and fast
  **with the macros' own Liberty** (a variant without views is refused), the kit KLayout deck on
  the merged GDS (`--antenna --no_density`: a test tile, not filled), netgen LVS with both macros
  at transistor level. The flow merges the macros' GDS by cell name, so cells two macros share
  must be drawn alike; two variants share none (their cells carry their names: section "The
  register-file family"), and `tile/shared_cells.py` holds it for a tile's macros
  (`tile-shared-cells`: rf16x16 passes beside rf32x8m2 and beside rf32x8d2, a copy of rf32x8d2
  whose bitcell takes rf16x16's name is refused). The tile figures below were measured before
  the cells were renamed (both macros then held one `rf_bitcell`); the tile flow has not been
  run since. The flow repairs hold to a 0.1 ns margin (`HOLD_SLACK_MARGIN`):
  16 hold buffers, hold slack +0.279 ns slow / +0.122 ns fast, setup slack 1.604 / 2.760 ns at
  5 ns, die 343.2 x 183.84 um, DRC 0, LVS match (`reports/tile_rf16x16_rf32x8m2.md`, `make tile
  FORM=full` on the code of commit 5f58c25, 2026-12-18, 8 cores: flow 215 s, checks 365 s). The
  tile check (`tile/check.tcl`) also requires each macro's own Liberty cell at each STA corner
  (liberty) and every macro pin on a timed setup and hold path, CLK->DOUT and the inputs'
  checks, with no negative slack (macro-timing); the floor-plan check
  (`tests/cases/tile/floorplan.tcl`) runs both on the floor plan as well, where macro-timing
  catches a macro input that synthesis tied to a constant (`tile_undriven_din`). The
  flow's `make lvs` fails as installed: netgen is used instead.

## Tools

| tool | version seen | used for |
|---|---|---|
| ngspice | 45 (OSDI PSP 103) | all benches, Monte Carlo, `d_cosim` co-simulation |
| Magic | 8.3.629 | layout generation (Tcl), Magic DRC, extraction |
| netgen | 1.5.321 | LVS (pins and device sizes) |
| KLayout | 0.30.8 (+ `$PYTHON_EXE` with the `klayout` module) | the kit's full DRC deck, layout pictures |
| xschem | (kit's `xschemrc`) | schematic viewing; netlists are written by the Tcl generators |
| Verilator | 5.046 | RTL built as `d_cosim` libraries for ngspice |
| Icarus Verilog | 13 | stand-alone RTL tests only |
| tclsh | 8.6 | the generators, benches, spec report and test runner |
| OpenROAD-flow-scripts (`$FLOW_HOME`), OpenROAD 26Q2, OpenSTA, Yosys | platform ihp-sg13g2 | the real client (`make tile`), LEF read and macro placement checks |
| IHP SG13G2 kit | 0.3.0 | models `cornerMOSlv.lib`, Magic/netgen/KLayout set-ups |

`make check-tools` fails with a message naming any missing tool, kit file or the ORFS flow
(`$FLOW_HOME/Makefile`); it checks every tool the gate calls (also `vvp`, `openroad`, `sta`,
`yosys` and ImageMagick's `convert`), and the gate tries it with a made-up tool name, with
`PDK_ROOT` at a folder holding only the made-up kit `nokit`, and without the flow
(`check-tools-madeup-tool`, `check-tools-nokit`, `check-tools-noflow`). The generated
`build/.spiceinit` sets one ngspice thread (`set num_threads=1`) for every run, not only the gate's.
If a tool is missing, install it from the distribution or point `PATH` at it; the
flow has no fallbacks that would silently skip a check.

Substitutes for what the requirement names but this machine cannot do:
- Icarus through ngspice `d_cosim` (ivlng) does not work here (no `libvvp`):
  co-simulation uses Verilator through `d_cosim`; Icarus runs the stand-alone RTL tests.

## Specification table

`spec/spec.tsv` holds every row of the brief, with the brief's own figure beside
ours, the corners (`spec/corners.tsv`) and views it must hold at, and the reason
for any revision. It was confirmed at the first milestone from the hand analysis
(`reports/hand.md`); no limit was revised. Limits are not changed afterwards.

## Blocks

| block | make | sign-off | notes |
|---|---|---|---|
| DAC slice | `make slice` | kit KLayout deck + Magic DRC 0, netgen LVS, own guard-ring/dummy check | `datasheets/slice.md`, `reports/slice.md` |
| 8T bitcell | `make bitcell` | cell and 4x4: kit deck 0, netgen LVS | `reports/bitcell.md` |
| register-file family (`spec/variants.tsv`: rf16x16, rf8x32, rf32x8d2, rf32x8m2) | `make rf16x16` ... or `make rf RF="..."` | whole block: kit deck 0, Magic DRC 0, netgen LVS (pins, sizes) | `datasheets/<name>.md`, `reports/rf16x16.md`, `reports/rf_drive.md` |
| TAF digital side | `make taf` | Verilator `d_cosim` smoke runs, Icarus RTL tests | `reports/taf.md` |

The committed datasheets come from `make full` (long forms); `make` and `make test`
write short-form datasheets under `build/` and leave the committed ones alone.
A register-file datasheet (`cells/rf/datasheet.tcl`, both forms, every variant) names the run
that made it (a `Run:` line: command, form, commit, date) and holds, besides its tables, three
pictures: the layout with its floor plan labelled (`<name>.png`: the regions as the generator
placed them, `rflay::floor` in `cells/rf/layout.tcl`, written with the layout as
`floorplan.tsv` and drawn by `cells/rf/flow.tcl png` over KLayout's picture of the GDS, with a
table of their areas), DOUT against CLK for the worst read of the extracted ss pattern run
(`<name>_worst_read.png`: from the waveforms that run keeps, `benches/rf/readwrite.tcl`, which
records the CLK edge of its worst read, `worst_clk_ns`; no simulation of its own), and
CLK->DOUT against load and CLK slew per corner (`<name>_views.png`, from the Liberty).
The gate holds every datasheet figure that the Liberty files or the spec report also hold to
that source (`tests/cases/rf/ds_compare.tcl`: `ds-<name>` on the datasheet the gate wrote,
`ds-committed-<name>` on a committed one; the same number to half a unit of the datasheet's
last printed digit). A committed datasheet is of the full form and the gate's report of the
short form: of the report it is held to its area per bit, its pattern-run figures to its own
specification table. `ds-<name>-edges` and `ds-<name>-broken` are the cases that must fail:
a Liberty figure 0.0001 past the tolerance on each side (and at it, passing), the report's
clock-to-out just past it, one figure of one corner off, the datasheet, a Liberty file or the
report missing, a garbled figure, a row cut short. The committed `datasheets/rf16x16.md` fails
it (it is of the old circuit and has no views section): a listed miss on row U7.

## The test gate (`make test`, CI)

`tools/run_checks.tcl` runs the checks of `tests/checks/*.list` and of the list generators
`tests/checks/*.gen.tcl` (`rf.gen.tcl`: the checks of every register-file variant of
`spec/variants.tsv`) **side by side** on `nproc` cores (`CHECK_JOBS` overrides). A check line
is `name<TAB>out=P,Q after=a,b est=S<TAB>command`: `out` names the folders or files the check
writes (`out=-`: none), required, and no two checks may name one path or one inside the other
(one run folder per worker; the declarations were taken from a run of the whole gate under
`strace`: `reports/run_folders.md`); `after` states the order a
check needs (a fault copy or a bench after the block it reads; globs allowed; `after=*` for
the whole-table gate `spec-all`, which runs last), `est` the expected seconds for scheduling
(longest chain first). Each check logs to `build/test/<name>.log`; the log of a failing check
is printed whole when it ends, never interleaved; a check whose `after` check failed is not
run and counts as failed. Every check belongs to a release (`release=N`, or the list's
`# release: N` line): `make test RELEASE=1` runs Release 1's checks alone. The run ends with a
per-step table (wall and CPU seconds, start time), the CPU per release with the 2-core lower
bound, the list of unmet figures (`spec/unmet.tsv`, printed whole) and `N passed, N failed`.
Every ngspice run has one device-evaluation thread, whatever the number of jobs (the
build's `.spiceinit`, `tools/sim.tcl`; nothing raises it: `sim-threads`; measured on the
extracted 16x16, tt, 21 ns: 2 threads 86 s wall / 132 s CPU, 1 thread 115 s / 115 s). Everything is regenerated in the run: layouts,
extracted netlists, measurements. `tclsh tools/run_checks.tcl -match 'fault-*'` runs the planted faults alone (with the checks they need): a `-match` run selects only what it matches, a listed miss among them runs as a miss, and the other listed misses run only with `-misses 1` (the whole gate runs every one).

What the long steps buy (per register-file variant, one check each, so they run side by side):
`<name>-layout` (layout with the variant's own cell, kit DRC deck, Magic DRC, netgen LVS,
C extraction; the simulation netlist has its parallel devices merged into one device with a
multiplier, `cells/rf/merge.tcl`, `reports/rf_merge.md`, the LVS netlist is untouched),
`<name>-sch-<corner>` and `<name>-ext-<corner>` (one transient each: the whole-array pattern
test bit for bit, clock-to-out, write/read energy, and the standby leakage as a DC operating
point of the state the pattern left; the ff run also gives the ffh leakage of row R3 from that
same state, so no ffh transient is run). The extracted ss and ff runs take `corners.pat`, the
whole pattern cut to its first cycles, its slowest read with the cycle before it and its last
cycles (15 instead of 19 cycles on 16x16, 19 instead of 35 on 32x8; 8x32 keeps the whole
pattern), with their standby leakage from the state of the tt run of the whole pattern, so they
run after `<name>-ext-tt` (`reports/rf_short_patterns.md`: clock-to-out, energies and leakage
within 0.2 % of the whole pattern). Then `<name>` (datasheet, spec rows). The slice: layout and sign-off once, then each of its five benches
per view as its own check (`slice-sch-*`, `slice-ext-*`).

### Run policy
No run in a bench or flow has a limit in seconds; every limit is a count.
- **ngspice** (`tools/sim.tcl`): `sim::run` runs a copy of the deck, `<deck>.run.cir` beside it,
  whose `.control` block starts with `stop after N+1`: each analysis (every `tran`, `dc`, `op`,
  also those repeated in a loop) saves at most N points, t = 0 included; one that would save more
  is stopped and `sim::_finish` fails the run ("stopped by its count bound"), never a pass. N is
  `-steps N`, else `sim::steps` of the deck: for a transient `tran tstep tstop 0 ?tmax?`,
  10 x tstop/hmax + 1000 (hmax = tmax, else the smaller of tstep and tstop/50, as ngspice takes
  it; tstop/hmax + 1 is the fewest points a transient can save); for a DC sweep its points exactly;
  1 for `op`; the largest of the deck's analyses. A deck whose bound cannot be computed (a value
  that is a variable, tstart not 0, an analysis of another kind, no `.control` block) is refused,
  and so is `-timeout`. So a run whose step shrinks but stays above ngspice's `delmin` (below it
  ngspice ends the run: "Timestep too small") ends at N points; the Newton iterations of each
  step are bounded by ngspice's `itl4`. `sim-bound` holds the bound at its edges (an RC transient that saves
  P points passes with `-steps P` and fails with `-steps P-1`; a DC sweep of 601 points the same),
  `sim-finish` the judge's message.
  Why 10 and 1000: over the runs of `slice-sch-*`, `bitcell`, `bitcell-snm-crosscheck`,
  `hand-analysis`, `rf-merge`, `rf16x16-sch-tt`, `cosim`, `taf-cosim-counter`,
  `make RF_NAME=rf16x16 rf-bench VIEW=extracted CORNER=tt`, `benches/rf/halfselect.tcl` (rf32x8m2,
  schematic, tt), `benches/rf/stages.tcl` (rf16x16, schematic, tt) and
  `benches/rf/trial_cost.tcl -corner ff -test ws` (362 decks; `tclsh tests/cases/sim/rows.tcl`,
  the code of commit 7913698, 2026-12-18), a transient saved at most 2.32 times tstop/hmax + 1
  points (the co-simulation's run 1, `rfread`, whose digital events add time points), and at
  least 5.5 times fewer points than its bound (the same run); transients of a few points save up to
  19 (the 1 ps `parse` runs of `trial_cost`), which the 1000 covers.
  The bound changes neither results nor CPU: `slice-sch-delay`, `rf16x16-sch-tt` and
  `slice-sch-power` run side by side at commit 1832ce2 (before) and with the code of commit
  7913698 (after), 2026-12-18: the same figures in `build/spec/meas/`, the same ngspice logs but
  for ngspice's progress lines (the same points saved: 646 per delay run, 1598 in the 16x16
  pattern run), CPU 89.0 / 88.8 s, 134.1 / 129.4 s, 3.7 / 3.6 s.
- **Background work** (`tile/tile.tcl`): the tile's KLayout DRC runs beside its LVS and
  `tile::wait` waits for it to end (it was polled for at most 1800 x 1 s).
- **What a check writes**: only what its `out=` declares; no check uses the system's temporary
  folder (`checks-no-tmp`: the command of every check and the scripts it names, after two planted
  cases).

### Run time
The gate's CPU per group of checks (`tclsh tools/gate_cost.tcl -before <output of a gate run>
-out <output of another>`, from the runner's per-step summary), two runs of `CI=true bash .ci/run`
on clean clones side by side on this 8-core machine with 8 jobs and no other simulation running,
2026-12-18: commit 81dd749 (before) and commit 0c0ad88 (after the cheaper proofs of
`reports/gate_cost.md`):

| group | checks before | CPU s before | checks after | CPU s after | after / before |
|---|---:|---:|---:|---:|---:|
| register-file extracted pattern transients | 12 | 3865 | 12 | 2688 | 0.70 |
| register-file schematic transients | 6 | 1161 | 6 | 1214 | 1.05 |
| register-file layouts and sign-off | 4 | 268 | 4 | 332 | 1.24 |
| read-stack planted faults | 5 | 1987 | 9 | 538 | 0.27 |
| CLK just-past cases | 6 | 1549 | 6 | 937 | 0.61 |
| views CLK re-measure | 3 | 828 | 3 | 723 | 0.87 |
| views setup/hold re-measure | 3 | 375 | 3 | 324 | 0.86 |
| other views checks | 53 | 126 | 53 | 109 | 0.87 |
| tile | 7 | 968 | 7 | 953 | 0.98 |
| LEF planted faults | 8 | 386 | 8 | 24 | 0.06 |
| LEF and its limits | 6 | 19 | 6 | 21 | 1.08 |
| co-simulation faults | 3 | 652 | 3 | 147 | 0.22 |
| co-simulation | 8 | 169 | 13 | 162 | 0.96 |
| slice benches and sign-off | 23 | 726 | 23 | 751 | 1.03 |
| bitcell | 9 | 256 | 9 | 272 | 1.06 |
| LVS and DRC at their limits | 23 | 190 | 23 | 183 | 0.96 |
| other planted faults | 44 | 628 | 49 | 628 | 1.00 |
| everything else | 49 | 74 | 56 | 79 | 1.07 |
| **all** | 272 | **14227** | 293 | **10086** | **0.71** |

On 2 cores (`CI=true taskset -c 0,1 bash .ci/run`, clean clone, commit 0c0ad88, 2 jobs): 293 checks, 283 passed, 0 failed, 10 listed misses, **80.1 min** wall (4805 s), 9303 s of CPU (release 1: 2419 s, at least 20.2 min on 2 cores), 2026-12-18 14:13-15:33 UTC; cores 2-7 ran short single-core tests of this work now and then. Over the 60 min asked (`spec/unmet.tsv` U6), under 90.
The records of every run, what each group's change was and the earlier measurements are in
`reports/gate_cost.md`.

### The list of unmet figures, and releases
`spec/unmet.tsv` holds one row per figure or required check that is not met, not in the gate,
skipped or waived, and per row, cell, variant or fault of the requirement not yet built
(columns: id, what, measured, needed, reason, since, check, reach, attempts; the header line is
required). It is read by one reader (`tools/common.tcl` `unmet::read`): a missing list, a list
without its header line or a short row is an error, never an empty list, and fails the gate.
CI prints it whole at the end of every run.
- **Listed misses.** A row whose `check` column names a gate check: that check runs in every gate;
  when it fails with exit 1 (the miss) its log is printed and it does not fail CI; when it passes,
  CI fails until the row leaves the list; any other exit status (it could not judge) fails CI.
  Today among them: U8, U35 and U36, spec row R2 at ss against the drawn read-stack fault of
  rf16x16, rf8x32 and rf32x8m2 (`fault-rf_read_stack_<variant>`: 2.359 / 2.151 / 2.391 ns
  against 2.5 ns, not caught).
- `make release VERSION=r2` tags `cetaf-r2` only when no row is open (and the tree is clean);
  otherwise it names the rows and fails. A row marked `out-of-reach` (analysis in its reason,
  three recorded attempts, each dated and no two alike, its best figure, a number, in `measured`)
  does not block; it is printed with its best figure. Checks: `release-refuses`,
  `release-empty-list`, `release-no-header`, `release-short-row`, `release-missing-list`,
  `release-out-of-reach-3`, `release-out-of-reach-2`, `release-out-of-reach-same`, `-nonum`,
  `-nodate`, `-repeat`.

### Judges that fail on bad input
- The spec report: the worst of several samples in the sense of the row (`<=` the greatest, `>=`
  the least, `==` the farthest from the limit), `vdd` judged on every sample, a reported figure
  measured twice with two values FAILs; an empty measurement file or a line that does not parse
  stops the report (`spec-edges`: each kind of row at its limit and just past it, one corner
  failing per view and side, bad files).
- DRC and LVS reports are read by `tools/signoff.tcl` in every flow (slice, bitcell, register
  files, tile): a truncated or garbled lyrdb, a clean report from a run that exited non-zero, a
  crash in the deck's log, an empty or short Magic DRC file, a netgen report or log without its
  final result, property errors, a pin mismatch or a top `.subckt` line whose ports are not in
  the schematic's order all fail (`signoff-judges`, on fixtures from
  real runs under `tests/fixtures/signoff/`; the pin order on netlists the test writes: ports
  exchanged, missing or added, a netlist missing, empty, not SPICE or cut short).
- Every min/max that is judged, reported or written to Liberty is a small proc with a test on
  unequal inputs in both orders (`worst-rf`, `worst-blocks`, `worst-flow`: hand analysis, TAF, tile).
- The runner: each check declares what it writes (`out=`); two checks naming one path, or one
  inside the other's folder, stop the gate before it starts (`runner-check`, with the unmet list
  missing or garbled, a list generator that errors, and listed misses).
- `tools/check_paths.sh` fails on a folder that does not exist (`paths-missing-folder`).
- The LEF-vs-GDS check at its limits, on copies of every variant's committed LEF against the
  gate's GDS (`lef-limits-<variant>`, `tests/cases/lef/limits.tcl`): the LEF as committed and a
  pin stub of exactly the minimum area (0.20 x 0.720 um = 0.144 um2) pass; one pin 0.005 um off its
  track, a stub of 0.143 um2, `SIZE` one grid step wider or narrower than the boundary, a 1 um
  hole in the Metal1 OBS, a LEF without `END <macro>`/`END LIBRARY` each fail with the check's
  own line. A Liberty cut short fails OpenSTA's read (`fault-views-<variant>-cut`).
- `cell_leakage_power` against the standby DC point that the gate's own extracted pattern run
  ends with (spec row R3's run, another stored word), per corner and variant with views, 10 %
  (`views-<variant>-leak-<corner>`, `benches/rf/leak_check.tcl`): the committed files lie 0.6-3.3 %
  below it (the gate's runs of commit ba6a17a, 2026-12-18); copies 10.1 % off on either side fail,
  9.9 % off pass, and a Liberty without the entry or a missing run fails
  (`views-<variant>-leak-edges`).
- The clock-to-out at the slow Liberty's own minimum period (spec row R2 and the Liberty's
  CLK->DOUT tables, `benches/rf/period_arc_check.tcl`): per variant with views, one whole transient
  of the worst pattern of the extracted block at the ss `minimum_period` (the deck of the
  characterisation's own period trial, `views-<variant>-period-arc-run`); every read whose DOUT bit
  changes gives an edge: the latest 50 % crossing after CLK's 50 % point, rising and falling apart,
  and the time between the Liberty's slew thresholds (20-80 %). `views-period-arc` judges every
  variant's record: the pattern works there, the latest clock-to-out is at most 2.5 ns, and
  `cell_rise`/`cell_fall` and `rise_transition`/`fall_transition`, interpolated at the trials' CLK
  transition (0.12 ns) and DOUT load (0.01 pF), lie within 5 % of the latest edge and the largest
  transition (a DOUT bit that dips through VDD/2 and returns counts by its last crossing, as in the
  characterisation's trials). At the re-derived minimum periods it passes on all three variants:
  the latest rising edge is 2.3168 ns (rf16x16, at 3.3555 ns), 2.1659 ns (rf8x32, 3.4961 ns) and
  2.3491 ns (rf32x8m2, 3.5781 ns), against `cell_rise` 2.2240, 2.0627 and 2.2411 ns; the largest
  rising transition is 0.1315, 0.1304 and 0.1291 ns against 0.1259, 0.1271 and 0.1277 ns; the falling
  figures agree within 0.8 % (`tclsh benches/rf/period_arc_check.tcl -params ... -corner ss`, code of
  commit 1102007 with the new Liberty files, 2026-12-19; 225-245 s of CPU per variant). The judgement fails on a copy whose `cell_rise` at that point is
  0.9 x the measured edge (`views-<variant>-period-arc-cell-rise`) and the bench on a copy of the
  rf16x16 slow Liberty whose minimum period is 5 % short (56 bit errors at 3.1877 ns,
  `views-period-arc-short`); the worst-value rule (the largest of unequal inputs in either order),
  each term at 4.9 % / 5.1 % and a Liberty without a threshold, the minimum period or a table are
  tried on made-up inputs (`views-period-arc-cases`). Why the edge was late at the former
  minimum period (the read address latched late, the output latch closing on a fixed delay): `reports/rf_clk_period.md`, U44.
- The input pin capacitance (rise and fall of DIN[0], WE, WADDR[0], RE, RADDR[0] and CLK) against
  a short bench of its own on the extracted netlist, per corner and variant with views, 5 %
  (`views-<variant>-cap-<corner>`, `benches/rf/cap_check.tcl`: 100 ps edges, the charge over the
  edge and 0.7 ns after it / VDD, CLK measured last). A data pin's window in which a latch clock of
  the block moves by more than 2 % of VDD cannot be judged: with CLK first, the write-data latches
  reopening after the CLK pulse had put DIN[0]'s rising figure 7-45 % off (`reports/rf_pin_cap.md`).
  Copies 5.1 % off on either side fail, 4.9 % off pass, and a missing record, a record of another
  corner and a window with a moving latch clock cannot be judged (`views-<variant>-cap-edges`).

### LVS and DRC at their limits
Every signed-off design (slice, bitcell, bitcell 4x4, every variant, the tile's LVS) has damaged
copies made by a test from its own sign-off outputs (`tests/cases/limits/`, README there; the
device, ports and fingers of each design fixed in `lvs_damage.tsv`):
- LVS (`lvs-limits-<design>`, the design's own LVS step on copies of its netlists, the layout's
  extracted netlist reused): one device W x 1.011, W x 0.989, L x 1.011 and L x 0.989 fail on a
  property error naming that device; W x 1.009 and L x 1.009 pass (the kit's netgen tolerance is
  1 %); two ports
  swapped on a leaf's `.subckt` line (the slice and the bitcell, without a sub-cell: on the top's)
  fail; two ports of the top `.subckt` line exchanged fail on the pin order alone (netgen matches
  top pins by name and passes them; every flow's LVS also compares the order of the top's ports
  in the layout netlist with the schematic's, `so::pin_order` of `tools/signoff.tcl`); a
  schematic missing, cut in half or not SPICE, and a layout netlist cut in half, fail.
- One finger W x 1.011 (`lvs-finger-<design>`): netgen merges parallel devices before it compares,
  so LVS passes it on every design that has fingers or parallel units: listed misses U26-U31.
- DRC (`drc-cuts-<design>`): in a copy of the GDS, per cut layer used (Cont, Via1, Via2, Via3),
  two cuts one grid step (0.005 um) inside the kit's spacing rule and two at the rule; one kit-deck
  run must give exactly one Cnt.b / V1.b / V2.b / V3.b item each, at the failing pair, and nothing
  else. The tile's DRC is not tried this way (its deck run is on the whole routed tile).

### Planted faults
A planted fault is a **patch** (`tests/faults/<name>.patch`, a deliberate test bug whose first
lines say what it breaks and which check must catch it), never a switch in the product.
`tests/faults/faults.tsv` lists every one with its design, the command run and the verdict line
of the check that must catch it. `tclsh tests/faults/run.tcl NAME` copies the tracked files into
`build/faults/NAME/`, applies the patch there, runs the command with that copy's own `build/`,
and passes only if the command fails **and** prints that verdict; a patch that does not apply
or changes nothing, a crash, a pass or another check's failure is reported as "NOT caught" and
fails. A listed miss (a fault named by a row of the unmet list) can be one thing only, the faulty
copy passing its check (exit 1); a patch that no longer applies, a crash or a failure without the
check's verdict (exit 3) fails the gate (`faults-listed-miss`). So each row's command is its one
check: R2 alone (`tools/spec_report.tcl -only "R2 extracted ss"`), the modulator's bit-exact or
spectrum check alone (`taf/dsm_check.tcl -checks`). One faulty run serves every verdict that needs it: a row whose patch column is
`prep:<run>` judges a faulty run of `tests/faults/preps.tsv`, made once by the gate's check
`faultprep-<run>` (`run.tcl -prep <run>`: the tree copied, the patch applied, the run's command,
which must complete) and copied, never written, for each row (the read stack halved: one faulty
layout, LVS and extraction and one ss transient per variant, read by R2 and, on rf16x16, by the
slow Liberty's re-measure). A row's `after` column names gate checks it starts after; its
command may read what they built from `$GATE_BUILD` (read only): the LEF faults run the patched
writer on the block the gate laid out, the co-simulation faults use the gate's extracted
netlists. The gate runs every row (`fault-<name>`, `tests/checks/faults.gen.tcl`) and the runner's
self-tests (`faults-selftest_*`, `tests/cases/faults/`); `faults-readme` holds this table to
the list:

<!-- begin: table of tests/faults/faults.tsv (tests/faults/table.tcl -write README.md) -->
| planted fault | design | the patch breaks | caught by | gate check |
|---|---|---|---|---|
| `slice_short_l` (`tests/faults/slice_short_l.patch`) | slice | the first current-source unit of half cell H is drawn with 0.8 x its L (schematic and layout), which unbalances the two half cells' currents. | spec row S2 (current mismatch), schematic, tt | `fault-slice_short_l` |
| `slice_no_guard` (`tests/faults/slice_no_guard.patch`) | slice | the guard ring around the current-source pair is left out of the slice layout. | the slice's layout rule check (guard ring) | `fault-slice_no_guard` |
| `slice_no_dummy` (`tests/faults/slice_no_dummy.patch`) | slice | the first dummy device of the current-source row is left out (schematic and layout alike, so LVS still matches): the row's end unit loses its dummy neighbour. | the slice's layout rule check (dummies) | `fault-slice_no_dummy` |
| `slice_lvs_size` (`tests/faults/slice_lvs_size.patch`) | slice | the switch msp_H is drawn 25 % narrower in the layout than in the schematic. | netgen LVS of the slice (device sizes) | `fault-slice_lvs_size` |
| `slice_lvs_short` (`tests/faults/slice_lvs_short.patch`) | slice | the outputs OUTP_H and OUTN_H are shorted in the layout by a metal4 jumper. | netgen LVS of the slice (connectivity) | `fault-slice_lvs_short` |
| `slice_cut_space` (`tests/faults/slice_cut_space.patch`) | slice | two via1 cuts are drawn 0.1 um apart on the slice's GND rail (the kit's rule V1.b asks 0.22 um). | the kit's KLayout DRC deck (rule V1.b) | `fault-slice_cut_space` |
| `slice_supply_r` (`tests/faults/slice_supply_r.patch`) | slice | the slice power deck (benches/slice/power.tcl) feeds the slice's VDD pin through a 50 ohm resistance from the supply source (RSUP), so the slice runs below the corner's supply whenever it draws current. | spec row S1 (supply at the slice's VDD pin, measured in the deck), schematic, tt | `fault-slice_supply_r` |
| `bitcell_rbl_open` (`tests/faults/bitcell_rbl_open.patch`) | bitcell | the 4x4 tile gets, at row 1, column 2, a second master whose read-bitline Metal2 is cut between the read-stack drain and the top edge; the cell master itself is unchanged. | netgen LVS of the 4x4 tile (the cell master alone matches) | `fault-bitcell_rbl_open` |
| `bitcell_supply_r` (`tests/faults/bitcell_supply_r.patch`) | bitcell | the bitcell write-margin deck (benches/bitcell/write_margin.tcl) feeds the cell's VDD pin through a 1 kohm resistance from the supply source (RSUP), so the cell sits below the corner's supply while its pull-up fights the write. | spec row B1 (supply at the cell's VDD pin, measured in the deck), schematic, tt | `fault-bitcell_supply_r` |
| `rf_wwl_strap_rf32x8m2` (`tests/faults/bitcell_wwl_strap.patch`) | rf32x8m2 | the bank masters of a column-muxed block (rf_bitcell_w1, ..., in the block rf32x8m2_bitcell_w1) are drawn with the bank-0 write-word-line strap, so in rf32x8m2 every cell of a row hangs on bank 0's write word line and bank 1's word lines drive nothing (a write to bank 0 would also write bank 1). | netgen LVS of the rf32x8m2 block (the bank master alone matches) | `fault-rf_wwl_strap_rf32x8m2` |
| `rf_read_stack_rf16x16` (`tests/faults/rf_read_stack.patch`, judged on the faulty run `faultprep-read_stack_rf16x16`) | rf16x16 | the register-file generator (cells/rf/params.tcl) gives every cell's read stack (the two nmos of the decoupled read port, rg and ra) half the width of its read drive: 0.15 um at drive 1, 0.30 um at drive 2. The layout draws it so and the schematic says so, so the block passes DRC and LVS; the read bit line discharges more slowly. | spec row R2 (clock-to-out), extracted, ss | `fault-rf_read_stack_rf16x16` |
| `rf_rbl_open_rf16x16` (`tests/faults/rf_rbl_open.patch`) | rf16x16 | the register-file layout (cells/rf/layout.tcl) leaves out the Metal3 line that joins read bit line 0 at the array edge to its column's precharge and sense circuit: the cells of column 0 hang on an open read bit line. The schematic is unchanged. | netgen LVS of the block | `fault-rf_rbl_open_rf16x16` |
| `rf_wbl_swap_rf16x16` (`tests/faults/rf_wbl_swap.patch`) | rf16x16 | the register-file schematic (cells/rf/netlist.tcl) connects the write driver of bit 0 to its write bit lines the wrong way round (WBL and WBLB exchanged), so every write stores bit 0 inverted (in every bank of a column-muxed block: the pair is shared by the bit's columns). | the transistor-level pattern test (schematic, tt), bit 0 only | `fault-rf_wbl_swap_rf16x16` |
| `rf_supply_r_rf16x16` (`tests/faults/rf_supply_r.patch`) | rf16x16 | the register-file bench deck (benches/rf/lib.tcl rfb::deck) feeds the block's VDD pin through a 2 ohm resistance from the supply source, so the block runs below the corner's supply whenever it draws current. | spec row R1 (supply at the block's VDD pin, measured in the deck), schematic, tt | `fault-rf_supply_r_rf16x16` |
| `lef_pin_moved_rf16x16` (`tests/faults/lef_pin_moved.patch`) | rf16x16 | the LEF writer (cells/rf/lef.tcl) moves DIN[0]'s pin shapes 0.84 um (two tracks) to the right, off its label; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on a label of its net) | `fault-lef_pin_moved_rf16x16` |
| `lef_pin_offgrid_rf16x16` (`tests/faults/lef_pin_offgrid.patch`) | rf16x16 | the LEF writer (cells/rf/lef.tcl) moves DOUT[0]'s pin shapes 0.005 um (one manufacturing-grid step) to the right, off its track; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on the track grid) | `fault-lef_pin_offgrid_rf16x16` |
| `rf_read_stack_rf8x32` (`tests/faults/rf_read_stack.patch`, judged on the faulty run `faultprep-read_stack_rf8x32`) | rf8x32 | the register-file generator (cells/rf/params.tcl) gives every cell's read stack (the two nmos of the decoupled read port, rg and ra) half the width of its read drive: 0.15 um at drive 1, 0.30 um at drive 2. The layout draws it so and the schematic says so, so the block passes DRC and LVS; the read bit line discharges more slowly. | spec row R2 (clock-to-out), extracted, ss | `fault-rf_read_stack_rf8x32` |
| `rf_rbl_open_rf8x32` (`tests/faults/rf_rbl_open.patch`) | rf8x32 | the register-file layout (cells/rf/layout.tcl) leaves out the Metal3 line that joins read bit line 0 at the array edge to its column's precharge and sense circuit: the cells of column 0 hang on an open read bit line. The schematic is unchanged. | netgen LVS of the block | `fault-rf_rbl_open_rf8x32` |
| `rf_wbl_swap_rf8x32` (`tests/faults/rf_wbl_swap.patch`) | rf8x32 | the register-file schematic (cells/rf/netlist.tcl) connects the write driver of bit 0 to its write bit lines the wrong way round (WBL and WBLB exchanged), so every write stores bit 0 inverted (in every bank of a column-muxed block: the pair is shared by the bit's columns). | the transistor-level pattern test (schematic, tt), bit 0 only | `fault-rf_wbl_swap_rf8x32` |
| `rf_supply_r_rf8x32` (`tests/faults/rf_supply_r.patch`) | rf8x32 | the register-file bench deck (benches/rf/lib.tcl rfb::deck) feeds the block's VDD pin through a 2 ohm resistance from the supply source, so the block runs below the corner's supply whenever it draws current. | spec row R1 (supply at the block's VDD pin, measured in the deck), schematic, tt | `fault-rf_supply_r_rf8x32` |
| `lef_pin_moved_rf8x32` (`tests/faults/lef_pin_moved.patch`) | rf8x32 | the LEF writer (cells/rf/lef.tcl) moves DIN[0]'s pin shapes 0.84 um (two tracks) to the right, off its label; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on a label of its net) | `fault-lef_pin_moved_rf8x32` |
| `lef_pin_offgrid_rf8x32` (`tests/faults/lef_pin_offgrid.patch`) | rf8x32 | the LEF writer (cells/rf/lef.tcl) moves DOUT[0]'s pin shapes 0.005 um (one manufacturing-grid step) to the right, off its track; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on the track grid) | `fault-lef_pin_offgrid_rf8x32` |
| `rf_read_stack_rf32x8d2` (`tests/faults/rf_read_stack.patch`, judged on the faulty run `faultprep-read_stack_rf32x8d2`) | rf32x8d2 | the register-file generator (cells/rf/params.tcl) gives every cell's read stack (the two nmos of the decoupled read port, rg and ra) half the width of its read drive: 0.15 um at drive 1, 0.30 um at drive 2. The layout draws it so and the schematic says so, so the block passes DRC and LVS; the read bit line discharges more slowly. | spec row R2 (clock-to-out), extracted, ss | `fault-rf_read_stack_rf32x8d2` |
| `rf_rbl_open_rf32x8d2` (`tests/faults/rf_rbl_open.patch`) | rf32x8d2 | the register-file layout (cells/rf/layout.tcl) leaves out the Metal3 line that joins read bit line 0 at the array edge to its column's precharge and sense circuit: the cells of column 0 hang on an open read bit line. The schematic is unchanged. | netgen LVS of the block | `fault-rf_rbl_open_rf32x8d2` |
| `rf_wbl_swap_rf32x8d2` (`tests/faults/rf_wbl_swap.patch`) | rf32x8d2 | the register-file schematic (cells/rf/netlist.tcl) connects the write driver of bit 0 to its write bit lines the wrong way round (WBL and WBLB exchanged), so every write stores bit 0 inverted (in every bank of a column-muxed block: the pair is shared by the bit's columns). | the transistor-level pattern test (schematic, tt), bit 0 only | `fault-rf_wbl_swap_rf32x8d2` |
| `rf_supply_r_rf32x8d2` (`tests/faults/rf_supply_r.patch`) | rf32x8d2 | the register-file bench deck (benches/rf/lib.tcl rfb::deck) feeds the block's VDD pin through a 2 ohm resistance from the supply source, so the block runs below the corner's supply whenever it draws current. | spec row R1 (supply at the block's VDD pin, measured in the deck), schematic, tt | `fault-rf_supply_r_rf32x8d2` |
| `lef_pin_moved_rf32x8d2` (`tests/faults/lef_pin_moved.patch`) | rf32x8d2 | the LEF writer (cells/rf/lef.tcl) moves DIN[0]'s pin shapes 0.84 um (two tracks) to the right, off its label; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on a label of its net) | `fault-lef_pin_moved_rf32x8d2` |
| `lef_pin_offgrid_rf32x8d2` (`tests/faults/lef_pin_offgrid.patch`) | rf32x8d2 | the LEF writer (cells/rf/lef.tcl) moves DOUT[0]'s pin shapes 0.005 um (one manufacturing-grid step) to the right, off its track; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on the track grid) | `fault-lef_pin_offgrid_rf32x8d2` |
| `rf_read_stack_rf32x8m2` (`tests/faults/rf_read_stack.patch`, judged on the faulty run `faultprep-read_stack_rf32x8m2`) | rf32x8m2 | the register-file generator (cells/rf/params.tcl) gives every cell's read stack (the two nmos of the decoupled read port, rg and ra) half the width of its read drive: 0.15 um at drive 1, 0.30 um at drive 2. The layout draws it so and the schematic says so, so the block passes DRC and LVS; the read bit line discharges more slowly. | spec row R2 (clock-to-out), extracted, ss | `fault-rf_read_stack_rf32x8m2` |
| `rf_rbl_open_rf32x8m2` (`tests/faults/rf_rbl_open.patch`) | rf32x8m2 | the register-file layout (cells/rf/layout.tcl) leaves out the Metal3 line that joins read bit line 0 at the array edge to its column's precharge and sense circuit: the cells of column 0 hang on an open read bit line. The schematic is unchanged. | netgen LVS of the block | `fault-rf_rbl_open_rf32x8m2` |
| `rf_wbl_swap_rf32x8m2` (`tests/faults/rf_wbl_swap.patch`) | rf32x8m2 | the register-file schematic (cells/rf/netlist.tcl) connects the write driver of bit 0 to its write bit lines the wrong way round (WBL and WBLB exchanged), so every write stores bit 0 inverted (in every bank of a column-muxed block: the pair is shared by the bit's columns). | the transistor-level pattern test (schematic, tt), bit 0 only | `fault-rf_wbl_swap_rf32x8m2` |
| `rf_supply_r_rf32x8m2` (`tests/faults/rf_supply_r.patch`) | rf32x8m2 | the register-file bench deck (benches/rf/lib.tcl rfb::deck) feeds the block's VDD pin through a 2 ohm resistance from the supply source, so the block runs below the corner's supply whenever it draws current. | spec row R1 (supply at the block's VDD pin, measured in the deck), schematic, tt | `fault-rf_supply_r_rf32x8m2` |
| `lef_pin_moved_rf32x8m2` (`tests/faults/lef_pin_moved.patch`) | rf32x8m2 | the LEF writer (cells/rf/lef.tcl) moves DIN[0]'s pin shapes 0.84 um (two tracks) to the right, off its label; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on a label of its net) | `fault-lef_pin_moved_rf32x8m2` |
| `lef_pin_offgrid_rf32x8m2` (`tests/faults/lef_pin_offgrid.patch`) | rf32x8m2 | the LEF writer (cells/rf/lef.tcl) moves DOUT[0]'s pin shapes 0.005 um (one manufacturing-grid step) to the right, off its track; the layout and its GDS are unchanged. | the LEF-vs-GDS check (pin on the track grid) | `fault-lef_pin_offgrid_rf32x8m2` |
| `rf_read_stack_lib_rf16x16` (`tests/faults/rf_read_stack.patch`, judged on the faulty run `faultprep-read_stack_rf16x16`) | rf16x16 | the register-file generator (cells/rf/params.tcl) gives every cell's read stack (the two nmos of the decoupled read port, rg and ra) half the width of its read drive: 0.15 um at drive 1, 0.30 um at drive 2. The layout draws it so and the schematic says so, so the block passes DRC and LVS; the read bit line discharges more slowly. | the CI re-measure of the committed slow Liberty (lib_check, 5 %) | `fault-rf_read_stack_lib_rf16x16` |
| `rf_read_stack_lib_rf8x32` (`tests/faults/rf_read_stack.patch`, judged on the faulty run `faultprep-read_stack_rf8x32`) | rf8x32 | the register-file generator (cells/rf/params.tcl) gives every cell's read stack (the two nmos of the decoupled read port, rg and ra) half the width of its read drive: 0.15 um at drive 1, 0.30 um at drive 2. The layout draws it so and the schematic says so, so the block passes DRC and LVS; the read bit line discharges more slowly. | the CI re-measure of the committed slow Liberty (lib_check, 5 %) | `fault-rf_read_stack_lib_rf8x32` |
| `rf_read_stack_lib_rf32x8m2` (`tests/faults/rf_read_stack.patch`, judged on the faulty run `faultprep-read_stack_rf32x8m2`) | rf32x8m2 | the register-file generator (cells/rf/params.tcl) gives every cell's read stack (the two nmos of the decoupled read port, rg and ra) half the width of its read drive: 0.15 um at drive 1, 0.30 um at drive 2. The layout draws it so and the schematic says so, so the block passes DRC and LVS; the read bit line discharges more slowly. | the CI re-measure of the committed slow Liberty (lib_check, 5 %) | `fault-rf_read_stack_lib_rf32x8m2` |
| `tile_pin_offgrid` (`tests/faults/tile_pin_offgrid.patch`) | tile | in the committed LEF of rf16x16 (channel A, instance u_rf of the tile), the pin DOUT[0] is moved 0.005 um (one manufacturing-grid step) to the right: both its Metal4 shapes, so the centre of the pin is at x = 25.205 um of the macro instead of 25.200 um, off the Metal4 track grid (pitch 0.42 um) on which the macro's origin puts every other pin. The macro is placed as before (its origin on the pin grid the LEF states). | the tile's pin-grid criterion (tile/check.tcl) on the tile's floor plan | `fault-tile_pin_offgrid` |
| `tile_open_pin` (`tests/faults/tile_open_pin.patch`) | tile | in the tile's RTL, the output DOUT[1] of channel A's macro (instance u_rf) drives a wire that nothing reads, instead of bit 1 of the channel's read data (which is then driven by nothing): the macro pin DOUT[1] is left unconnected in the tile (after synthesis it is the only end of its net dout1_open). | the tile's connected criterion (tile/check.tcl) on the tile's floor plan | `fault-tile_open_pin` |
| `tile_rtl_tco` (`tests/faults/tile_rtl_tco.patch`) | tile | the RTL bench of the tile runs the behavioural macro of both channels with a clock-to-out of 5.2 ns, longer than the 5 ns clock period, instead of the one read from each macro's slow Liberty: DOUT of a read changes 0.2 ns after the next rising edge, the edge at which the tile's logic captures it. | the tile's RTL check (streams) | `fault-tile_rtl_tco` |
| `tile_lib_slow_tco` (`tests/faults/tile_lib_slow_tco.patch`) | tile | in the committed slow Liberty of rf16x16 (channel A, instance u_rf of the tile), every entry of the cell_rise table of the CLK->DOUT arc is 3.0 ns larger (5.1126 to 5.7298 ns instead of 2.1126 to 2.7298 ns): a rising DOUT comes later than the 5 ns clock period after the CLK edge, at every CLK slew and load of the table (cell_fall is unchanged). The tile is not routed again: the timing is read on the gate's routed tile with this Liberty. | the tile's macro-timing criterion (tile/check.tcl) at the slow corner, on the gate's routed tile (tests/cases/tile/sta.tcl, OpenSTA only) | `fault-tile_lib_slow_tco` |
| `tile_undriven_din` (`tests/faults/tile_undriven_din.patch`) | tile | in the tile's RTL, the input DIN[1] of channel A's macro (instance u_rf) is connected to a wire that nothing drives (din1_open), instead of bit 1 of the channel's write data: every write of u_rf would store an undefined bit 1. Synthesis ties the undriven wire low (a sg13g2_tielo cell), so after synthesis the pin has a driver (a tie cell) and the channel's bit 1 of write data goes nowhere. | the tile's macro-timing criterion (tile/check.tcl) at the slow corner, on the tile's floor plan (tests/cases/tile/floorplan.tcl: STA without parasitics) | `fault-tile_undriven_din` |
| `taf_pattern_flip` (`tests/faults/taf_pattern_flip.patch`) | taf | the committed tri-level TAF pattern of case default (tests/cases/taf/default.tri.hex) gets TAF_H slot 21 (bit 85 of word 0) set, where the generator leaves it clear: tap 2 of TAF_H (slots 16-23) reads 11100100 instead of one run of ones from the tap start, 11100000. | the pattern check (file properties: tap 2 of TAF_H, case default) | `fault-taf_pattern_flip` |
| `taf_loader_flip` (`tests/faults/taf_loader_flip.patch`) | taf | the loader (taf/loader.tcl, loader::place) inverts bit 3 of register-file word 5 after the address map, in every organisation that uses more than 5 words; on rf16x16 that bit holds TAF_H slot 19 of pattern word 0. | the loader check (round trip of case default on rf16x16 names the slot) | `fault-taf_loader_flip` |
| `taf_rtl_a` (`tests/faults/taf_rtl_a1.patch`) | taf | the modulator RTL (rtl/dsm_ef.v) gives its two shift-and-add multipliers A+1 instead of the programmed A (one LSB of a = A/2^F), in every mode that uses a (bp, dblp, dbhp). | the modulator check, RTL against the model bit for bit (mode bp2) | `fault-taf_rtl_a` |
| `taf_notch_a6` (`tests/faults/taf_rtl_a6.patch`) | taf | the modulator RTL (rtl/dsm_ef.v) gives its two shift-and-add multipliers A+6 instead of the programmed A, in every mode that uses a (bp, dblp, dbhp): the notch of 1 + a z^-1 + z^-2 moves away from where eq. (1) puts it for the programmed A. | the modulator check, output spectrum against eq. (1) (mode bp2) | `fault-taf_notch_a6` |
| `taf_notch_a1` (`tests/faults/taf_rtl_a1.patch`) | taf | the modulator RTL (rtl/dsm_ef.v) gives its two shift-and-add multipliers A+1 instead of the programmed A (one LSB of a = A/2^F), in every mode that uses a (bp, dblp, dbhp). | the modulator check, output spectrum against eq. (1) (mode bp2) | `fault-taf_notch_a1` |
| `taf_nolib` (`tests/faults/taf_nolib.patch`) | taf | the d_cosim smoke deck written by taf/cosim.tcl names the library ./lib<top>.so, which nothing builds, instead of the ./<top>.so that Verilator/vlnggen made: ngspice cannot load the design. | the d_cosim smoke run (the library fails to load) | `fault-taf_nolib` |
| `cosim_flip` (`tests/faults/cosim_flip.patch`) | cosim | the co-simulation's first run (benches/cosim/rfread.tcl) drives the write data of register-file word 5 with bit 5 inverted: TAF_H slot 21 of the stored pattern is written inverted into the extracted rf16x16 (the pattern files are unchanged, so the expected bits are the stored ones), and the second run plays the captured, wrong bit. | the co-simulation's symbol check (short form, tt; run 2 as many steps as signature.tcl -needed gives), mismatches exactly at the predicted steps (tests/cases/cosim/signature.tcl) | `fault-cosim_flip` |
| `cosim_selswap` (`tests/faults/cosim_selswap.patch`) | cosim | the RTL of the two 64-to-1 muxes (rtl/taf_muxpair.v) exchanges select lines 1 and 2 at both muxes: at counter position s they give the slot whose index is s with bits 1 and 2 exchanged, for TAF_H and TAF_L alike. | the co-simulation's symbol check (short form, tt; run 2 as many steps as signature.tcl -needed gives), mismatches exactly at the predicted steps (tests/cases/cosim/signature.tcl) | `fault-cosim_selswap` |
| `cosim_latchswap` (`tests/faults/cosim_latchswap.patch`) | cosim | the co-simulation's second run (benches/cosim/datapath.tcl) connects the I slice's mixing-latch inputs the wrong way round: its TAF_H is driven by the datapath's output li and its TAF_L by hi. The tri-level symbol h + l - 1 does not change; each half cell carries the other half's bit at every step where h and l differ. | the co-simulation's symbol check (short form, tt, half cells; run 2 as many steps as signature.tcl -needed gives), mismatches exactly at the predicted steps (tests/cases/cosim/signature.tcl) | `fault-cosim_latchswap` |
| `clk_arc_earliest` (`tests/faults/clk_arc_earliest.patch`) | views | the arc term of the minimum-period and pulse-width trials (benches/rf/timing.tcl tm::arc_figures) takes the EARLIEST DOUT edge of a direction as its clock-to-out instead of the latest (min for max), so a trial whose slowest read is late would still pass. | the arc cases of the minimum-period and pulse-width trials (tests/cases/views/clk_cases.tcl) | `fault-clk_arc_earliest` |
| `clk_arc_sense` (`tests/faults/clk_arc_sense.patch`) | views | the arc term of the minimum-period and pulse-width trials (benches/rf/timing.tcl tm::arc_judge) fails a figure more than 5 % BELOW the Liberty's instead of one more than 5 % above (the sense of the limit swapped), so arcs that grew past the Liberty's pass. | the arc cases of the minimum-period and pulse-width trials (tests/cases/views/clk_cases.tcl) | `fault-clk_arc_sense` |
<!-- end: table of tests/faults/faults.tsv -->

Every fault of the register-file family runs on **every listed variant**, one row per variant
(`faults-every-variant`, `tests/faults/variants_check.tcl`: the read stack halved, the read bit
line opened, the write bit lines swapped, the two LEF pins, and the mux-2 word-line strap on the
column-muxed variant). Where a variant's design has margin the check does not catch its fault:
the row stays in the gate as a listed miss with its figure (the read stack halved on rf16x16,
rf8x32 and rf32x8m2: R2 at ss 2.359 / 2.151 / 2.391 ns against 2.5 ns, U8, U35, U36; rf32x8d2,
32 rows on a read bit line, is caught at 2.853 ns; on rf16x16 the CI re-measure of the committed
slow Liberty catches it, `rf_read_stack_lib_rf16x16`). The co-simulation's faults are caught only
when the mismatches fall exactly where a signature computed on the test side says
(`tests/cases/cosim/signature.tcl`: the model fed with the faulty pattern, select mapping or half
cells; `cosim-signature-*` show that a moved, another fault's or an empty mismatch list is "not
caught"). The modulator coefficient one step off (A+1) is caught bit for bit (`taf_rtl_a`) but not
by the short form's spectrum check (`taf_notch_a1`, a listed miss, U38); A+6 is its catching case.

The faults below are damaged inputs (a copy of a view or a table under `build/`, written by a
script under `tests/`) or wrong input files, each passing only if the intended check catches it
with its own verdict.

| planted fault | how it is applied | caught by | check |
|---|---|---|---|
| block LVS ignoring device sizes | the 16x16 layout against a halved-stack schematic | netgen property errors (netgen 1.5.321 never prints "Property errors were found": the old test passed them) | `frs-rf-lvs-sizes` |
| a wrong figure in the drive table, each variant | `tests/cases/rf/drive_damage.tcl`: a copy of `spec/drive.tsv` with the variant's figure at its measured ss clock-to-out x 1.06 or x 0.94 | the drive check (5 % against the measurement) names that variant | `drive-wrong-<variant>-high`, `-low` |
| a Liberty table one row short; a specparam 50 ps off; a model writing bit 0 inverted; the compared `cell_rise` 10 % off the measurement; the re-measured constraint moved past its trials, each variant with views | `tests/cases/views/damage.tcl` (a damaged copy of the committed view) | OpenSTA's read; the specify check; the model check (Icarus and Verilator); the Liberty re-measure's judgement (`tests/cases/views/lib_judge.tcl` on the gate's own record) | `fault-views-<variant>-rows`, `-specparam`, `-wbit0`, `-cell-rise`, `-constraint` |
| an unmet row in the release list | `tests/cases/release/one_row.tsv` | `make release` refuses and names it | `release-refuses` |
| an absolute path in a committed report | `tests/cases/paths/abs.md` | `tools/check_paths.sh` | `fault-absolute-path` |
| wrong sizes in the hand analysis, bad parameters | see `tests/checks/*.list` | their own checks | `fault-hand-*`, `param-error`, `taf-badparam`, `cosim-param-error` |

## Tree

See `docs/conventions.md`.
