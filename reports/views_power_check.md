# Register-file views: CLK->DOUT against the worst and the best bit, internal_power against the pattern run

Two of the Liberty's entry types (the request 'Every Liberty entry type re-measured by an independent simulation', item 1). Two judges that simulate nothing compare the committed Liberty files
(views/<name>/<name>_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib) with the gate's own extracted pattern
transient (benches/rf/readwrite.tcl, the checks `<name>-ext-<corner>`): its results
(build/rf/<name>/readwrite_extracted/<corner>/results.tsv), its per-cycle DOUT record (dout_rw_<corner>.txt) and
its kept waveforms (waves_rw_<corner>.txt). Neither calls the characterisation's procedures (benches/rf/liberty.tcl
lc::*, not even loaded); both read the Liberty with tools/liberty.tcl.

- `benches/rf/dout_check.tcl`: cell_rise / cell_fall at the bench's grid point (CLK 0.03 ns, 0.01 pF) against the
  worst bit W and the best bit B of the run: (a) within 5 % of W, (b) f = (L - B) / (W - B) > 0.5 (nearer the
  worst bit than the best). Gate: `views-<name>-dout-<c>`, limits `views-<name>-dout-edges`.
- `benches/rf/power_check.tcl`: the CLK internal_power entries "WE & !RE", "!WE & RE", "!WE & !RE" against the
  run's write, read and idle energies, 30 %. Gate: `views-<name>-power-<c>`, limits `views-<name>-power-edges`.

The definitions, the data each side assumes and the reasons for the verdicts are in the scripts' headers. Every
figure below was printed by these checks; nothing was typed in.

## How the figures were made

Branch libpower, 2026-12-20, this machine with other work on it, 2 jobs, nice 19, FORM=short:

| figures | command | code |
|---|---|---|
| rf16x16 | `tclsh tools/run_checks.tcl -match 'views-rf16x16-[dp]o*' -jobs 2` | commit 1744042 (the same files, committed after the run started) |
| rf8x32 | `tclsh tools/run_checks.tcl -match 'views-rf8x32-[dp]o*' -jobs 2` | commit 1744042 |
| rf32x8m2 | `tclsh tools/run_checks.tcl -match 'views-rf32x8m2-[dp]o*' -jobs 2` | commit 6afcb26 |

