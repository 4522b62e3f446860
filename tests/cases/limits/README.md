# tests/cases/limits -- LVS and DRC tried at their limits

Every design that is signed off (`designs.tsv`: the slice, the bitcell and its 4x4 tile, every
variant of `spec/variants.tsv`, and the tile's LVS) gets a fixed list of damaged copies. Each
copy is made by a test from the design's own sign-off outputs, in a folder of its own under
`build/limits/<design>/`; the product's generators and flows have no switch for any of it.

The designs are listed in `designs.tsv` (design, flow, top cell, signed-off GDS, the
gate check that builds it); `tests/checks/limits.gen.tcl` prints their checks
(`lvs-limits-<design>`, `lvs-finger-<design>`, `drc-cuts-<design>`, each after that
check, and `lvs-limits-inputs`, `drc-cuts-inputs`). The tile's DRC is not tried here:
its kit deck run is the tile check's own, on the whole routed tile.

## LVS (`lvs_limits.tcl`, `lvs_damage.tsv`)

The kit's netgen set-up (`ihp-sg13g2_setup.tcl`) compares W and L of `sg13_lv_nmos` and
`sg13_lv_pmos` with a relative tolerance of 1 % and merges parallel devices first
(`parallel {w add}`). Each copy holds the layout netlist that the design's sign-off extracted
(not extracted again) and a copy of its schematic netlist(s) with one damage; the design's own
LVS step compares them (`cells/slice/flow.tcl lvs`, `cells/bitcell/flow.tcl compare`,
`cells/rf/flow.tcl lvs`, `tile/lvs_compare.tcl`, all judged by `so::lvs_verdict` of
`tools/signoff.tcl`: netgen's verdict, `so::netgen_verdict`, and the pin order, `so::pin_order`).

**Pin order.** netgen matches the top cell's pins by name: a schematic whose top `.subckt`
line has two ports exchanged passes it (netgen's report: "Circuits match uniquely."), though
anything that calls the cell by position (a bench, a parent netlist, the extracted view in place
of the schematic) is then wired differently. Every flow's LVS therefore also requires the layout
netlist's top `.subckt` line to list the schematic's ports in the schematic's order
(`so::pin_order`; a netlist missing, empty, not SPICE, without the top cell, with it twice or cut
before its `.ends` fails). The layouts number their ports so: the slice (`cells/slice/layout.tcl`,
the order of `slice::pins`), the bitcell and its bank masters (`cells/bitcell/magic.tcl`, the
order of the schematic's `.subckt` line), the register files (`cells/rf/magic.tcl`, already), the
4x4 tile (already). The tile's GDS holds no pin order: its extraction (`tile/extract.tcl`) numbers
the top's ports from the schematic (`tile_sch.cdl`, Magic's `readspice`), so there the check
catches a schematic that changes after the extraction (as in the damaged copies below), nothing
in the layout itself. `lvs_damage.tsv` fixes, per design, which device, which leaf's ports
and which fingers, with the reason for the choice.

| case | damage | must |
|---|---|---|
| `w_up`, `w_down` | the table's device, W x 1.011, W x 0.989 | fail on a property error that names that device, `w`, delta 1.0-1.2 % |
| `l_up`, `l_down` | the same device, L x 1.011, L x 0.989 | fail on a property error, that device, `l` |
| `w_in`, `l_in` | W x 1.009, L x 1.009 | pass |
| `swap` | two ports exchanged on the `.subckt` line of a leaf the design calls (every instance rewired) | fail, not on a property error (the pins named where netgen's pin table marks them) |
| `swap` (slice, bitcell) | in a design without a sub-cell (the bitcell, and the slice, whose schematic is one flat device list), two ports exchanged on the top cell's `.subckt` line | fail on the pin order naming both ports, and on nothing else (netgen alone passes it) |
| `top_swap` | two other ports of the top `.subckt` line exchange places (every design) | fail on the pin order naming both ports, and on nothing else |
| `sch_missing`, `sch_truncated`, `sch_garbled`, `lay_truncated` | a schematic netlist missing, cut in half, or not SPICE; the layout netlist cut in half | fail |

The same run checks that the damaged cells are called by the schematic, that (outside the
tile's standard-cell library) every sub-circuit the schematic writes is called, and, where the
table says `none` for fingers, that no device of either netlist is in parallel with another of
its kind. `lvs_limits_inputs.tcl` checks the script's own inputs, its damage procs, and that it
calls a copy WRONG when the LVS gives the other verdict (a bitcell whose schematic read stack is
2 % narrower than drawn; a bitcell whose layout netlist already has RBL and RWL exchanged on its
top line, so that the `swap` copy passes, as it would under an LVS without the pin-order check).

**One finger** (`-case finger`): one of several parallel devices W x 1.011 (a schematic device
where the schematic has parallel units, the slice's current-source row; otherwise one finger of
the layout netlist, all fingers of a device being alike). netgen adds the W of the parallel
devices before it compares, so the change is diluted: LVS passes it on every design that has
such devices. Each is a listed miss on the unmet list (`lvs-finger-<design>`, U26-U31). The
bitcell and its 4x4 have no parallel devices (checked by the `-case all` run).

## DRC at the cut-spacing limit

`tclsh tests/cases/limits/drc_cuts.tcl -design NAME ?-gds FILE? ?-dir DIR?`, for every
design whose `gds` column is not `-`. It works only in `build/limits/<design>/drc/`
(deleted and made anew; `-dir` moves it).

**What is planted.** `plant_cuts.py` (KLayout Python) copies the signed-off GDS to
`<design>_cuts.gds` and, for every cut layer the design uses (Cont 6/0, Via1 19/0,
Via2 29/0, Via3 49/0, Via4 66/0 when present), draws two pairs of square cuts of the
kit's cut size (`Cnt_a`, `V1_a`, `Vn_a`) side by side:

- a fail pair, one grid step (`grid`, 0.005 um) closer than the layer's spacing
  rule (`Cnt_b` 0.18 um for Cnt.b, `V1_b`/`Vn_b` 0.22 um for V1.b ... V4.b);
- a pass pair, at exactly the rule's spacing.

Each pair has its own pads, one rectangle per layer covering both cuts: Cont on a
GatPoly pad (no Activ, so no transistor, tap or latch-up rule applies) under a
Metal1 pad; ViaN between a MetalN and a MetalN+1 pad. The pads enclose the cuts by
the layer's largest enclosure rule plus one cut size (0.23 um for Cont, 0.24 um for
the vias), well over Cnt.d, M1.c1, V1.c/V1.c1, Vn.c/Vn.c1 and Mn.c; their width and
area are checked against Gat.a/Gat.e, M1.a/M1.d and Mn.a/Mn.d. All values come from
the kit's `sg13g2_tech_default.json` (the deck lets that file win over
`sg13g2_tech_mod.json`). The pairs go into the top cell, to the right of the
design's bounding box: one row per layer, the fail pair 5 um right of the design,
the pass pair 5 um right of it, rows 5 um apart. The planted boxes are written to
`planted.tsv`.

**How it is judged.** The kit deck runs once on the copy, as the flows run it:
`run_drc.py --path=<copy> --topcell=<top> --run_dir=<dir>/deck --antenna --no_density`
(log `<dir>/deck.log`). `so::klayout_count`
(`tools/signoff.tcl`) judges the run and the report as `flow::klayout_drc` does; the
items' `<values>` geometry (`edge-pair: (x,y;x,y)|(x,y;x,y)`, um) is then read from
the `*_full.lyrdb`. Wanted: per planted layer exactly one item of its spacing rule,
inside the fail pair's cuts box; no item touching a pass pair's pads; no item of any
other rule and none in another cell. One line per pair, then
`drc-cuts <design>: pass` (exit 0) or `drc-cuts <design>: FAIL (reasons)` (exit 1);
`cuts.tsv` holds layer, spacing, rule, value, want, got, marker. A check that cannot
run (missing or garbled GDS, unknown design or option, run_drc.py crash, no
or incomplete report) exits 2 with a message; a bad option or design leaves no folder.

`tclsh tests/cases/limits/drc_cuts_inputs.tcl` (no deck run, < 1 s) checks those
exits for a missing GDS, a GDS cut to half its bytes, an unknown design and an
unknown option, in `build/limits/inputs/`. It also runs the judge (`lim::judge_cuts`
of `lib.tcl`) on made-up report items: a marker missing, doubled, at a pass pair, of
another rule, in another cell or beside its pair each FAIL; the marker box comes out
the same for the points in either order, and a box with its corners exchanged is never
inside one; a short row of the design table is an error.

`lib.tcl` holds what the scripts and `tests/checks/limits.gen.tcl` share: the table
reader and the cut-spacing judge.

**Run time.** Measured on commit f5fa783 (the three scripts as committed), with
`/usr/bin/time tclsh tests/cases/limits/drc_cuts.tcl -design <design>`, two designs
at a time on the 8-core machine beside a running gate; every design passed with one
Cnt.b, V1.b, V2.b (and V3.b) item, each at its fail pair:

| design     | cut layers planted    | wall (s) | CPU user+sys (s) |
|------------|-----------------------|---------:|-----------------:|
| slice      | Cont Via1 Via2        | 25.1 | 27.2 |
| bitcell    | Cont Via1 Via2        | 19.8 | 21.2 |
| bitcell4x4 | Cont Via1 Via2        | 20.5 | 22.2 |
| rf16x16    | Cont Via1 Via2 Via3   | 32.3 | 34.0 |
| rf8x32     | Cont Via1 Via2 Via3   | 33.4 | 35.1 |
| rf32x8d2   | Cont Via1 Via2 Via3   | 35.3 | 37.0 |
| rf32x8m2   | Cont Via1 Via2 Via3   | 36.9 | 38.7 |

One earlier run on rf8x32 (same copy), while it was written, did not finish: KLayout's
`sg13g2_maximal.drc` part looped in one thread for 18 min and ignored SIGTERM; the
same deck on the same file, run alone, took 15 s, and the run above 33 s. It was not
seen again. The deck runs without a time limit, as in the flows (checks are bounded
by what they run, never by seconds): such a hang would leave the gate unfinished,
which fails CI.
