# Short patterns for the extracted ss and ff runs and the read-stack fault

The gate's extracted pattern transients of the register files (`<name>-ext-<c>`,
`make rf-bench VIEW=extracted CORNER=<c>`) ran the whole pattern `short.pat`
(W + 3 cycles, every word written and read back) at tt, ss and ff, and the
read-stack planted fault (`tests/faults/faults.tsv`, rows `rf_read_stack_*`)
ran it again at ss on the faulty block. Now:

- **tt** runs the whole pattern in both views, as before.
- **ss and ff (extracted)** run `corners.pat` (15 cycles instead of 19 on 16x16,
  19 instead of 35 on 32x8; 8x32 keeps the whole pattern, 11 cycles), cut from
  the whole pattern so that every figure of those runs comes from the same cycles
  with the same history; their standby leakage is the DC operating point of the
  state the **tt** run of the whole pattern leaves, so the gate runs
  `<name>-ext-ss` and `<name>-ext-ff` after `<name>-ext-tt` (`make rf-ext` runs tt
  first, then ss and ff).
- **the read-stack fault** runs `slowreads.pat` at ss (7 cycles: 4 writes, then
  3 reads only), without a leakage figure (`RF_PATTERNS=slowreads RF_LEAK=none`).

Every figure below names its run. "Baseline" is the gate at commit 81dd749
(`.ci/run` in a clean clone, 2026-12-18 12:16-12:47 UTC, 262 passed; its waveforms,
`results.tsv` and per-check CPU, `build/test/*.log` and the per-step summary of
its output). "Short" runs are `make -s RF_NAME=<n> rf-bench VIEW=extracted
CORNER=<c>` on branch `short-patterns` (commits below; the blocks are the
baseline's, copied: the same unmerged extracted netlists), each under
`/usr/bin/time -v`, one ngspice thread, at most two at a time on the shared
8-core machine. The faulty blocks are the baseline's fault copies
(`tests/faults/rf_read_stack.patch` on the tree, laid out, extracted) with this
branch's benches and patterns.

Commits: 6f596e1 (patterns, generator, rf-patterns), c74989d (bench, make
target, check lines), 3770246 (16x16 keeps 4 start cycles, rf-patterns holds the
energy cycles), 9d8eaf9 (rf-ext orders tt first in the short form only),
1cf713d (a tt run earlier in the same bench invocation serves the ss/ff state).
The 32x8 runs and every slowreads run used the bench and patterns of c74989d
(unchanged by 3770246); the 16x16 ss/ff runs and the fault rows run whole used
3770246; two runs repeated at 1cf713d (section 3) give the same figures.

## 1. The whole pattern at ss and ff: which reads are the latest, and why

Method: every read cycle of the whole pattern, every DOUT bit, the last 50 %
crossing in [t_k - 0.01 T, t_k + 0.98 T] and its direction, exactly as
`rw::simulate` takes them (the results agree with each run's `results.tsv` to
the last digit), from `waves_rw_<c>.txt` of the baseline's runs
(`build/rf/<n>/readwrite_extracted/<c>/`, and the fault copies'
`build/faults/rf_read_stack_<n>/build/rf/<n>/readwrite_extracted/ss/`). The
analysis scripts are not committed (they ran outside the tree: `edges.py`, `nb.py`,
`topcyc.py`, `report_ana.py`, Python/numpy; no simulation). Cycles are numbered
from 0 as in `short.pat`; "c12" is its cycle 12.

### 1.1 The latest reads per run

| variant | corner | block | latest rise: cycle, word (row), bit, DOUT bit before | next slowest reads (cycle: % earlier) | slowest read without a write beside it | latest fall: cycle, word, bit | next |
|---|---|---|---|---|---|---|---|
| rf16x16 | ss | clean | 2.2081 ns: c12, w13 (row 13), bit 12, was 0 | c15 0.05, c7 0.11, c6 0.28 | c16 0.63 % | 1.0403 ns: c1, w0, bit 0 | c9 0.24 % |
| rf16x16 | ff | clean | 0.8753 ns: c12, w13 (row 13), bit 12, was 0 | c7 0.06, c15 0.14, c6 0.15 | c16 0.68 % | 0.4442 ns: c1, w0, bit 0 | c9 0.21 % |
| rf16x16 | ss | fault | 2.3593 ns: c12, w13 (row 13), bit 12, was 0 | c15 0.05, c7 0.09, c5 0.26 | c16 0.62 % | 1.0403 ns: c1, w0, bit 0 | c9 0.25 % |
| rf8x32 | ss | clean | 2.0463 ns: c5, w6 (row 6), bit 7, was 0 | c6 0.02, c7 0.31, c3 0.94 | c10 0.95 % | 1.1322 ns: c1, w0, bit 0 | c6 0.99 % |
| rf8x32 | ff | clean | 0.8211 ns: c5, w6 (row 6), bit 7, was 0 | c6 0.13, c7 0.52, c3 0.88 | c10 0.97 % | 0.4835 ns: c1, w0, bit 0 | c6 0.80 % |
| rf8x32 | ss | fault | 2.1511 ns: c6, w2 (row 2), bit 5, was 0 | c5 0.02, c7 0.28, c10 0.81 | c10 0.81 % | 1.1322 ns: c1, w0, bit 0 | c6 0.98 % |
| rf32x8d2 | ss | clean | 2.2263 ns: c22, w26 (row 26), bit 2, was 1 | c29 0.04, c20 0.25, c6 0.26 | c34 0.91 % | 1.0137 ns: c6, w2, bit 4 | c14 0.06 % |
| rf32x8d2 | ff | clean | 0.8954 ns: c29, w18 (row 18), bit 4, was 1 | c22 0.04, c12 0.09, c20 0.10 | c34 0.88 % | 0.4333 ns: c6, w2, bit 4 | c14 0.03 % |
| rf32x8d2 | ss | fault | 2.8530 ns: c29, w18 (row 18), bit 4, was 1 | c22 0.06, c12 0.24, c20 0.24 | c34 0.46 % | 1.0120 ns: c6, w2, bit 4 | c22 0.05 % |
| rf32x8m2 | ss | clean | 2.2389 ns: c6, w2 (row 1), bit 5, was 0 | c22 0.00, c29 0.35, c30 0.45 | c32 0.45 % | 1.9103 ns: c1, w0, bit 1 | c6 0.43 % |
| rf32x8m2 | ff | clean | 0.8841 ns: c6, w2 (row 1), bit 5, was 0 | c22 0.02, c29 0.02, c32 0.21 | c32 0.21 % | 0.7900 ns: c1, w0, bit 0 | c26 0.36 % |
| rf32x8m2 | ss | fault | 2.3906 ns: c6, w2 (row 1), bit 5, was 0 | c22 0.01, c29 0.26, c30 0.43 | c32 0.51 % | 1.9108 ns: c1, w0, bit 1 | c6 0.44 % |

(`python3 report_ana.py`; the latest rise is R2's clock-to-out in
every run, the latest fall the Liberty re-measure's `cell_fall`.)

### 1.2 Rising edges by the data of the neighbouring read bitlines

A rising DOUT edge is a read of a 1: the read stack discharges RBL. Mean / max
of the rising edges (ps, count), grouped by what the two neighbouring columns'
cells in the read row store: the mirrored neighbour ("partner", its RBL 0.54 um
away, 7.1 fF, reports/rf_read_stack.md) and the next one ("other"); a 1 there
discharges that RBL too. Edge columns have one neighbour. At a column mux of 2
both neighbours of a column are columns of the other word of the row (physical
column = bit x 2 + bank); "?" there: that word not written yet (power-up).

| variant | corner | block | partner 0, other 0 | partner 0, other 1 | partner 1, other 0 | partner 1, other 1 | edge column |
|---|---|---|---|---|---|---|---|
| rf16x16 | ss | clean | 2202 / 2208 (28) | 2189 / 2202 (28) | 2045 / 2050 (28) | 2036 / 2042 (28) | 2100 / 2113 (16) |
| rf16x16 | ff | clean | 873 / 875 (28) | 868 / 872 (28) | 817 / 819 (28) | 814 / 817 (28) | 837 / 841 (16) |
| rf16x16 | ss | fault | 2353 / 2359 (28) | 2339 / 2352 (28) | 2157 / 2162 (28) | 2149 / 2155 (28) | 2227 / 2240 (16) |
| rf8x32 | ss | clean | 2039 / 2046 (30) | 2025 / 2037 (30) | 1946 / 1948 (30) | 1935 / 1941 (30) | 1974 / 1986 (8) |
| rf8x32 | ff | clean | 817 / 821 (30) | 813 / 817 (30) | 784 / 785 (30) | 780 / 782 (30) | 794 / 799 (8) |
| rf8x32 | ss | fault | 2144 / 2151 (30) | 2131 / 2143 (30) | 2030 / 2032 (30) | 2018 / 2023 (30) | 2064 / 2077 (8) |
| rf32x8d2 | ss | clean | 2204 / 2226 (24) | 2194 / 2221 (24) | 2064 / 2097 (24) | 2057 / 2095 (24) | 2114 / 2133 (32) |
| rf32x8d2 | ff | clean | 888 / 895 (24) | 884 / 894 (24) | 835 / 847 (24) | 832 / 847 (24) | 854 / 861 (32) |
| rf32x8d2 | ss | fault | 2817 / 2853 (24) | 2809 / 2845 (24) | 2548 / 2605 (24) | 2542 / 2604 (24) | 2649 / 2669 (32) |
| rf32x8m2 | ss | clean | 2187 / 2239 (13) | 2218 / 2224 (4) | 2070 / 2081 (17) | 2065 / 2068 (4) | 2112 / 2130 (14) |
| rf32x8m2 | ff | clean | 881 / 884 (11) | 877 / 881 (4) | 825 / 829 (17) | 824 / 825 (4) | 839 / 846 (14) |
| rf32x8m2 | ss | fault | 2328 / 2391 (20) | 2367 / 2374 (4) | 2183 / 2197 (17) | 2176 / 2179 (4) | 2237 / 2255 (14) |

(`python3 report_ana.py`, second table; the mux-2 rows leave out
the 49 edges whose neighbours were unwritten.)

### 1.3 What makes a read late

1. **The neighbouring read bitlines (data).** The latest rising edges are the
   bits whose partner RBL stays precharged: 93-196 ps later at ss than with the
   partner discharging too (16x16: 2202 against 2045 ps mean; the faulty 16x16
   2353 against 2157; 8x32 the least, 2039 against 1946), 33-56 ps at ff; the
   other neighbour adds 4-14 ps; an edge column (one neighbour) lies between. This is the coupling of two
   mirrored RBLs found in reports/rf_read_stack.md, and it is the largest
   data effect by far. At mux 2 it is the other word of the row that decides.
2. **Distance from the sense and from the word-line driver: not visible.** Row 0
   is farthest from the sense (which sits above the top row) and nearest the
   write column; the read word-line drivers are on the left, so the last
   column is the farthest from them. The latest reads are spread over the
   array: word 13 (row 13, second from the sense) on 16x16, words 26 and 18 on
   rf32x8d2, word 2 (row 1) and word 26 (row 13) on rf32x8m2, word 6/2 on 8x32.
   Within one read, the bits with the same neighbourhood lie within 1 ps of
   each other on the 16x16 at ff (bits 1-14, `edges.py` list) and the latest bit
   is not the last column (bits 12, 7, 2/4, 5). Whatever the word-line RC and
   the RBL length add between the extremes is below the cycle-to-cycle spread
   of item 4.
3. **A write in the same cycle makes the read later.** The slowest read with no
   write beside it is 0.2-1.0 % earlier than the slowest read beside a write, in
   every run (column "slowest read without a write"). The mechanism was not
   probed; the write port's clock and bitline activity in the same cycle is
   the obvious candidate.
4. **The cycle's history.** Reads with the same neighbourhood and a write
   beside them still differ by up to 1.3 % (rf32x8d2 ss, 2197-2226 ps): the DOUT
   word before, the address and data changes into the cycle, the word written
   beside it. The transitions tested (number of read-address bits changing,
   write-data changes, the bit's own previous value) do not order them. The
   same few reads are the slowest at ss and ff, clean and faulty: c12 (then c15,
   c7) on 16x16, c5/c6 on 8x32, c22 and c29 on rf32x8d2, c6 and c22 on rf32x8m2;
   on every 32x8 run c22 is within 0.06 % of the latest. Both a 0 -> 1 rise and
   the recovery of a 1 that dips while the output latch is transparent count:
   the two latest reads of rf32x8d2 are such recoveries ("was 1").
5. **Falling edges** (a stored 0: RBL stays precharged, the latch path) spread
   by only 0.2-1.5 %; the latest is the **first read after power-up** (c1, word
   0 in row 0, read the cycle after its write; DOUT is 1 in every bit from
   power-up) on 16x16, 8x32 and rf32x8m2, and c6 (word 2) on rf32x8d2.
6. **The read-stack fault** moves only the rising edges (16x16 +151 ps, 8x32
   +105 ps, rf32x8d2 +627 ps, rf32x8m2 +152 ps at ss) and keeps the order of the
   slowest reads (the two latest of rf32x8d2 swap, 0.06 % apart).

So at ss and ff the figures of the whole pattern come from: its first two
cycles (latest fall), its write-only cycle 2 and its last cycles (energies), and
a handful of reads whose slowness is data and history, not position.

## 2. The patterns

Both are written by `tests/cases/rf/gen_patterns.tcl` (`pat::corners`,
`pat::slowreads`) into `tests/cases/rf/<words>x<bits>/` and held by the gate's
`rf-patterns` (`benches/rf/check_patterns.tcl`).

### 2.1 corners (the extracted ss and ff runs)

Cut from the whole pattern, per organisation (`pat::corner_cut`: 16x16 start 4,
slowest read c12; 32x8 start 7, slowest read c22):

- the whole pattern's first P cycles, verbatim from power-up: the first read
  (latest fall), the write-only cycle 2 (write energy) and the cycle after it (a
  cycle's energy window, t_k - 0.01 T .. t_k + T, holds the input changes into
  the next cycle, 0.45 T before its edge); on 32x8 up to c6, a slowest read;
- the slowest read k with the cycle before it, verbatim (the read, the write
  beside it, the DOUT word and the addresses before it);
- the last 4 cycles verbatim (the last write with a read, the first read-only
  cycle, the idle cycle and the read-only cycle: idle and read energy);
- set-up cycles between them, each a write with a read (so that the write-only,
  read-only and idle cycles are exactly the whole pattern's), writing the words
  those kept reads need with their data of the whole pattern, and the other word
  of each such row as it is in the whole pattern at that cycle (at mux 2 it is
  the neighbourhood); each set-up read reads back the oldest word written and
  not yet read. The top row (nearest the sense) is written and read back; row 0
  is written and read back the next cycle; every DOUT bit rises and falls.

| organisation | whole | corners | kept verbatim | set-up cycles |
|---|---|---|---|---|
| 16x16 | 19 | 15 | c0-c3, c11-c12, c15-c18 | 5 (words 15, 13, 12, 9, 11) |
| 32x8 (rf32x8d2, rf32x8m2) | 35 | 19 | c0-c6, c21-c22, c31-c34 | 6 (words 30, 26, 27, 17, 19, 18) |
| 8x32 | 11 | - | (its slowest reads are c5/c6 and the end needs c7-c10: a cut is the whole pattern) | - |

What the ss/ff run leaves to the tt run: a write and read back of every other
word (at tt, both views).

`rf-patterns` checks, besides "committed = generated" and the expectations:
the cycles of `corners.pat` that are cycles of `short.pat` form runs of at
least two cycles; the start is the whole pattern's first 4 cycles and the end
its last 4; every write-only, read-only and idle cycle is the whole pattern's
and is followed by its next cycle; at every kept read the word read and the
other word of its row hold what they hold in the whole pattern; every DOUT bit
rises and falls; word 0 and the top word are written and read back. Self-tests:
every set-up write with other data is caught, and a missing read-only cycle.

A first cut kept only 3 start cycles on 16x16: its write energy came out
-3.9 % (ss) and -3.4 % (ff) against the whole pattern's, because cycle 2's
window held the input changes into a set-up cycle instead of c3 (runs of
c74989d, `make -s RF_NAME=rf16x16 rf-bench VIEW=extracted CORNER=ss|ff`,
E_write 2270.4 / 3484.8 fJ against 2362.4 / 3607.3 fJ). Commit 3770246 keeps
c3 and makes `rf-patterns` hold every energy cycle to this rule (the 3-cycle
file fails it: "cycle 2 (w) is not followed by the whole pattern's next cycle").

### 2.2 slowreads (the read-stack fault at ss)

Word 0 (row 0, farthest from the sense) holds 0101.., word 2 holds 1010..,
words 1 and 3 hold 0 (the other words of rows 0 and 1 at mux 2); then three
reads and nothing else: word 0, word 2, word 0. Every 1 read has 0s on both
sides (at mux 1 in its own word, at mux 2 in the other word of the row): every
rising edge is in the slowest neighbourhood of section 1.3, item 1; every DOUT
bit rises and falls in the last two reads. 7 cycles on every organisation.
`rf-patterns` checks these properties (and catches a 1 beside a 1).

## 3. Evidence: the clean blocks at ss and ff

Whole: the baseline's run; short: this branch's (corners). Percentages are
short against whole.

| variant | corner | cycles whole / short | R2 clock-to-out whole / short (ns, %) | latest rise | latest fall | E_write (fJ) | E_read | E_idle | leakage pA/bit | ffh pA/bit | bit errors | R2 verdict | CPU s whole / short |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rf16x16 | ss | 19 / 15 | 2.2081 / 2.2063 (-0.083) | 2.2081 / 2.2063 (-0.083) | 1.0403 / 1.0403 (+0.000) | 2362.4 / 2362.4 (+0.000) | 2796.1 / 2794.6 (-0.052) | 1070.7 / 1071.9 (+0.118) | 888.68 / 888.68 (+0.000) | - | 0 / 0 | PASS / PASS | 257 / 200 |
| rf16x16 | ff | 19 / 15 | 0.8753 / 0.8753 (+0.010) | 0.8753 / 0.8753 (+0.010) | 0.4442 / 0.4442 (+0.000) | 3607.3 / 3607.3 (+0.000) | 4323.2 / 4320.3 (-0.067) | 1645.9 / 1645.9 (-0.003) | 305.38 / 305.38 (+0.000) | 37470.5 / 37470.5 (+0.000) | 0 / 0 | PASS / PASS | 231 / 191 |
| rf8x32 | ss | 11 (whole kept) | 2.0463 / 2.0463 (+0.000) | 2.0463 / 2.0463 | 1.1322 / 1.1322 | 3290.6 / 3290.6 | 4216.2 / 4216.2 | 1463.9 / 1463.9 | 891.73 / 891.73 | - | 0 / 0 | PASS / PASS | 167 / 171 |
| rf8x32 | ff | 11 (whole kept) | 0.8211 | | | | | | | | 0 | PASS | 158 / (not run again) |
| rf32x8d2 | ss | 35 / 19 | 2.2263 / 2.2263 (+0.003) | 2.2263 / 2.2263 (+0.003) | 1.0137 / 1.0137 (+0.000) | 2095.6 / 2095.6 (+0.000) | 2475.0 / 2479.7 (+0.190) | 987.3 / 988.2 (+0.092) | 1107.85 / 1107.85 (+0.000) | - | 0 / 0 | PASS / PASS | 466 / 281 |
| rf32x8d2 | ff | 35 / 19 | 0.8954 / 0.8950 (-0.039) | 0.8954 / 0.8950 (-0.039) | 0.4333 / 0.4333 (+0.000) | 3199.9 / 3199.9 (+0.000) | 3784.3 / 3790.1 (+0.154) | 1519.3 / 1519.4 (+0.009) | 392.68 / 392.68 (+0.000) | 46746.9 / 46746.9 (+0.000) | 0 / 0 | PASS / PASS | 432 / 267 |
| rf32x8m2 | ss | 35 / 19 | 2.2389 / 2.2389 (+0.000) | 2.2389 / 2.2389 (+0.000) | 1.9103 / 1.9103 (+0.000) | 2024.7 / 2024.7 (+0.000) | 2576.2 / 2577.5 (+0.052) | 959.5 / 959.0 (-0.055) | 1013.69 / 1013.69 (+0.000) | - | 0 / 0 | PASS / PASS | 467 / 285 |
| rf32x8m2 | ff | 35 / 19 | 0.8841 / 0.8841 (+0.000) | 0.8841 / 0.8841 (+0.000) | 0.7900 / 0.7900 (+0.000) | 3085.0 / 3085.0 (+0.000) | 3924.2 / 3924.3 (+0.002) | 1460.6 / 1460.8 (+0.008) | 338.13 / 338.13 (+0.000) | 42769.5 / 42769.5 (+0.000) | 0 / 0 | PASS / PASS | 447 / 273 |

(`python3 evidence.py`. CPU "whole": the baseline gate's per-check
CPU of `<n>-ext-<c>` (8 checks side by side); "short": user + system time of the
same make command under `/usr/bin/time -v`, logs `<tag>_corners_<c>.log` in a run folder outside the tree, not committed.
The rf8x32 ss line is the whole pattern run again with this branch's bench
(c74989d + 3770246): every figure identical to the baseline's.)

Repeated at 1cf713d (the head of the bench changes): rf32x8d2 ss and rf16x16 ff
give every figure of the table again, to the last digit
(logs `d2_corners_ss_head.log`, `r16_corners_ff_head.log`, outside the tree, not committed).

Every figure the issue names agrees within 0.2 % (R2 within 0.09 %, the latest
rise and fall within 0.09 %, the energies within 0.19 %, the leakage to the
printed digit at ss, ff and ffh), with the same verdicts (0 bit errors, R2
PASS). Where the short run's latest edge is not bit-identical it comes from a
replicated read: the verbatim start is bit-exact (every edge of c1-c6, 0.00 ps,
`replica.py`, not committed), the kept slowest read lands within 0.4-4.7 ps of its
original (16x16 c12: 2206.3 against 2208.1 ps; rf32x8d2 c22: 2226.3 against
2226.3), the last three cycles within 0.3-3.8 ps and the first of the last four
(whose own predecessor differs) within 8 ps: the same order as the 80 ps step's
error at ss (`rw::tmax`).

Figures of these runs the issue does not name: the DOUT hold (earliest
departure, datasheet only) agrees within 0.4 % except rf16x16 ss, +1.54 %
(0.8892 -> 0.9029 ns). That is the bench's measure, not the pattern: it takes
the first waveform sample past 10 % of VDD, not the crossing, so it moves by up
to one time step (80 ps at ss). Interpolated, the same read (c12 of the whole,
c8 of corners) departs at 0.8726 and 0.8702 ns. The bits compared drop (e.g.
256 -> 128 on 32x8 at ss/ff); the short-form datasheet prints them.

### 3.1 The checks that read the ss/ff runs, on the short runs

Run in this branch's build (the short ss/ff runs above; tt and the rest the
baseline's), with the gate's own command lines (`tclsh tests/checks/views.gen.tcl`,
`tclsh tests/checks/rf.gen.tcl`):

| check | baseline (gate at 81dd749) | short runs |
|---|---|---|
| views-rf16x16-lib-ss | cell_rise -0.92 %, cell_fall -0.48 %: pass | -0.83 %, -0.48 %: pass |
| views-rf16x16-lib-ff | -1.31 %, -0.70 %: pass | -1.32 %, -0.70 %: pass |
| views-rf32x8m2-lib-ss | -1.51 %, -2.03 %: pass | -1.51 %, -2.03 %: pass |
| views-rf32x8m2-lib-ff | -1.55 %, -1.58 %: pass | -1.55 %, -1.58 %: pass |
| views-rf8x32-lib-ss/ff | pass | pass (whole pattern) |
| views-<n>-leak-ss/ff (rf16x16, rf8x32, rf32x8m2) | -0.80/-3.28, -0.85/-2.68, -0.58/-3.19 %: pass | the same figures: pass |
| views-<n>-model (rf16x16, rf8x32, rf32x8m2; Icarus and Verilator, tt ss ff records) | pass | pass (80, 48, 128 read cycles per simulator) |
| rf-drive | pass | pass (rf16x16 2.206 ns against 2.191, 0.7 %; rf32x8d2 2.226 / 2.208; rf32x8m2 2.239 / 2.217) |
| drive-wrong-<n>-high/low (all four) | caught | caught (5.7 % / 6.4 % apart) |
| `make rf-datasheet rf-spec` per variant | 31 / 22 / 22 / 22 ok, 0 FAIL | 31 / 22 / 22 / 22 ok, 0 FAIL |
| rf-patterns, worst-rf, unmet-complete | pass | pass |

rf32x8d2 has no views yet (`views-rf32x8d2-pending`). The short-form datasheet
(`build/rf/<n>/datasheet/<n>.md`) says which pattern each corner ran and that the
ss/ff standby state is the tt run's.

## 4. Evidence: the read-stack fault at ss

Whole: the baseline's fault copies (`build/faults/rf_read_stack_<n>/`); short:
`make -s RF_NAME=<n> rf-bench VIEW=extracted CORNER=ss RF_PATTERNS=slowreads
RF_LEAK=none` on the same faulty blocks (logs `f*_slowreads_ss.log`, outside the tree, not committed).

| variant | whole R2 (ns) | slowreads R2 (ns) | difference | latest fall whole / slowreads | R2 verdict whole / slowreads | bit errors | transient s whole / slowreads (`sim_s`) | CPU s slowreads bench |
|---|---|---|---|---|---|---|---|---|
| rf16x16 | 2.3593 | 2.3515 | -0.33 % | 1.0403 / 1.0379 | PASS / PASS | 0 / 0 | 225 / 90 | 89 |
| rf8x32 | 2.1511 | 2.1476 | -0.16 % | 1.1322 / 1.1274 | PASS / PASS | 0 / 0 | 138 / 91 | 91 |
| rf32x8d2 | 2.8530 | 2.8516 | -0.05 % | 1.0120 / 1.0099 | **FAIL / FAIL** | 0 / 0 | 550 / 98 | 99 |
| rf32x8m2 | 2.3906 | 2.3858 | -0.20 % | 1.9108 / 1.9099 | PASS / PASS | 0 / 0 | 583 / 103 | 103 |

The clock-to-out of the read-only pattern is within 0.33 % of the whole
pattern's on every variant (the 1 % asked), a little earlier, as item 3 of
section 1.3 predicts for reads without a write beside them; its latest rise is
a read of word 2 or word 0 with both neighbouring bitlines precharged. R2's
verdict is unchanged on each variant.

The slow-Liberty re-measure of the faulty rf16x16 (row
`rf_read_stack_lib_rf16x16`): `cell_rise` -7.26 % against the Liberty with the
whole pattern (baseline `build/faults/rf_read_stack_lib_rf16x16/fault.log`),
-6.96 % with slowreads (2.3515 ns against 2.1879; 5 % allowed): still caught;
`cell_fall` -0.48 / -0.26 %.

The rows run whole through the fault runner with the new command (a copy of
`tests/faults/faults.tsv` with the five read-stack commands changed,
kept outside the tree; `tclsh tests/faults/run.tcl <row> -list <that copy>` in this branch at 3770246, under `/usr/bin/time -v`):

| row | verdict with the new command | CPU s before (baseline gate) | CPU s after |
|---|---|---|---|
| rf_read_stack_rf32x8d2 | caught by spec row R2 (2.8516 ns FAIL) | 557 | 215 |
| rf_read_stack_lib_rf16x16 | caught by lib_check (cell_rise -6.96 %) | 309 | 199 |
| rf_read_stack_rf32x8m2 | NOT caught (R2 2.3858 ns PASS; listed miss U36, as before) | 589 | 206 |
| rf_read_stack_rf16x16 | NOT caught (R2 2.3515 ns PASS; listed miss U8, as before) | 304 | 192 |
| rf_read_stack_rf8x32 | NOT caught (R2 2.1476 ns PASS; listed miss U35, as before) | 227 | 193 |

## 5. The standby leakage of the short runs

The corners pattern writes 12 of 16 (16 of 32) words; the rest hold what
power-up gave them, so its own end state is not the whole pattern's. The
ss/ff run therefore takes the state the **tt run of the whole pattern** leaves
(`state_rw_tt.ic` and its DC operating point `op_rw_tt.txt` in the tt run's
folder), scales every node voltage by VDD(corner) / VDD(tt), and solves the DC
operating point at ss, ff and, from the ff point, ffh (`rw::tt_source`,
`rw::leakage`, `rw::scale_nodesets`); the inputs sit at the whole pattern's last
values (the same as the short pattern's: its end is the whole pattern's end).
`rw::check_state` still requires every stored bit and every DOUT to hold the
state. The bench refuses a missing tt run, one that is not of the whole
pattern, or a state older than the netlist ("run the whole pattern at tt
first"; tried: an error before any simulation). The gate's check lines put
`<name>-ext-ss` and `<name>-ext-ff` after `<name>-ext-tt` (only for an
organisation with a corners pattern); `make rf-ext` runs tt first, then ss and
ff side by side.

The figures (table of section 3) equal the whole pattern's own to every printed
digit at ss, ff and ffh on every variant: the two DC solves land on the same
operating point, which is what makes the leakage a property of the stored state
and not of the transient. Cost: the critical path of one variant's extracted
runs becomes tt + ss (16x16: about 215 + 200 s) instead of the longest single
run.

## 6. CPU

| item | before (baseline gate CPU) | after | saved |
|---|---|---|---|
| rf16x16-ext-ss / -ff | 257 + 231 | 200 + 191 | 97 |
| rf32x8d2-ext-ss / -ff | 466 + 432 | 281 + 267 | 350 |
| rf32x8m2-ext-ss / -ff | 467 + 447 | 285 + 273 | 356 |
| rf8x32-ext-ss / -ff | 167 + 158 | unchanged (whole pattern) | 0 |
| fault rows (5, whole rows: layout, DRC, LVS, extraction, bench, spec) | 309 + 304 + 227 + 557 + 589 = 1986 | 199 + 192 + 193 + 215 + 206 = 1005 | 981 |
| total (these 13 items) | 4611 | 2827 (8x32 counted unchanged) | 1784 |

The ss/ff "after" figures are single runs on a machine shared with other
workers; the baseline's were 8 checks side by side. The transient times
(`sim_s`, wall time of the ngspice run) tell the same: rf16x16 243/204 ->
183/159 s, rf32x8d2 528/465 -> 262/229 s, rf32x8m2 532/490 -> 268/240 s.

## 7. The read-stack fault rows

Each `rf_read_stack_<n>` row (n = rf16x16, rf8x32, rf32x8d2, rf32x8m2):

```
make -s spiceinit && make -s rf-signoff rf-publish RF_NAME=<n> && make -s rf-bench RF_NAME=<n> VIEW=extracted CORNER=ss RF_PATTERNS=slowreads RF_LEAK=none && make -s rf-spec RF_NAME=<n>
```

`rf_read_stack_lib_rf16x16`:

```
make -s spiceinit && make -s rf-signoff rf-publish RF_NAME=rf16x16 && make -s rf-bench RF_NAME=rf16x16 VIEW=extracted CORNER=ss RF_PATTERNS=slowreads RF_LEAK=none && tclsh benches/rf/lib_check.tcl -params "words 16 bits 16 mux 1 drive 1" -corner ss -cq readwrite -test none
```

Their `est` (CPU s on one core, measured above): rf16x16 192, rf8x32 193,
rf32x8d2 215, rf32x8m2 206, lib_rf16x16 199 (before: 410, 305, 620, 620, 420).

With this branch the old commands no longer work: a plain `rf-bench CORNER=ss`
on the extracted view takes the corners pattern and stops without the tt run
("standby leakage at ss: ... missing"), so the rows must change with it.

## 8. Not done, and limits

- The slowest read kept in corners (c12 on 16x16, c22 on 32x8) is this
  analysis's finding on the blocks of 81dd749 (unmerged extracted netlists). The
  gate cannot see, from the short runs alone, a change that moves the whole
  pattern's slowest read elsewhere (e.g. the parallel-device merge in
  `cells/rf/flow.tcl`); on every 32x8 run the next slowest reads are within
  0.06 % and on 16x16 within 0.14 %, so a reshuffle among them stays far inside
  0.5 %, but a new circuit should be checked again against the whole pattern at
  ss and ff (FORM=full runs every pattern at every corner).
- The schematic view's ss and ff runs (rf16x16 `sch-ss`, `sch-ff`) still run the
  whole pattern; they were not part of this item.
- rf8x32 keeps the whole pattern at ss and ff (no cut is shorter).
- The read-stack fault's slowreads has no leakage figure (RF_LEAK=none): the
  fault rows judge R2 or the Liberty's cell_rise only; their spec report lists
  R3 at ss as missing, as it lists every corner they do not run.
- The analysis scripts are not in the tree.