Each runs the variant's layout, its three extracted pattern runs (the whole pattern `short` at tt; `corners` at ss
and ff on rf16x16 and rf32x8m2, `short` at every corner on rf8x32) and the new checks; the figures are the checks'
logs (build/test/views-<name>-{dout,power}-<corner>.log). The rf16x16 extracted runs were made twice
(`-match 'rf16x16-ext-*'` first): the same figures to the last digit. The words of the worst and best edges below
were printed by the final code's `tclsh benches/rf/dout_check.tcl -params .. -corner <c>` on the same records (no
simulation); the verdicts of that code are the same (every gate line's command run by hand on those records).

## CLK->DOUT: worst and best bit

W: the latest bit (the last 50 % crossing of a bit in a read, its latest over the reads: the bench's
clk_to_out_rise_ns / clk_to_out_fall_ns, re-derived from the waveforms to 1 ps); B: the bit whose latest edge is
the earliest; E: the earliest single edge of any bit in any read. ns after CLK (50 %); (bit, word read).

| variant | corner | entry | Liberty | W | B | W - B | Liberty vs W | f | E | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| rf16x16 | tt | cell_rise | 1.3160 | 1.3316 (11, 9) | 1.2758 (15, 5) | 4.19 % | -1.17 % | 0.72 | 1.2306 | pass |
| rf16x16 | tt | cell_fall | 0.6673 | 0.6691 (0, 0) | 0.6617 (13, 4) | 1.11 % | -0.27 % | 0.75 | 0.6601 | pass |
| rf16x16 | ss | cell_rise | 2.1879 | 2.2083 (12, 13) | 2.1031 (15, 13) | 4.77 % | -0.93 % | 0.81 | 2.0297 | pass |
| rf16x16 | ss | cell_fall | 1.0353 | 1.0399 (0, 0) | 1.0268 (15, 1) | 1.26 % | -0.45 % | 0.65 | 1.0262 | pass |
| rf16x16 | ff | cell_rise | 0.8638 | 0.8737 (12, 13) | 0.8362 (15, 13) | 4.29 % | -1.13 % | 0.74 | 0.8109 | pass |
| rf16x16 | ff | cell_fall | 0.4411 | 0.4432 (0, 0) | 0.4369 (15, 9) | 1.42 % | -0.48 % | 0.67 | 0.4364 | pass |
| rf8x32 | tt | cell_rise | 1.2306 | 1.2469 (7, 6) | 1.2109 (31, 6) | 2.89 % | -1.31 % | 0.55 | 1.1770 | pass |
| rf8x32 | tt | cell_fall | 0.7199 | 0.7269 (0, 0) | 0.7131 (13, 4) | 1.89 % | -0.96 % | 0.49 | 0.7120 | FAIL (b), U51 |
| rf8x32 | ss | cell_rise | 2.0265 | 2.0465 (7, 6) | 1.9846 (31, 6) | 3.02 % | -0.98 % | 0.68 | 1.9277 | pass |
| rf8x32 | ss | cell_fall | 1.1193 | 1.1341 (0, 0) | 1.1106 (13, 4) | 2.07 % | -1.30 % | 0.37 | 1.1089 | FAIL (b), U52 |
| rf8x32 | ff | cell_rise | 0.8091 | 0.8189 (7, 6) | 0.7956 (0, 2) | 2.85 % | -1.20 % | 0.58 | 0.7720 | pass |
| rf8x32 | ff | cell_fall | 0.4777 | 0.4828 (0, 0) | 0.4740 (13, 4) | 1.81 % | -1.05 % | 0.42 | 0.4726 | FAIL (b), U53 |
| rf32x8m2 | tt | cell_rise | 1.3257 | 1.3477 (5, 2) | 1.2835 (1, 3) | 4.76 % | -1.63 % | 0.66 | 1.2414 | pass |
| rf32x8m2 | tt | cell_fall | 1.1840 | 1.2042 (0, 0) | 1.1948 (7, 24) | 0.78 % | -1.68 % | -1.14 | 1.1528 | FAIL (b), U54 |
| rf32x8m2 | ss | cell_rise | 2.2050 | 2.2395 (5, 2) | 2.1438 (7, 6) | 4.27 % | -1.54 % | 0.64 | 1.9690 | pass |
| rf32x8m2 | ss | cell_fall | 1.8715 | 1.9088 (1, 0) | 1.8314 (6, 5) | 4.06 % | -1.96 % | 0.52 | 1.8274 | pass |
| rf32x8m2 | ff | cell_rise | 0.8704 | 0.8849 (5, 2) | 0.8523 (7, 6) | 3.69 % | -1.64 % | 0.56 | 0.8209 | pass |
| rf32x8m2 | ff | cell_fall | 0.7775 | 0.7895 (1, 0) | 0.7553 (6, 5) | 4.32 % | -1.51 % | 0.65 | 0.7529 | pass |

How far apart the worst and best bits are: 2.9-4.8 % rising, 0.8-2.1 % falling (rf32x8m2 at ss and ff: 4.1-4.3 %).
Every spread is under 5 %: a Liberty holding the best bit's delay passes term (a) (the comparison of
benches/rf/lib_check.tcl -cq readwrite) at every corner of every variant. Term (b) fails it at every corner
(f = 0; the cases best-for-worst-tt/ss/ff of views-<name>-dout-edges, on all three variants).

