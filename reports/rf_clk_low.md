# Register files: the CLK low time at tt fails (unmet rows U19, U45 and U46)

A separate characterisation found that rf8x32 fails at its Liberty CLK low time at tt (min_pulse_width
fall_constraint 0.8984 ns), and rf16x16 at its own (0.7562 ns). The project's worst pattern passes there.
This report reproduces the failure with the project's benches, names the node that does not recover,
and says what the CLK edge changes. The Liberty figures were not derived again: that takes hours of
characterisation.

Every run below was one whole transient of the extracted block (`benches/rf/clk_low.tcl`, code of commit
6e180c2, 2026-12-18, built by `tclsh tools/run_checks.tcl -match rf8x32-layout` and `-match rf16x16-layout`).
The conditions were tt, 1.20 V and 27 C. Every CLK high phase was 3.0 ns (the tt bench period, the long phase of the
pulse-width trial in `benches/rf/timing.tcl`), and every low phase was at the figure under test. CLK
had a 20-80 % transition of 0.06 ns, the other inputs 0.03 ns, and the inputs of a cycle changed 1.35 ns before its rising edge (as in
the pulse-width trial). Each DOUT pin had 10 fF and was sampled 0.98 T after each rising edge, with the maximum step at 40 ps.
Pattern `clk_low` (tests/cases/rf/gen_patterns.tcl pat::clk_low, committed for every organisation):

| cycle | 8x32 | what |
|---|---|---|
| 0-7 | write words 0, 1..7 (0, 5555.., AAAA.., ..., word 7 all ones), RE low | eight write-only cycles |
| 8 | idle: WADDR 7->0, RADDR 7->0, DIN ones->zeros, RE low | every address and DIN bit moves |
| 9 | read word 7 (expect all ones) | the first read |
| 10 | read word 0 (zeros) | |
| 11 | write ones to word 0, read word 7 | write and read |
| 12 | read word 0 (expect ones) | |
| 13 | read word 7 | |

(16x16: words 0, 9..15, word 15 all ones; 32x8: words 0, 25..31, word 31 all ones.)

## 1. Reproduced

Command of the gate check (below) on rf8x32:
`tclsh benches/rf/clk_low.tcl -params "$(tclsh cells/rf/variants.tcl params -name rf8x32)" -corner tt`.
The probe runs add `-dir build/rf/rf8x32/clk_low_p1 -save "v(xdut.ckl) v(xdut.cklb) v(xdut.xcw0_q) ..."`. The
probes are written to the run folder's probes.txt in the same run, so the figures below come from that one transient.

