# The gate's cost: before and after the cheaper proofs (2026-12-18)

Two runs of the whole gate on this machine (8 cores; beside the first, three helpers of this
work read code and ran no simulation; beside the second, nothing ran), each
`CI=true bash .ci/run` on a clean clone (`git clone` of main into a new folder, `shared/`
copied beside it; `.ci/run` sets HOME to a new empty folder), 8 jobs (`nproc`):

- **before**: commit 81dd749, 2026-12-18 12:16-12:47 UTC: 272 checks, 262 passed, 0 failed,
  10 listed misses, 1852 s wall, 14 227 s of CPU (the runner's per-check sum; `/usr/bin/time`
  of the whole `.ci/run`: 14 116 s user + 119 s system).
- **after**: commit 0c0ad88, 2026-12-18 13:40-14:02 UTC: 293 checks, 283 passed, 0 failed,
  10 listed misses, 1312 s wall, 10 086 s of CPU.

CPU per group (`tclsh tools/gate_cost.tcl -before <before's output> -out <after's output>`;
each check goes to the first group whose pattern matches its name, `tools/gate_cost.tcl`):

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

On 2 cores: the same commit 0c0ad88, `CI=true taskset -c 0,1 bash .ci/run` on a clean clone (2
jobs, nproc under taskset), 2026-12-18 14:13-15:33 UTC: 293 checks, 283 passed, 0 failed, 10
listed misses, **4805 s (80.1 min) wall**, 9303 s of CPU (release 1: 2419 s, at least 20.2 min;
release 1-2: 9021 s). Cores 2-7 were not idle the whole time: short single-core tests of this
work (the write bit-line fault runs, LVS limit copies, a stand-in DRC deck, about 10 min of one
core in all) ran there now and then. The aim of 60 min is not met (U6); it ends under 90.

Ratio after / before: **0.71** (aim 0.5: not reached). The CPU time of one check moves by
8-15 % between runs on this machine with the load of the other cores (the same rf16x16
transient gave 190, 218 and 221 s in three runs, `reports/rf_merge.md`): groups whose work did
not change (schematic transients, slice, tile, bitcell) came out 0.96-1.24 here.

## What changed, item by item

| item | what the gate does now | checks | CPU s before | CPU s after |
|---|---|---|---:|---:|
| one faulty run, every verdict | the read stack halved: one faulty layout, LVS and extraction and one ss run per variant (`faultprep-read_stack_<variant>`, `tests/faults/preps.tsv`), read by R2 (four rows) and by the slow Liberty's re-measure (rf16x16); no DRC or picture of the faulty copy, which no row judges | 4 runs + 5 rows (was 5 rows) | 1987 | 538 |
| a fault's run as long as it needs | the faulty ss run takes `slowreads.pat` (7 cycles: the slowest reads, every DOUT bit rising and falling), clock-to-out within 0.33 % of the whole pattern on every faulty variant (`reports/rf_short_patterns.md`, section 4); the co-simulation faults play run 2 for as many steps as the signature says the fault needs (22, 19, 2) and take run 1 from the gate's `cosim` check when its key is equal (selswap, latchswap) | (in the rows above and below) | | |
| the write bit-line swap | `wbl.pat` (3 cycles: word 0 and word W-1 written with bit 0 = 1 and 0, each read back the cycle after) instead of `tight` (7 cycles); caught on every variant with 2 bit errors, in bit 0 (`tclsh tests/faults/run.tcl rf_wbl_swap_<variant>` on the tree of commit 20f70d6, one at a time on a core of its own, `taskset -c 7`, while the 2-core gate below ran on cores 0-1): 37.4 / 42.7 / 40.6 / 39.0 s of CPU on rf16x16 / rf8x32 / rf32x8d2 / rf32x8m2 | 4 | 303 (gate before) | 160 (these runs; not yet in a gate run) |
| co-simulation faults | the gate's extracted netlists and d_cosim builds (`$GATE_BUILD`) instead of a new layout of rf16x16 and the slice in each copy; run 1 keyed (`tools/sim.tcl` sim::key, sim::lookup) | 3 | 652 | 147 |
| a view writer's fault starts from the built block | the LEF faults copy the gate's GDS and LVS netlist and run the patched writer and its checks | 8 | 386 | 24 |
| the CLK limit cases | the trial below the Liberty figure only when the trial at it passes (a failure at the figure is the verdict already: the three 'small' cases run one trial); each trial keyed, and the large period case plants the first passing trial / 0.95 exactly, so its trial below is `views-rf16x16-clk`'s trial at the committed figure, taken, not simulated (`readwrite: trial_ff: the deck is identical ...`) | 6 | 1549 | 937 |
| fewer devices | the extracted simulation netlist merges parallel devices (same type, nets, l, w, ng) into one device with `m` (`cells/rf/merge.tcl`): 19.0 / 10.0 / 30.7 / 25.6 % fewer devices on rf16x16 / rf8x32 / rf32x8d2 / rf32x8m2; clock-to-out of the 12 extracted runs within 0.34 % (`reports/rf_merge.md`) | every extracted run | | |
| the extreme corners on the cells that differ | the extracted ss and ff runs take `corners.pat` (15 of 19 cycles on 16x16, 19 of 35 on 32x8; 8x32 keeps its 11), leakage from the tt run's state; R2, energies, leakage and verdicts within 0.2 % of the whole pattern on every variant (`reports/rf_short_patterns.md`, section 3) | 8 | 2625 | 1434 |