What (b) costs: where the bits lie close it asks the Liberty and the run to agree to half the spread. Every
committed entry lies 0.3-2.0 % below the run's worst bit. rf8x32's cell_fall (all three corners) and rf32x8m2's at
tt (below even its best bit) are nearer the best bit than the worst and fail: listed misses U51-U54 (spec/unmet.tsv).
The separate characterisation reported in that request found rf8x32's cell_fall 1.1-1.2 % faster than simulated at every corner.
The run's latest falling edge is, on every variant and at every corner, a read of word 0 (the pattern's first
read, in the row farthest from the sense); the characterisation's 'ref' reads words A and B (10 and 5 on rf16x16,
2 and 5 on rf8x32, 10 and 21 on rf32x8m2), never word 0. rf32x8m2's falling bits lie only 0.78 % apart at tt
(the whole pattern, 32 reads), 4.1-4.3 % at ss and ff (the corners pattern, 16 reads).
Whether the optimism comes from the slower word or from the two step sizes (10 ps against 40-80 ps) was not
analysed.

Not compared: rise_transition and fall_transition. The bench records no DOUT transition, and its step (60 / 80 /
40 ps at tt / ss / ff) is of the order of the transitions (0.05-0.20 ns at the grid point); no measurement was
added (spec/unmet.tsv U49).

## internal_power against the pattern run's energies

pJ per cycle. "run": results.tsv's e_write_fJ, e_idle_fJ, and e_read_fJ less the DOUT loads' charge (C VDD^2 per
bit that rises in the read, counted from the DOUT record, as the characterisation takes it out).

| variant | corner | write: Liberty / run | read: Liberty / run (e_read less load) | idle: Liberty / run | "WE & RE" (not compared) |
|---|---|---|---|---|---|
| rf16x16 | tt | 2.5631 / 2.9341 (-12.64 %) | 3.7417 / 3.4444 (3.5020 - 0.0576) (+8.63 %) | 1.1778 / 1.3353 (-11.80 %) | 6.0240 |
| rf16x16 | ss | 2.0487 / 2.3599 (-13.19 %) | 2.9957 / 2.7479 (2.7946 - 0.0467) (+9.02 %) | 0.9475 / 1.0729 (-11.69 %) | 4.8436 |
| rf16x16 | ff | 3.1423 / 3.6116 (-12.99 %) | 4.5970 / 4.2448 (4.3145 - 0.0697) (+8.30 %) | 1.4401 / 1.6505 (-12.75 %) | 7.3993 |
| rf8x32 | tt | 3.4230 / 4.1438 (-17.39 %) | 5.2529 / 5.1733 (5.2885 - 0.1152) (+1.54 %) | 1.6372 / 1.8104 (-9.57 %) | 8.0203 |
| rf8x32 | ss | 2.6014 / 3.2922 (-20.98 %) | 4.1918 / 4.1227 (4.2160 - 0.0933) (+1.68 %) | 1.3187 / 1.4638 (-9.91 %) | 6.5555 |
| rf8x32 | ff | 4.0982 / 5.0580 (-18.98 %) | 6.4712 / 6.3848 (6.5242 - 0.1394) (+1.35 %) | 1.9962 / 2.2222 (-10.17 %) | 10.0075 |
| rf32x8m2 | tt | 2.5287 / 2.5204 (+0.33 %) | 3.2916 / 3.1701 (3.1989 - 0.0288) (+3.83 %) | 1.0259 / 1.1939 (-14.07 %) | 5.3130 |
| rf32x8m2 | ss | 2.0118 / 2.0263 (-0.72 %) | 2.6377 / 2.5527 (2.5761 - 0.0233) (+3.33 %) | 0.8252 / 0.9616 (-14.18 %) | 4.2770 |
| rf32x8m2 | ff | 3.0866 / 3.0957 (-0.30 %) | 4.0400 / 3.8981 (3.9330 - 0.0348) (+3.64 %) | 1.2558 / 1.4703 (-14.59 %) | 6.5300 |

