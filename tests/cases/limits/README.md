# tests/cases/limits -- sign-off tried at its limits

The designs are listed in `designs.tsv` (design, flow, top cell, signed-off GDS, the
gate check that builds it).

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
(log `<dir>/deck.log`), under `timeout -s KILL 600`. `so::klayout_count`
(`tools/signoff.tcl`) judges the run and the report as `flow::klayout_drc` does; the
items' `<values>` geometry (`edge-pair: (x,y;x,y)|(x,y;x,y)`, um) is then read from
the `*_full.lyrdb`. Wanted: per planted layer exactly one item of its spacing rule,
inside the fail pair's cuts box; no item touching a pass pair's pads; no item of any
other rule and none in another cell. One line per pair, then
`drc-cuts <design>: pass` (exit 0) or `drc-cuts <design>: FAIL (reasons)` (exit 1);
`cuts.tsv` holds layer, spacing, rule, value, want, got, marker. A check that cannot
run (missing or garbled GDS, unknown design or option, run_drc.py crash or hang, no
or incomplete report) exits 2 with a message; a bad option or design leaves no folder.

`tclsh tests/cases/limits/drc_cuts_inputs.tcl` (no deck run, < 1 s) checks those
exits for a missing GDS, a GDS cut to half its bytes, an unknown design and an
unknown option, in `build/limits/inputs/`.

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

One earlier run on rf8x32 (same copy) did not finish: KLayout's
`sg13g2_maximal.drc` part looped in one thread for 18 min and ignored SIGTERM; the
same deck on the same file, run alone, took 15 s, and the run above 33 s. Hence the
600 s limit with SIGKILL.
