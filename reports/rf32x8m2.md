# Column mux 2 (issue 13): rf32x8m2 design notes

`make rf-signoff rf-publish RF="words=32 bits=8 mux=2 drive=1"` (or `RF_NAME=rf32x8m2`,
now a row of `spec/variants.tsv`) draws a 32-word x 8-bit register file as 16 rows x
16 columns. Every figure below comes from a bench run named with it; the short
form (`FORM=short`) unless stated. Per-corner figures are in the generated
datasheet (`make rf-datasheet RF_NAME=rf32x8m2`, short form under `build/`).

## Architecture, and why

**Bit-interleaved columns** (physical column c = bit * 2 + bank). A bit's two
columns are neighbours, so its write driver and its output latch span two column
pitches (8.4 um) and every net between a column and its bit's circuits stays
inside those 8.4 um. The rejected alternative, bank-major columns (bank 0 in
columns 0-7, bank 1 in 8-15), needs the same thing in the cell (bank 0's word
line must cross bank 1's cells, and the other way round, so the cell needs a
second word-line track either way, or the word lines are segmented with a
driver in the middle of the array), and in addition eight sense outputs that
run 34 um (8 pitches) sideways to their output latches, stacked on horizontal
tracks over the read-column rows, plus either a write driver per column or
write-data wires of the same length. Interleaving needs no wire longer than a
bit's pitch outside the array.

**One write word line per bank and row, on the cell's Metal3.** The cell row
carries both banks' word lines: track 0 is today's WWL (y 1.79 um), track 1 is
0.41 um below it (y 1.38 um, 0.21 um Metal3 space to track 0, and still 1.28 um
from the cell edge). A bank-1 cell (`rf_bitcell_w1`) is the same cell with its two
access-gate straps (via2) moved from track 0 to track 1 on their lengthened
Metal2 pads; it draws only its own track as its WWL pin. So its interface, its
circuit and its LVS netlist are those of `rf_bitcell`, and the bank-0 cell *is*
`rf_bitcell`. The block paints both tracks over the whole row. The code is apart
from `cells/bitcell/layout.tcl` (`cells/bitcell/wwl.tcl` post-processes
`bitcell::geom`), so the read-stack change of branch h-frs merges without
conflict; tracks 2 and 3 (mux 4) also fit and are DRC- and LVS-clean as cells
(`tclsh cells/bitcell/flow.tcl layout|drc|lvs -wwl 4`).

**Half-select.** A write opens only the addressed bank's cells: the other bank's
cells of the same row keep their word line low, so the design never relies on
the write bitlines to protect a half-selected cell (the cell's pull-down/access
ratio is 1, a precharged bitline on an opened cell would flip it). The write
bitlines of a bit are shared by its two columns and driven by one driver (data
latch + two inverters): the driver sees 2 x 16 cells, the load of one rf32x8
column (32 cells), so one driver per bit is enough, as in rf32x8. The read word line is shared: both banks' cells of the row discharge
their read bitlines, every column has its precharge, keeper and sense inverter,
and the output latch (one tristate input per bank) takes the addressed bank's.

The two word-line tracks run side by side at minimum space over the whole row:
Magic extracts 15.6 fF between the two word lines of row 0, of the 22.2 fF it
puts on bank 1's word line outside the cells (each cell adds about 2 fF of its
own wiring and its two access gates). Measured with
`benches/rf/halfselect.tcl` (extracted, write bank 0 then bank 1 of row 0 with
opposite data, read both back): while one bank's word line fires, the other's
rises by **70.9 mV at ff** (1.32 V, -40 C) and 59.4 mV at tt, a small fraction
of the access devices' threshold; read-back 0 bit errors. (The schematic, without wires,
gives 10 mV.) The pattern test covers half-select too: the short 32x8 pattern
writes both words of every row (2k and 2k+1, one bank each) with data that
differ in two bits, in both orders (word 0 before word 1, word 31 before word
30), and reads them afterwards, so a write that reached the other bank's cell
would show as bit errors.

**Write-side strip.** A row has two write word-line drivers (bank 0, bank 1) in
the 2.79 um strip right of the array. The strip row has four Metal2 tracks; with
both drivers side by side before the write bus, the inputs of the inner driver
had to cross the outer one and five nets met over it (the router found no
assignment). The write bus therefore lies between them: `[jog 0][driver 0][jog
1][bus][driver 1]`, the bus ordered bank 1's clocked lines, shared lines, bank
0's clocked lines from the outside in, so each driver's inputs come from its own
side. Bank 1's word line leaves on Metal2 across the bus into jog 1 and runs on
its Metal3 track over driver 0; bank 0's Metal2 track is fixed above its cell
track so that its jog clears bank 1's track. Mux 4 would need the jogs of the
farther banks to cross the bus: the layout refuses it with a named error before
anything is written (`parameter 'mux' = '4' not supported by the layout
(allowed: 1, 2)`).

