# The gate's cost: before and after the cheaper proofs (2026-12-18)

Two runs of the whole gate on this machine (8 cores, nothing else running), each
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