Every entry passes at 30 %. What the two sides' cycles hold (a cycle's window, about [tk, tk + T], also holds the
input changes into the next cycle):

- the characterisation (benches/rf/liberty.tcl lc::cycles ref, lc::power; CLK 0.12 ns, 10 fF, DOUT load charge
  taken out): the write flips every bit of the stored word (word B from X = 0101.. to NX = 1010..), its window
  holds RE rising and every RADDR bit; the read (mean of two, A and B in turn) moves every DOUT bit, its window
  every RADDR bit or RE falling; the idle cycle follows a read and nothing moves in it. The write and read
  entries are the every-bit-flips figures of that data.
- the pattern run (CLK 0.03 ns, 10 fF): the write is cycle 2 (into word 3 from its power-up content: how many
  stored bits flip is not known), its window holds 12 of 16 / 24 of 32 / 6 of 8 DIN bits (rf16x16 / rf8x32 /
  rf32x8m2), one WADDR bit, RE and 2 RADDR bits; the read is the last cycle (half the DOUT bits move), nothing in
  its window; the idle cycle holds RE rising and 2 RADDR bits (the next cycle reads). The check prints these per
  run.

The differences are the same at each corner to 4 %: the data's effect, not scatter. The write's grows with the
DIN bits in the run's window (-13 % at 16 bits, -17 to -21 % at 32, about 0 at 8); the idle cycle, with no data on
either side, differs by 10-15 % from RE and two RADDR bits alone. 30 % passes the committed files with 9 % to spare
and fails a factor of 2 (+100 % / -50 %, cases times-2, halved), an idle figure for a write (-52 % or more), a unit
slip and a missing entry. It does not tell a write and a read exchanged: they lie 17-26 % apart in the run. It is
no bound on the data: the issue's independent characterisation of rf8x32 found a write 4.42 pJ when every bit
flips and 2.20 pJ when none does, at tt. "WE & RE" has no figure in the run (spec/unmet.tsv U50).

## The limits tried (views-<name>-dout-edges, views-<name>-power-edges)

Every copy starts from a base that passes (the committed file with the compared entries set to the run's figures:
W for cell_rise and cell_fall, the run's energies for write, read and idle), so each case tries one term alone
whatever the committed figures. On rf16x16, rf8x32 and rf32x8m2, every case as it must be:

- dout: the base passes; cell_rise and cell_fall at W x 1.051 fail and x 1.049 pass (a); at the lower limit (on
  all three variants the midpoint of B and W, term (b)) f = 0.48 fails and 0.52 passes; term (a)'s low side on
  made-up figures (W 1, B 0.8): 0.949 fails, 0.951 passes; the three corners' bases with only ss's cell_rise at
  W x 1.051: ss fails, tt and ff pass; cell_rise and cell_fall exchanged: fail; the best bit's delay in both
  entries at tt, ss and ff: each fails on (b); a garbled entry, no Liberty, no results, no waveforms, no DOUT
  record, a garbled or another run's worst figure, waveforms cut short, a garbled DOUT record line: each fails
  with a named error.
- power: the base passes; write, read and idle each at the run's figure x 1.301 and 0.699 fail, x 1.299 and 0.701
  pass; the three corners' bases with only ss's write at x 1.301: ss fails, tt and ff pass; the idle figure for
  the write: fails; every entry x 2 and x 0.5: write, read and idle fail; the write's energy on fall_power: fails;
  no read group, a garbled "WE & RE", no results, no DOUT record, a garbled or zero energy, a garbled DOUT record
  line: each fails with a named error.

CPU of the new checks (the runs above): views-<name>-dout-<c> 0.2-0.5 s, -power-<c> 0.0-0.1 s, -dout-edges
7.8-12.3 s, -power-edges 0.8-0.9 s (est= 1, 1, 10, 2 in tests/checks/views.gen.tcl); about 35 s for the three
variants together.