Other changes of the schematic for mux > 1 (mux 1 is untouched): the columns are
numbered c = bit * mux + bank (was bank-major); the per-bank output-latch enable
gates were named `Xle$b`, the names of the two LE buffers (`Xle0`, `Xle1`): now
`Xle_b$b`, `Xleb_b$b` (the mux-2 netlist had two `Xle0` and two `Xle1` before);
bank-1 cells are instances of `rf_bitcell_w1`, a copy of `rf_bitcell` under the
layout master's name, so that LVS matches the array hierarchically.
(Since then every cell of a variant carries the variant's name: in the block the two
masters are `rf32x8m2_bitcell` and `rf32x8m2_bitcell_w1`, taken in from the bitcell
flow's `rf_bitcell` and `rf_bitcell_w1`; README, "The register-file family".)

## Mux 1 and the default cell unchanged

Before the work (f0387bd) and after it (f72ab3e, the commits main merged), in this
worktree: `make rf-signoff rf-publish RF_NAME=rf16x16`, the same for rf32x8.
- GDS: `$PYTHON_EXE tools/gds_xor.py new.gds old.gds rf16x16`: 16 layers,
  0 XOR shapes, 2536 labels identical (rf32x8: 2462 labels, identical); the
  default cell `rf_bitcell.gds` and the bank-0 master of the mux-2 build: identical.
  (The branch's first version of the tool, which took a second top-cell name,
  did find the bank-1 master different from the cell: Metal2, Via2, Metal3, pin
  and label. Main keeps the read-stack branch's tool of the same name and use.)
- Schematic netlists `sch.spice`: byte-identical. LVS netlists: byte-identical.
  C-extracted netlists: identical once Magic's capacitor numbering (which changes
  from run to run) is taken out (each capacitor's two nodes and value sorted).
- Sign-off unchanged: rf16x16 kit deck 0, Magic 0, LVS unique match (1226
  devices); rf32x8 the same (1282 devices); areas 40.14 and 47.40 um2/bit.

## Sign-off of rf32x8m2 (code of main 64a4af1 + this branch)

| check | result |
|---|---|
| kit KLayout deck, `--antenna --no_density`, whole block | 0 |
| Magic drc(full) | 0 |
| netgen LVS | circuits match uniquely, no property errors, 31 pins matched (1246 devices after merging) |
| bank master `rf_bitcell_w1` alone (bitcell flow `-wwl 2`) | kit deck 0, Magic 0, LVS match |
| block | 126.59 x 89.24 um = 11297 um2, **44.13 um2/bit** |
| LEF (`make lef-one RF_NAME=rf32x8m2`, `views/rf32x8m2/rf32x8m2.lef`) | 31 pins on Metal4, on the track grid and on their GDS labels, OpenROAD reads and places it |
| planted fault `wwl_strap` (bank-1 cells on bank 0's track) | caught by block LVS; the faulty master alone still matches (then `benches/rf/fault_wwl_strap.tcl`, code of commit 4ed0c0e, removed since; now the patch `tests/faults/bitcell_wwl_strap.patch`, gate check `fault-bitcell_wwl_strap`) |
| read drive 2 (`RF="words=32 bits=8 mux=2 drive=2"`, for `spec/drive.tsv`) | kit deck 0, Magic 0, LVS match; 126.59 x 95.90 um, 47.42 um2/bit |

## Pattern bench (benches/rf/readwrite.tcl, short form)

| | view | tt | ss | ff | ffh |
|---|---|---|---|---|---|
| bit errors (of bits compared) | schematic | 0 (384) | 0 (256) | 0 (256) | |
| bit errors (of bits compared) | extracted | 0 (256) | 0 (256) | 0 (256) | |
| clock-to-out (ns) | schematic | 0.631 | 1.003 | 0.430 | |
| clock-to-out (ns) | extracted | 1.337 | **2.217** | 0.883 | |
| leakage per bit (pA) | schematic | 194.7 | 1016.5 | 351.7 | 39659 |
| leakage per bit (pA) | extracted | 201.8 | 1019.9 | 338.0 | 42913 |
| write energy per cycle (fJ) | schematic / extracted | 1159.5 / 3108.9 | 932.7 / 2484.3 | 1479.7 / 3815.0 | |
| read energy per cycle (fJ) | schematic / extracted | 1394.7 / 3501.0 | 1119.6 / 2817.8 | 1790.2 / 4312.4 | |

The schematic tt run includes the TAF pattern (384 bits), the others the short
pattern (256 bits), as the bench does now. The extracted ss clock-to-out,
2.217 ns, meets the 2.5 ns limit (R2) with 11 % margin; read drive 2 gives
1.972 ns. By the rule of `benches/rf/drive.tcl` (smallest drive with 10 %
margin, <= 2.25 ns) the organisation's default drive is 1, by 1.5 %:
`spec/drive.tsv` has the row (`tclsh benches/rf/drive.tcl report 32x8m2`, a new
form of the report that measures the named organisation only and keeps the
other rows). `make rf-spec RF_NAME=rf32x8m2`: 22 rows, 0 FAIL.
The figures of the first layout (before main's Metal4 pins) differed by at most
0.005 ns in clock-to-out and 1 % in energy.

## Against rf32x8 and rf16x16

| figure (extracted) | rf32x8 (mux 1) | **rf32x8m2** | rf16x16 |
|---|---|---|---|
| organisation | 32 rows x 8 | 16 rows x 16 | 16 rows x 16 |
| clock-to-out ss (ns) | 2.613 (fails 2.5) | **2.217** | 2.191 (datasheet) |
| clock-to-out tt (ns) | 1.559 | 1.342 | 1.322 (datasheet) |
| leakage per bit tt / ss (pA) | 212.2 / 1067.4 | 199.9 / 1019.9 | 164.3 / 830.5 (datasheet) |
| write energy per cycle tt / ss (fJ) | 3070.1 / 2488.6 | 3066.5 / 2484.3 | 2428 / 1942 (datasheet, 16-bit word) |
| read energy per cycle tt / ss (fJ) | 3176.0 / 2582.8 | 3457.6 / 2817.8 | 3394 / 2737 (datasheet, 16-bit word) |
| area per bit (um2) | 47.40 | 44.13 | 40.14 |

rf32x8 against rf32x8m2: the same patterns and bench, this worktree, the same
day (tt: short and TAF patterns, both before main's Metal4 pins; ss: short
pattern). rf16x16: `datasheets/rf16x16.md` (full form, its own 16-bit patterns),
so its energies and leakage are for another word and data set.
- Clock-to-out: the read bitline carries 16 cells instead of 32 (half the
  capacitance and half the unselected cells' leakage), which gains more than the
  twice longer read word line and the second tristate input on the latch node
  cost: 2.61 -> 2.22 ns at ss, within 1.2 % of rf16x16 (the same array).
- Write energy: the same as rf32x8 (each bit drives 32 cells' write bitlines in
  both; one word line of 8 cells in both).
- Read energy: +9 % over rf32x8: all 16 columns of the row are read (the other
  bank's 8 read bitlines and sense inverters switch for nothing), on read
  bitlines half as long.
- Leakage: -4 % against rf32x8 (fewer rows of word-line drivers and shorter read
  bitlines against more column circuits).
- Area: -7 % against rf32x8 (80.86 x 150.06 um: 64 word-line drivers on a 32-row
  array; rf32x8m2 has 48 on 16 rows, and the write column of a bit fits in two
  rows over its two pitches instead of three), +10 % against rf16x16. The second
  write driver per row costs 14.1 um of block width (4.9 um2/bit); drivers sized
  for 8 cells would save about half of that (not done: the write driver is the
  read driver's leaf, sized on rf16x16).

## Run times (short form, one core)

`SIM_THREADS=1` (one ngspice thread, as the gate uses on 2 cores), wall clock on
this machine (8 cores shared with other agents, load 5 to 12 during the runs):

| check | rf32x8m2 | rf32x8, same conditions |
|---|---|---|
| `rf32x8m2-layout` (layout, kit DRC, Magic DRC, LVS, extraction, publish, PNG) | 138 s | |
| `rf32x8m2-sch-tt` (short + TAF) | 696 s | 676 s |
| `rf32x8m2-ext-tt` (short) | 825 s | |
| `rf32x8m2-ext-ss` | 1075 s | 841 s (before the merge) |
| `rf32x8m2-ext-ff` (+ ffh operating point) | 734 s | |
| `rf32x8m2` (datasheet + spec rows) | < 1 s | |
| `fault-rf-wwl-strap` (layout + LVS of the faulty copy) | 116 s | |
| LEF (`lef-one`, the layout being fresh) | 2 s | |
| not in the gate: schematic ss (default threads, heavier load) / ff | 568 s / 440 s | |
| not in the gate: `halfselect.tcl` extracted ff + tt | 172 s | |

Before the merge, with the TAF pattern on the extracted tt run too, rf32x8m2
took 1058 s against rf32x8's 841 s at tt and 1093 s against 841 s at ss: the
extracted benches of the mux-2 block take about 1.3 x those of rf32x8 (its
extracted netlist has 18127 capacitors against 16698). Added to the gate, the
variant costs about 3500 s of CPU (layout, four benches, the planted fault) on
this machine; the gate's `est=` figures in `tests/checks/rf.gen.tcl` (60 s for
a schematic tt run, 300 s for an extracted tt run) are well below what the
schematic and extracted runs take here for rf32x8 as well.

## Open
- Mux 4: refused by the layout (the cells take four tracks; the write strip
  does not). A mux-4 strip would need the bus split per pair of drivers or the
  far banks' word lines on Metal4.
- A datasheet of rf32x8m2 from the full form (`make full`) was not run and none is committed (unmet row U5)
  (full form: every pattern at every corner, about an hour per extracted corner).
- spec/unmet.tsv U2 (main's row for this variant) can leave the list once the
  gate has run the variant's checks.