Of the extracted runs at ss and ff, on the merged netlist (gate after): clock-to-out of the
corners run against the whole pattern on the same merged netlist (`make rf-bench` at commit
716fb56, `reports/rf_merge.md`): rf16x16 ss 2.2083 / 2.2070 ns (+0.06 %), ff 0.8737 / 0.8736
(+0.01 %); rf32x8d2 ss 2.2273 / 2.2276 (-0.01 %), ff 0.8954 / 0.8948 (+0.07 %); rf32x8m2 ss
2.2395 / 2.2395 (0), ff 0.8849 / 0.8851 (-0.02 %); rf8x32 runs the whole pattern.

Every check of the gate before is in the gate after under its name; none was dropped, no
limit changed; the listed misses are the same ten (U8, U26-U31, U35, U36, U38).

Not done: the rf16x16 schematic ss and ff runs still take the whole pattern; the CLK
pulse-width cases (mpwh, mpwl) have no trial of another check to take (the variants' own
re-measures check the period on rf16x16, the CLK high time on rf8x32 and the low time on
rf32x8m2).

## Earlier measurements of the gate's run time (moved here from the README, 2026-12-18)

- **The gate with every planted fault a patch, on every variant** (commit ba6a17a, clean clone,
  `HOME=<empty folder> bash .ci/run`, 8 jobs, the rf32x8d2 characterisation running beside it at
  nice 19 from its 15th minute): 245 checks, 235 passed, 0 failed, 10 listed misses (U8, U26-U31,
  U35, U36, U38), 1916 s wall, 14 371 s of CPU (release 1: 2607 s, at least 21.7 min on 2 cores;
  all: at least 119.8 min on 2 cores, U6). Against the 11 555 s of commit 98406e3 (below): the 41
  patch rows 3883 s together (the four read-stack runs and the 16x16's Liberty run 1988 s, the
  three co-simulation runs 627 s, the eight LEF runs 386 s, the two tile floor plans 212 s), the
  views' damaged copies on three variants instead of one and the per-variant drive-table copies a
  few seconds each; the fault switches' old checks are gone.
- **The gate with the faults as patches, rf32x8m2's views and the two-macro tile** (commit 98406e3,
  clean clone, `HOME=<empty folder> bash .ci/run`, 8 jobs, the rf32x8d2 characterisation running
  beside it for its first 10 minutes): 201 checks, 191 passed, 3 failed (two tests still asking for
  the removed 'fault' parameters, and spec-all behind one of them: fixed since), 1700 s
  wall, 11 555 s of CPU (release 1: 2779 s, at least 23.2 min on 2 cores; all: at least 96.3 min on
  2 cores, U6). New checks: `views-clk-just-past-*` 1661 s of CPU together (six, two trials each),
  `views-rf32x8m2-*` 460 s, the eight `fault-<name>` patches 162 s; the two-macro tile 828 s.
- **The gate with the re-derived minimum periods and pulse widths** (commit bfa1a8c, clean clone,
  `HOME=<empty folder> bash .ci/run`, 8 jobs on this 8-core machine, nothing else running): 166 passed,
  0 failed, 7 listed misses (U8, U26-U31), **22.8 min** wall, 10574 s of CPU (release 1: 2936 s, at
  least 24.5 min on 2 cores; all: at least 88.1 min on 2 cores, U6). The new `views-<name>-clk`
  checks took 558 s of CPU (rf16x16 period at ff 218 s, rf8x32 CLK high at ff 340 s: the low phase
  is a whole bench period).