| variant | CLK low (ns) | CLK 20-80 % (ns) | pattern | bit errors | which |
|---|---|---|---|---|---|
| rf8x32 | 0.8984 (Liberty) | 0.06 | clk_low | 128 of 160 | every bit of cycles 9, 11, 12 and 13: each read of a word whose last write was all ones |
| rf8x32 | 0.8984 | 0.03 | clk_low | 128 of 160 | the same bits |
| rf8x32 | 1.0 | 0.06 | clk_low | 0 of 160 | |
| rf8x32 | 1.1 | 0.06 | clk_low | 0 of 160 | |
| rf8x32 | 3.0 | 0.06 | clk_low | 0 of 160 | |
| rf8x32 | 0.8984 | 0.06 | worst | 0 of 352 | |
| rf8x32 | 0.8984 | 0.5 (the Liberty's max_transition) | worst | 224 of 352 | every bit of 7 of the 11 checked reads |
| rf16x16 | 0.7562 (Liberty) | 0.06 | clk_low | 61 of 80 | bits 0-14 of the reads of word 15 (cycles 9, 11, 13), bits 0-15 of the read of word 0 after its write of ones (cycle 12) |
| rf32x8m2 | 0.7344 (Liberty) | 0.06 | clk_low | 21 of 40 | bits 0-6 of the reads of word 31 (cycles 9, 11, 13); the read of word 0 after its write of ones is right |

Writes are lost: a DIN bit that must rise in the write-data latch never gets through, and the words read back here
were last written with all ones. The reads are right: they return what the cells hold (section 2).

## 2. Mechanism: the write-data latch does not open in a short low phase

The node that does not recover is the clock of the write-data (DIN) input latch, ckl and cklb. The read bit
line, the read word line, the sense node and the output latch all work.

`cells/rf/netlist.tcl`: the DIN latch is transparent while ckl = 0 (cklb = 1). ckl is CLK OR ckd2,
where ckd2 is the buffered clock ck delayed by two more inverters, through a NOR and a buffer. After CLK
falls the latch can open only when ck and then ckd2 have fallen, and it closes when CLK rises. A rising DIN
bit passes only while cklb is high, because that signal drives the pull-down half of the input tristate.

Run clk_low_p1 (rf8x32, low 0.8984 ns, CLK 0.06 ns). Cycle 7 writes word 7 with all ones, and times are given from its
rising CLK edge:

- CLK falls (0.6 V) at -0.898 ns, and ck falls at -0.672 ns (0.226 ns later).
- ckl falls through 0.6 V only at -0.214 ns, 0.685 ns after CLK. It never gets below 0.075 V and is back
  above 0.6 V at +0.229 ns.
- cklb gets above 0.6 V only at +0.045 ns, after the rising edge. It peaks at 1.01 V and is below 0.6 V again at
  +0.421 ns.
- The latch output of DIN[0] (xcw0_q; DIN[0] has been at 1.2 V since -1.35 ns) peaks at 0.225 V at +0.55 ns and
  falls back to 0. DIN[1] behaves the same (0.225 V at +0.5 ns). So WBL0 stays at 0 V while the write word line
  of row 7 is up (0.90 V at +0.7 ns, 1.19 V at +1.0 ns, 1.20 V to the end of the high phase). The cell of
  word 7, bit 0 is written with 0 and its Q stays at 0 V.
- The read of word 7 (cycle 9) is correct for that cell. The precharge is released (pch 0.42 V at +0.4 ns, 1.20 V
  at +0.7 ns) and RWL7 rises (1.00 V at +0.7 ns, 1.20 V at +1.0 ns). RBL0 stays high (1.20-1.30 V) because Q = 0,
  so the sense node s0 stays at 0 V. The output latch opens (le 1.21 V at +0.7 ns; its node Y rises to 1.18 V
  by +1.0 ns) and drives DOUT[0] from its power-up 1.2 V to 0.001 V by +1.0 ns. DOUT is 0, which is what the cell holds.

rf16x16 (clk_low_p1 of rf16x16, low 0.7562 ns), cycle 7 (the write of all ones to word 15): ckl falls 0.623 ns after
CLK (-0.133 ns) and is back at +0.184 ns. cklb is above 0.6 V only from +0.020 to +0.315 ns. The DIN[0] latch output
peaks at 0.404 V at +0.47 ns and returns to 0 V.
rf32x8m2 (its clk_low_p1, low 0.7344 ns), cycle 7: ckl falls 0.625 ns after CLK (-0.110 ns) and is back at +0.168 ns,
cklb is above 0.6 V from -0.011 to +0.254 ns, and the DIN[0] latch output peaks at 0.566 V at +0.43 ns and returns to 0 V.

The worst pattern passes only because the same race goes the other way (run clk_low_x5, `-pattern worst`,
0.8984 ns, CLK 0.06 ns). In its cycle 3, a write that flips DIN[0] from 0 to 1, the latch output crosses
0.6 V at +0.51 ns and WBL0 at +0.79 ns, both after the rising edge. The 3 ns write word line still writes the
cell. The data therefore does not pass the latch while it is transparent: it passes on the tail of a clock
runt, and the pattern decides the outcome. The 0.8984 ns figure was found with the worst pattern, so it rests
on that race. The failing pattern loses it every time: in run clk_low_p1 the DIN[0] latch output never gets
above 0.47 V in any cycle after power-up (cycles 1, 3, 5 and 7 present a rising DIN[0] to a latch holding 0),
so no 1 reaches WBL0 in the whole run.

The low phase needed is set by this path. It is about 0.69 ns from the CLK fall to ckl falling at tt on rf8x32,
and the latch then takes a rising bit about 0.4 ns after cklb rises. At 1.0 ns low (run clk_low_p4) ckl falls at -0.315 ns, cklb rises at -0.063 ns, the DIN[0] latch output crosses 0.6 V at
+0.338 ns and WBL0 at +0.546 ns. At 1.1 ns (run clk_low_p2) the values are -0.416, -0.164, +0.23 and +0.44 ns. Every read is right at both
low times, but the write still lands during the word line's high phase, not during the latch's transparent time. So for this pattern at tt
with CLK 0.06 ns the limit lies between 0.8984 and 1.0 ns. The block's pulse widths still depend on a race after the edge, and
a short CLK high phase would narrow what is left of it (not tried here).

## 3. The CLK edge

- 0.03 against 0.06 ns (20-80 %) makes no difference to the verdict. Both give 128 of 160 bit errors on rf8x32
  at 0.8984 ns (runs clk_low_p3 and the check's run). The runt moves by about 0.01-0.03 ns: with 0.03 ns ckl falls
  at -0.227 ns, rises at +0.218 ns and cklb rises at +0.033 ns, against -0.214, +0.229 and +0.045 ns with 0.06 ns.
  The latch output peaks at 0.236 V against 0.225 V.
- 0.5 ns, the Liberty's max_transition on CLK, matters. The characteriser's own worst pattern fails at 0.8984 ns:
  224 of 352 bits wrong (run clk_low_x6). From cycle 1 on, ckl gets no lower than 0.506 V and cklb no higher than 0.18 V, so the DIN latch
  never opens after power-up. The DIN[0] latch output stays at 1.19-1.21 V while DIN[0] changes. A CLK low time must hold over every CLK transition the Liberty allows, and the
  pulse widths are characterised with a 0.03 ns CLK edge only (benches/rf/liberty.tcl, the CLK edge = the data edge).

The runs (all `tclsh benches/rf/clk_low.tcl -params "$(tclsh cells/rf/variants.tcl params -name <variant>)" -corner tt`
plus the options below, code of commit 6e180c2, 2026-12-18; the folder is the run's -dir under build/rf/<variant>/):

| run | options | sim (s) |
|---|---|---|
| the check, rf8x32 (clk_low) | none | 155 |
| clk_low_p1, rf8x32 | -save "v(xdut.ckl) v(xdut.cklb) v(xdut.xcw0_q) v(din0) v(clk) v(xdut.ck) v(xdut.wbl0) v(xdut.rf_bitcell_224/q) v(xdut.rf_bitcell_255/wwl) v(xdut.rf_bitcell_255/rwl) v(xdut.rbl0) v(xdut.s0) v(xdut.pch) v(xdut.le) v(xdut.xo0_y) v(dout0) v(xdut.xcw1_q) v(din1)" | 152 |
| clk_low_p2, rf8x32 | -tlow 1.1 -save "v(xdut.ckl) v(xdut.cklb) v(xdut.xcw0_q) v(din0) v(xdut.wbl0)" | 174 |
| clk_low_p3, rf8x32 | -clk_slew 0.03, the same -save | 161 |
| clk_low_p4, rf8x32 | -tlow 1.0, the same -save | 171 |
| clk_low_p5, rf8x32 | -tlow 3.0 | 229 |
| clk_low_x5, rf8x32 | -pattern worst -save "v(xdut.ckl) v(xdut.cklb) v(xdut.xcw0_q) v(din0) v(clk) v(xdut.wbl0) v(xdut.rf_bitcell_224/q)" | 149 |
| clk_low_x6, rf8x32 | -pattern worst -clk_slew 0.5, the same -save | 143 |
| the check, rf16x16 (clk_low) | none | 134 |
| clk_low_p1, rf16x16 | -save "v(xdut.ckl) v(xdut.cklb) v(xdut.xcw0_q) v(din0) v(clk) v(xdut.ck) v(xdut.wbl0)" | 156 |
| clk_low_p1, rf32x8m2 (code of commit 6dcd950) | -save "v(xdut.ckl) v(xdut.cklb) v(xdut.xcw0_q) v(din0) v(xdut.wbl0)" | 162 |

rf_bitcell_224 is row 7, column 0 of the extracted rf8x32: it shares the read and write word lines named after
rf_bitcell_255 (row 7) and rbl0.
These runs used the code of commit 6e180c2, where every variant's bitcell was `rf_bitcell`; the cells now carry
the variant's name (README, "The register-file family"), so on the present tree the same nodes are
`xdut.rf8x32_bitcell_224/q`, `xdut.rf8x32_bitcell_255/wwl` and `xdut.rf8x32_bitcell_255/rwl`.

## 4. The gate check

`views-rf8x32-clk-low`, `views-rf16x16-clk-low` and `views-rf32x8m2-clk-low` (tests/checks/views.gen.tcl): the pattern clk_low at the Liberty's CLK
low time at tt under the failing conditions above (benches/rf/clk_low.tcl). Exit 0 when every read is right, 1 when a
read bit is wrong ("the block failed at the figure"), 2 when it cannot judge (a missing Liberty or netlist, a
crash, a run that did not end). All three fail today and are listed misses: U19 (rf8x32), U45 (rf16x16) and U46 (rf32x8m2).
Each is one whole transient: 149 s of CPU for rf8x32 (14 cycles of 3.90 ns), 134 s for rf16x16 (14 cycles of
3.76 ns) and 157 s for rf32x8m2 (14 cycles of 3.73 ns), as the runner counts them: 440 s for the three.

`tclsh tools/run_checks.tcl -match views-rf8x32-clk-low -jobs 1` (code of commit 87df9b4, 2026-12-18, with the
rf8x32-layout check it needs) printed:

    == views-rf8x32-clk-low                 listed miss (U19)    149.5 s (exit 1, does not fail the gate); its log, whole:
    rf8x32 tt clk_low: CLK low 0.8984 ns (the Liberty's min_pulse_width fall_constraint), high 3.0000 ns, CLK 0.060 ns, inputs 0.030 ns (20-80 %), inputs 1.350 ns before each edge
    bit errors 128 of 160, latest DOUT edge 0.737 ns after CLK (sim 149 s)
    clk_low: FAIL (the block fails at a CLK low time of 0.8984 ns: 128 bits wrong)
      views-rf8x32-clk-low                 miss     149.5 s wall    148.7 s CPU  start    70.0 listed miss U19

and `tclsh tools/run_checks.tcl -match views-rf16x16-clk-low -jobs 1` (code of commit c6b3760, 2026-12-18; in these two outputs the rows are numbered U43 and U44 as they were on that branch: merged into main they became U45 and U46):

    == views-rf16x16-clk-low                listed miss (U43)    133.2 s (exit 1, does not fail the gate); its log, whole:
    rf16x16 tt clk_low: CLK low 0.7562 ns (the Liberty's min_pulse_width fall_constraint), high 3.0000 ns, CLK 0.060 ns, inputs 0.030 ns (20-80 %), inputs 1.350 ns before each edge
    bit errors 61 of 80, latest DOUT edge 1.275 ns after CLK (sim 133 s)
    clk_low: FAIL (the block fails at a CLK low time of 0.7562 ns: 61 bits wrong)
      views-rf16x16-clk-low                miss     133.2 s wall    132.7 s CPU  start    66.1 listed miss U43

and `tclsh tools/run_checks.tcl -match views-rf32x8m2-clk-low -jobs 1` (code of commit 5b7a7ea, 2026-12-18):

    == views-rf32x8m2-clk-low               listed miss (U44)    158.2 s (exit 1, does not fail the gate); its log, whole:
    rf32x8m2 tt clk_low: CLK low 0.7344 ns (the Liberty's min_pulse_width fall_constraint), high 3.0000 ns, CLK 0.060 ns, inputs 0.030 ns (20-80 %), inputs 1.350 ns before each edge
    bit errors 21 of 40, latest DOUT edge 1.744 ns after CLK (sim 157 s)
    clk_low: FAIL (the block fails at a CLK low time of 0.7344 ns: 21 bits wrong)
      views-rf32x8m2-clk-low               miss     158.2 s wall    157.2 s CPU  start    75.6 listed miss U44

A working block passes the same bench. At a 1.0 ns low phase (`-tlow 1.0`, run clk_low_p4) it printed "bit errors 0 of
160 ... clk_low: every read right at a CLK low time of 1.0000 ns" (exit 0). A Liberty file, pattern or option
that cannot be read exits 2: `-lib build/nokit.lib`, `-pattern nokit` and `-clk_slew x` were each tried.

## 5. Not done

- The Liberty CLK low times (and, by the same latch, possibly the minimum period and the write figures) are
  not derived again. The fix is either in the circuit, by opening the DIN latch earlier in the low phase or
  making it take a rising bit faster, or in the figure: characterised with a pattern that writes rising data
  after write-only cycles, over the CLK transitions the Liberty allows (or with a narrower max_transition on CLK).
- rf32x8m2 fails the same way (U46). rf32x8d2 has no views, so there is no Liberty figure to try.
- The three checks add about 440 s of CPU to a gate that is already over its time limit (U6). They are not counted there yet.
- The other characterisation's later read that "brought some bits to 1 only about 5.3 ns after the edge" is not
  reproduced here. A latch output left near its switching point by the runt, resolving late, would explain it (not shown).

## 6. Afterwards: the CLK low time derived again

The CLK low time of every variant with views was derived again, with the other CLK figures
(`reports/views_clk.md`; `make views-clk-<name> FORM=full`, code of commits 88e4377 and 1102007,
2026-12-18/19). Its trial pattern is now `worst` followed by `clk_low`. CLK has a 0.12 ns edge
(20-80 %), which the Liberty now gives as CLK's `max_transition`; the Liberty no longer allows
0.5 ns. A trial also fails when a CLK->DOUT arc grows more than 5 % past the Liberty's. At tt the
figures are 1.0734 ns (rf8x32), 1.0188 ns (rf16x16) and 1.0953 ns (rf32x8m2). Before, they were
0.8984, 0.7562 and 0.7344 ns.

The gate check of section 4 ran at the new figures with CLK 0.06 ns and inputs 0.03 ns
(`tclsh benches/rf/clk_low.tcl -params "$(tclsh cells/rf/variants.tcl params -name <variant>)"
-corner tt`, code of commit 1102007, 2026-12-19). Every read was right: 0 of 160 bits wrong on
rf8x32, 0 of 80 on rf16x16 and 0 of 40 on rf32x8m2. The same run on rf8x32 at the old figure
(`-tlow 0.8984`) still loses the writes: 128 of 160 bits wrong. The gate keeps that run as
`views-rf8x32-clk-low-old`, which must fail. U19, U45 and U46 left the unmet list.

The latch race itself is unchanged (section 2). The figure now lies beyond it, at about 1.0-1.1 ns
instead of 0.73-0.90 ns. The circuit change (opening the DIN latch earlier in the low phase) was
not made.