- **The gate with LVS and DRC at their limits** (commit c094f61, clean clone, `HOME=<empty folder> bash .ci/run`,
  8 jobs on this 8-core machine, nothing else running): 162 passed, 0 failed, 7 listed misses (U8, U26-U31),
  **20.5 min** wall, 9492 s of CPU. The 23 new checks (`lvs-limits-*`, `lvs-finger-*`, `drc-cuts-*`, their
  input checks) took 241 s of CPU, 2.5 % of the gate: the seven kit-deck runs on the GDS copies 217 s
  (20-39 s each), the LVS copies 24 s. The same machine ran the gate of the commit before (0dcb027) at
  9675 s of CPU the same afternoon.
- **The gate with the judges above** (commit 19e4021, clean clone, `HOME=<empty folder> CI=true bash .ci/run`, 8 jobs on
  this 8-core machine, nothing else running): 145 passed, 0 failed, 1 listed miss (U8), **19.7 min** wall,
  9051 s of CPU (release 1: 2735 s, at least 22.8 min on 2 cores; all: at least 75.4 min on 2 cores). The judges
  added about 200 s of CPU (`slice-ext-rc` about 90 s; the new foundation checks a few seconds each). The
  2-core figure below was not re-measured: U6 stands.
- **The whole gate on 2 cores** (commit f5224b6, `taskset -c 6,7 .ci/run` on a clean clone, the machine's other
  six cores running the Liberty characterisation): 122 passed, 0 failed in **72.1 min** wall,
  8118 s of CPU (release 1: 2666 s, at least 22.2 min; releases 1-2: 7729 s; 1-3: 8118 s).
  Not met (`spec/unmet.tsv` U6). The same machine ran the same checks (before the three savings
  below) in a 6-job run a few hours earlier with 20-35 % less CPU per unchanged check (for
  example rf16x16-ext-tt 170 s against 221 s, rf8x32-ext-tt 126 s against 171 s): the CPU time
  of a check depends on what the other cores do, so this machine gives the 2-core figure only to
  about 25 %. Scaled by the unchanged checks, the gate is 6 400-6 900 s of CPU, 53-58 min on
  two quiet cores; measured, 72 min.
- Savings of 2026-12-17 (before the 2-core run above): the short pattern reads its odd-cycle words back 3 cycles after the
  write (W + 3 cycles; 35 instead of 41 on a 32-word block); the schematic view at tt runs
  `short_taf` (the TAF word written and read inside the whole-array pattern, W + 3 cycles,
  instead of `short` then `taf`: the 32-word sch-tt checks 332/320 s -> 240/228 s on the slower
  run); the short form's step at ss is 80 ps (-12 % CPU, DOUT edges within 11-12 ps of 60 ps;
  at tt 80 ps saved only 5 % and moved edges 17 ps, so tt stays at 60 ps); the 32x8d2 read-stack
  fault runs at the bench period (5 ns, was 8 ns).
- Where the CPU goes: the register-file pattern transients (whole array, every corner, both
  views) are about 65 %; the two 32-word variants' four transients each about 3 300 s. One
  extracted transient point costs about 4 Newton iterations of the whole block (1 670 PSP
  devices outside the 2 048 of the array on the 8x32): `reltol` 3e-3 saved 5 % of the
  iterations; merging parallel fingers of the extracted periphery would remove 10 % of the
  devices. The short form takes a 60 ps maximum step at tt, 80 ps at ss (40 ps at ff and in
  the full form); the clock-to-out comes out 0.3 % (rf32x8d2, ss) to 0.7 % (rf16x16, tt) later
  at 60 ps than at 40 ps, and 40 ps is within 0.45 % of a 20 ps run. A step-size control by
  truncation error instead (`trtol` 3, 200 ps maximum) was no cheaper at ss; Gear integration
  no cheaper.
- A cheaper column-mux member was built and signed off to compare (kit deck 0, LVS): rf16x16m2
  50.1 um2/bit, rf16x8m2 65.1 um2/bit, against 44.1 for rf32x8m2, which stays the family's
  mux-2 member.
- The views checks cost little: the CLK->DOUT re-measure reads the gate's own transients; one
  setup/hold pair per variant (two short transients at ff, 89-115 s).
- Earlier: Release 1 alone (`make test RELEASE=1`, `taskset -c 0,1`, other cores busy) 68 passed
  in 1201 s (20.0 min), 2321 s of CPU, before the savings above.

