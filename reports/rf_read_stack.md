# The read-stack planted fault, investigated (issue 12, item 5)

Planted fault: both read-stack nmos of the 8T cell (ra, gated by RWL; rg, gated
by Q) at half their drawn width. Intended check: spec row R2, clock-to-out
<= 2.5 ns at ss 1.08 V 125 C, extracted view. Every figure below comes from the
commands named with it, run on 2026-12-16 in this branch (extracted = the
whole block extracted from its layout by Magic with C; ss = `mos_ss`, 1.08 V,
125 C; pattern 'tight', 7 cycles, 5 reads, every DOUT bit toggles; T = 8 ns,
the period the fault check uses so that a slow read shows as a slow
clock-to-out and not as a bit error).

**Update 2026-12-18: how the gate runs it now.** One faulty run per variant
(`faultprep-read_stack_<variant>`, `tests/faults/preps.tsv`: the patch
`tests/faults/rf_read_stack.patch` on a copy of the tree, the faulty block laid out, LVS-checked
and extracted with its parallel devices merged, then `slowreads.pat` at ss), judged by R2 and,
on rf16x16, by the slow Liberty's re-measure, each on a copy of that run. Gate of commit 0c0ad88
(`CI=true bash .ci/run`, clean clone, 2026-12-18): faulty clock-to-out at ss 2.3515 (rf16x16),
2.1476 (rf8x32), 2.8489 (rf32x8d2, R2 FAIL: caught) and 2.3854 ns (rf32x8m2); the rf16x16
`cell_rise` 2.3515 ns against the Liberty's 2.1879 ns (-7.0 %, beyond 5 %: caught). The sections
below are the investigation of 2026-12-16/17 and describe the checks of that time.

**Update 2026-12-17: caught, by the CI re-measure of the Liberty view (section 5).**
R2 still does not catch it on the 16x16; the gate's check `fault-rf-read-stack-16x16`
compares the drawn fault copy with the block's committed slow-corner Liberty, as
`views-rf16x16-lib-ss` compares the real block, and the fault copy's rising DOUT
edge is 6 % later than `cell_rise` (tolerance 5 %). Sections 1-4 are the
investigation of 2026-12-16, unchanged.

**Verdict (2026-12-16): R2 does not catch the fault.** Drawn in the layout of a fault copy
(`rf16x16_frs`, kit deck 0 errors, LVS with sizes), the fault moves the
extracted ss clock-to-out from 2.177 to 2.327 ns (+150 ps, +6.9 %), inside
the 2.5 ns limit that the block meets with 13 % margin. The main reason is the
kit, not the circuit: halving the drawn width of a 0.30 um device cuts its
current by only 21 % (narrow-width effect), and the discharge of the read
bitline (490 ps by hand) is about 80 % of the RWL -> RBL stage (615 ps),
which is 28 % of the path.
Where halving does halve the current (a 0.60 um stack, read drive 2), the
clock-to-out moves by +458 ps (1.835 -> 2.293 ns, netlist experiment; the
drive-2 block cannot be laid out yet), still inside R2. With 32 cells on a read bitline the
unfaulted block already misses R2 (2.533 ns). The fault stays uncaught
(row for `spec/unmet.tsv` at the end); its check is not in the gate.

## 1. Stage breakdown, with and without the fault

`benches/rf/stages.tcl` (new): one transient of the block with probes on
every node of the read path, 50 % crossings after the CLK edge, per read and
per bit, split into the two read paths; the worst bit of a path is the one
with the latest DOUT crossing. The worst clock-to-out it reports is the same
quantity as R2's (`benches/rf/readwrite.tcl`): 2176.7 ps clean and 2326.6 ps
with the drawn fault, against 2.1767 / 2.3266 ns from readwrite.

```
tclsh benches/rf/stages.tcl -view extracted -corner ss -period 8e-9
tclsh benches/rf/stages.tcl -params "name rf16x16_frs cell {rg_w 0.15 ra_w 0.15}" -view extracted \
      -corner ss -period 8e-9 -ext build/rf/rf16x16/fault_read_stack/layout/rf16x16_frs.spice
```

### Discharge path (the cell stores 1: the stack pulls RBL down) -- worst bit 7, word 0, both cases

| stage | clean (ps) | fault drawn (ps) | fault, netlist override (ps) | change |
|---|---|---|---|---|
| CLK -> rclk (clock AND) | 242 | 242 | 242 | 0 |
| rclk -> predecoded line `rpd0_0` | 287 | 287 | 287 | 0 |
| predecoded line -> RWL | 375 | 370 | 370 | -5 |
| RWL -> RBL at VDD/2 (read stack) | 615 | 729 | 728 | **+114** |
| RBL -> sense output S | 317 | 347 | 347 | +30 |
| S -> latch node Y | 189 | 199 | 199 | +10 |
| Y -> DOUT (10 fF) | 152 | 152 | 152 | 0 |
| **CLK -> DOUT** | **2177** | **2327** | **2325** | **+150** |
| RWL slew 20-80 % | 135 | 130 | 129 | |
| V(RBL) when RWL crosses 50 % | 1.157 V | 1.159 V | - | |
| V(RBL) when S crosses 50 % | 0.300 V | 0.326 V | - | |
| clock-to-out over the 28 toggling discharge bits | 2017 .. 2177 | 2130 .. 2327 | 2129 .. 2325 | |

### Hold path (the cell stores 0: RBL stays precharged, the latch opens on S = 0) -- worst bit 0, word 0

| stage | clean (ps) | fault drawn (ps) |
|---|---|---|
| CLK -> rclk | 242 | 242 |
| rclk -> leb (falls) | 168 | 168 |
| leb -> latch node Y (rises) | 348 | 348 |
| Y -> DOUT (falls) | 278 | 278 |
| **CLK -> DOUT** | **1036** | **1036** |

(The netlist-override column is the older form of the fault: the two devices
of the published extracted netlist set to w/2, junctions unchanged,
`frs::override` in `benches/rf/fault_read_stack.tcl` (it lived until commit a1ab4cd; commit 2bb7fd0 took it out: the fault is now the patch `tests/faults/rf_read_stack.patch`), `-how override`.)

### Read column at ss (same bench, column section)

| figure | 0.30 um stack (clean) | 0.15 um stack (fault) |
|---|---|---|
| stack current, V(RBL) = VDD / VDD/2 (RWL = Q = VDD) | 31.9 / 28.6 uA | 25.2 / 22.7 uA (**79 %**) |
| keeper current (0.3/1.3 pmos, S = 0), V(RBL) = 0.9 VDD / VDD/2 | 1.37 / 4.17 uA | same |
| sense inverter (0.3/1.0) trip point | 0.584 V | same |
| RBL capacitance of the worst bit's column (rbl7) | 25.1 fF | 23.8 fF |
| - extracted wire and coupling (in the cells 8.9, outside 9.2) | 18.1 fF | 18.1 fF |
| - of which coupling to the neighbouring RBL (rbl8) | 7.10 fF | 7.10 fF |
| - precharge gate line `pch` / sense output `s7` | 1.50 / 1.44 fF | same |
| - the 16 cells' read-stack devices (junction, overlap) | 4.6 fF | 3.3 fF |
| - periphery devices (precharge, keeper, sense gate) | 2.4 fF | 2.4 fF |
| C x integral dV / (I_stack - I_keeper), VDD -> VDD/2 | 490 ps | 602 ps (+112) |

A single nmos at L = 0.13 um, Vgs = Vds = 1.08 V, ss 125 C, as the kit's PSP
model gives it: 45.3 uA at W = 0.15 um (302 uA/um), 61.8 uA at 0.30 um
(206 uA/um), 124 uA at 0.60 um (207 uA/um), 265 uA at 1.2 um (221 uA/um)
(a one-off op deck; the bench's column section gives the stack figures).
Below 0.30 um the current per micron rises steeply: a narrow device is
relatively stronger. At tt 27 C the stack ratio 0.15/0.30 is 0.75.

### Why halving the stack does not double the stage, let alone the total

Each candidate of the issue, tested:

| candidate | measured | verdict |
|---|---|---|
| the worst bit is a bit whose RBL stays high (stack not on its path) | the worst bit is a discharge bit in both runs (bit 7, word 0, cycle 6); the hold path ends at 1.036 ns and does not move | **no**: the stack is on the worst path |
| the worst-case search picks a different path with the fault | same read, word and bit before and after; each of the 28 toggling discharge bits moves by 112 to 151 ps (151 where the neighbouring RBL stays high, 112 where it falls too), the order of the bits stays | **no** |
| halving the drawn width halves the read current | 31.9 -> 25.2 uA (-21 %), 28.6 -> 22.7 uA at VDD/2 | **yes, the main reason**: the fault is a -21 % current fault in this kit, so the discharge takes 1.30x, not 2x |
| RWL -> RBL is not all discharge | C x integral dV/(I_stack - I_keeper) from VDD to VDD/2 gives 490 ps of the measured 615 ps (602 of 729 with the fault: the hand figures predict +112 ps, measured +114); the rest is RWL's last half (slew 135 ps) and the precharge turning off, which kicks RBL 77 mV above VDD (1.157 V when RWL crosses 50 %: `pch` couples 1.5 fF into RBL) | **yes, part**: about 20 % of the stage does not scale with the stack |
| RBL capacitance dominated by the cells' junctions vs wire | rbl7: 25.1 fF, of it wire and coupling 18.1 fF (72 %; 7.1 fF to the neighbouring RBL alone), the 16 read-stack devices 4.6 fF (18 %), the periphery 2.4 fF; with the fault 23.8 fF: the drawn 0.15 um cell keeps its drain junction (the dog-bone's contact pad is as wide as before: drain area 0.1005 vs 0.102 um²), only the gate overlap shrinks | **wire-dominated; the C hardly moves** (-5 %): the narrower device does not make the bitline lighter |
| the keeper fights the stack | 4.2 uA against 28.6 uA at VDD/2: +10 % on the discharge integral (446 -> 490 ps) | **small**, the same in both runs |
| the sense inverter trip point | trip 0.584 V, above VDD/2, yet S crosses 50 % only when RBL is at 0.30 V (clean) / 0.33 V (fault): the inverter follows the RBL ramp; RBL -> S grows 317 -> 347 ps | **small**: +30 ps |
| the latch window | at T = 8 ns the latch is open during the whole read; Y follows S (S -> Y 189 -> 199 ps) | **no** |

Neighbour coupling, a side finding: the read bitlines of two mirrored columns
run 0.54 um apart (Metal2) and couple 7.1 fF (extracted). A column whose
neighbour discharges too (bits 5 and 6 of word 0) reaches VDD/2 118 ps before
one whose neighbour stays high (bits 4 and 7): 1401 vs 1519 ps after CLK
(clean), 1477 vs 1628 ps (fault). The worst case is data-dependent.

So the total moves by 150 ps because: the stack current drops 21 % (not 50 %);
the discharge is about 80 % of the RWL -> RBL stage (+114 ps); the sense
inverter follows the slower ramp (+30 ps) and the latch adds +10 ps; the other
1.06 ns of the path (clock AND, predecoder, word line, output driver) do not
change. R2's 2.5 ns leaves 323 ps. Scaling the part of the path that follows
1/I (150 ps for a 1/0.79 current ratio: about 560 ps), the stack current would
have to drop by about 35 % for R2 to fail.

## 2. The halved stack drawn in the layout of a fault copy

### The cell

`cells/bitcell/layout.tcl` now draws a read stack narrower than a contact pad
(cut 0.16 + 2 x 0.07 = 0.30 um) as a dog-bone: the active strip is `ra_w`
wide under the two gates and between them, and flares to 0.30 um at the RBL
and VSS contacts. The rules that set it (kit deck, `sg13g2_tech_default.json`):

- Cnt.c, Activ enclosure of Cont = 0.07: the pad around each contact stays 0.30 um.
- Gat.d, GatPoly space to Activ = 0.07: the pad's edge must keep 0.07 from the
  gate poly that crosses the narrow strip and runs on past it (end cap, Gat.c
  0.18, and the line to its contact). With the contact at the usual
  Cnt.f = 0.11 from the gate the pad edge would be 0.04 from the poly: drawn
  that way (a throw-away copy of the generator) the kit deck reports
  `Gat.d` twice on the cell and Magic 2 errors. So a flared contact sits
  Cnt.c + Gat.d = 0.14 from its gate: each end of the strip is 0.03 um longer.
- Gat.b, GatPoly space = 0.18: the gap between the two gates (no contact
  there) shrinks from 0.24 to 0.18 to pay for it, so the cell keeps its
  4.20 x 2.79 um pitch and the RBL/VSS contacts stay where they were.
- Act.a (Activ width 0.15), Act.b (notch 0.21: the notch between the pads is
  0.58), Gat.f (rectangular gate: the flare starts 0.07 outside the gate), Act.c
  (source/drain extension 0.23: 0.37) hold.

At 0.30 um and above nothing changes (the dog-bone branch is not taken).

| cell | pitch | kit deck (--antenna --no_density) | Magic DRC | netgen LVS | extracted ra / rg |
|---|---|---|---|---|---|
| rg_w = ra_w = 0.15 (fault) | 4.20 x 2.79 | 0 (cell), 0 (4x4) | 0, 0 | match, sizes; against the 0.30 schematic: property errors (FAIL, as it must) | w = 0.15, drain area 0.1005 um², perimeter 1.34 um |
| default 0.30 | 4.20 x 2.79 | 0, 0 | 0, 0 | match | w = 0.30, drain area 0.102 um², perimeter 1.28 um |
| rg_w = ra_w = 0.60 (drive 2) | 4.20 x **2.97** | 0, 0 | 0, 0 | match; against the 0.30 schematic: property errors | w = 0.60 |

`tclsh tests/cases/bitcell/read_stack.tcl -w 0.15` and `-w 0.6` (checks
`frs-bitcell-halved`, `frs-bitcell-drive2`).

The signed-off cell is unchanged: the default cell's GDS before and after the
change, compared layer by layer with a KLayout XOR (16 layers), differs in
nothing, for `rf_bitcell` and for `rf_bitcell_4x4`, labels included; its
extracted netlist has the same devices and capacitor values (the order of the
capacitors differs); the same XOR against the 0.15 um cell shows differences
on four layers (so it can fail). `$PYTHON_EXE tools/gds_xor.py a.gds b.gds
TOP` does the XOR. The whole rf16x16 laid out again after all the changes
of this branch is XOR-identical to the one built before them (16 layers, same
bounding box). `tests/cases/bitcell/default_geom.tcl`
(check `frs-bitcell-default-geom`) compares every shape, label and pin of the
default cell with the signed-off geometry (`rf_bitcell_default.geom`, written
from the commit before the change).

### A defect found on the way: the block LVS passed wrong sizes

`cells/rf/flow.tcl lvs` looked for "Property errors were found", which
netgen 1.5.321 never prints; it says "Netlists match uniquely with property
errors." The fault copy's layout (0.15 um stack) passed LVS against the
0.30 um schematic. Fixed (any "property errors" fails, as the bitcell and
slice flows already did); `tests/cases/rf/lvs_sizes.tcl` (check
`frs-rf-lvs-sizes`, after `rf16x16`) holds the 16x16 layout against its own
schematic (pass) and against a halved-stack schematic (must fail); with the
old flow it fails, with the new one it passes. The fault bench runs the same
self-test on the fault copy.

### The fault copy and R2

```
tclsh benches/rf/fault_read_stack.tcl        # code of commit a1ab4cd (removed since): default rf16x16; -params for a variant
```

`rf16x16_frs` = rf16x16 with `cell {rg_w 0.15 ra_w 0.15}` under
`build/rf/rf16x16/fault_read_stack/`: `cells/rf/flow.tcl layout` (the flow now
draws the bitcell master of a cell override itself, into `<dir>/bitcell`, so a
block can never be tiled with a master of other sizes than its schematic),
kit deck 0 errors and Magic 0 on the whole block (43 s), netgen LVS match
uniquely with sizes (1226 devices), the LVS size self-test, then
`benches/rf/readwrite.tcl -view extracted -corners ss -patterns tight -period {ss 8e-9}`
and the project's spec report on R2:

| | clock-to-out, extracted ss | R2 (<= 2.5 ns) |
|---|---|---|
| rf16x16 (signed off) | 2.1767 ns | PASS |
| rf16x16_frs, halved stack drawn | 2.3266 ns | **PASS: not caught** |
| rf16x16, halved stack by netlist override | 2.3253 ns | PASS |

Run time of the fault check (this machine, load 15-20 on 8 cores, one
process): 310 s (layout 65 s, DRC 43 s, LVS 1 s, readwrite ss 185 s of
simulation).

## 3. Where the read stack is on the critical path

### (a) 32 rows on one read bitline (32x8)

The layout generator does **not** build 32x8 (`words 32 bits 8`):
`rf magic: layout: control row K4 overflows (19.1 um)` - the twelve input
latches (RE, WE, 5+5 address bits) do not fit beside an 8-column array
(33.6 um). A local trial that widened the block for the control rows (not
committed) then stopped at the next limit: the 32-row word-line driver ANDs
three predecoded lines (groups 2+2+1) and `route: no Metal2 track assignment
for the 7 nets of a row of height 2.79`. The spec table has no rf32x8 rows
either. So R2 cannot be measured on an extracted 32x8 today
(`fault_read_stack.tcl -params "words 32 bits 8 name rf32x8" -judge rf16x16`
stops with the K4 message).

What a 32-row bitline does to the read path was measured instead on the
extracted 16x16 with 16 more cells of its own extracted `rf_bitcell` on every
read bitline (unselected rows on the column's write bitlines; word-line
length, decoder and periphery unchanged; `stages.tcl -extra_cells 16`):

| 32 cells per RBL (experiment) | clean | fault (0.15 um, drawn cell) | change |
|---|---|---|---|
| RWL -> RBL | 899 | 1064 | +165 |
| RBL -> S | 371 | 399 | +28 |
| S -> Y | 207 | 219 | +12 |
| **CLK -> DOUT** (worst: bit 7, word 0) | **2533** | **2734** | **+201 (+7.9 %)** |
| RBL capacitance of rbl7 (32 cells) | 38.6 fF | 36.0 fF | |

With 32 rows and the 16x16's read-path sizes the unfaulted block already
misses R2 (2.533 > 2.5 ns): R2 would flag the block, not the fault. A 32-row
organisation needs a faster read column (drive 2, or a sense stage that does
not wait for VDD/2) before R2 can say anything about the stack.

### (b) Read drive 2 (rg_w = ra_w = 0.60, periphery doubled)

The 0.60 um cell draws and signs off (table above), but it is 2.97 um tall:
the read strip (0.60) is now taller than the pull-down strip (0.42) and sets
the cell height. The register-file floor plan ties the bitcell height to its
2.79 um driver rows and refuses it (`layout: bitcell height 2.97 differs
from the driver row height 2.79`), so a drive-2 block cannot be laid out
today. Its fault copy (0.30 um) would also have the 2.79 um cell - a fault
copy with another array pitch than its clean twin; the drive-2 generator
should keep the pitch of the clean cell (a two-finger 0.30 um stack in the
2.79 um height, or a fixed strip height). `fault_read_stack.tcl -params`
takes any variant: it halves the variant's own `rg_w`/`ra_w`.

Here halving halves: the 0.60 um stack carries 65.8 uA, the 0.30 um one
31.9 uA (48 %). Measured on the extracted 16x16 as an experiment, since the
block cannot be drawn: the two read-stack devices of the cell set to 0.60 um
(netlist override, `frs::override` x2) and the read-column periphery on every
bitline twice as wide (`stages.tcl -column_scale 2`: precharge, keeper, sense
inverter; w, ad, as doubled, wiring unchanged), against the same with the
0.30 um stack (the fault):

```
tclsh benches/rf/stages.tcl -params "cell {rg_w 0.6 ra_w 0.6} pre_w 1.2 keep_w 0.6 sense_wn 0.6 sense_wp 2.0" \
      -view extracted -corner ss -period 8e-9 -ext <16x16 netlist, stack x2> -column_scale 2
tclsh benches/rf/stages.tcl -params "pre_w 1.2 keep_w 0.6 sense_wn 0.6 sense_wp 2.0" \
      -view extracted -corner ss -period 8e-9 -column_scale 2
```

| stage (worst bit 7, word 0) | drive 2: 0.60 um stack | drive 2 faulted: 0.30 um | change | (0.60 um stack, periphery x1) |
|---|---|---|---|---|
| RWL -> RBL | 402 | 756 | +354 | 355 |
| RBL -> S | 211 | 292 | +81 | 232 |
| S -> Y | 159 | 189 | +30 | 164 |
| Y -> DOUT | 150 | 151 | +1 | 151 |
| **CLK -> DOUT** | **1835** | **2293** | **+458 (+25 %)** | **1816** |
| RBL capacitance (rbl7) | 30.1 fF | | | 27.7 fF |
| C x integral dV / (I_stack - I_keeper), VDD -> VDD/2 | 280 ps | | | 248 ps |

In drive 2 the stack is clearly on the critical path and the fault costs
25 % - but 1.835 ns leaves 27 % margin to R2 and the faulted block, at
2.293 ns, still meets it: R2 does not catch the fault there either. (The
experiment keeps the 2.79 um cell and the 16x16 wiring; a real drive-2 cell
is 2.97 um tall, so its bitlines are 6 % longer.) With the periphery x1 and
the 0.60 um stack the block reads in 1.816 ns, and halving that stack gives
back the signed-off 2.177 ns (+361 ps).

## 4. Verdict, the unmet row, the checks

R2 catches the halved read stack nowhere where the unfaulted block meets
R2. A fixed 2.5 ns limit held by a block with 13 % margin cannot see a fault
worth 7 % of its clock-to-out (16x16), nor one worth 25 % in a block with
27 % margin (drive 2). A check that could: the read current or the
RBL discharge time itself (e.g. the bitcell's read-current row B6 with a
limit, or a limit on RWL -> RBL), which are not in the spec table and whose
limits are not for this helper to set.

Row for `spec/unmet.tsv` (id, what, measured, needed, reason, since):

```
R2-read-stack-fault	planted fault 'read-stack nmos width halved' (issue 6) caught by R2, clk_to_out <= 2.5 ns at ss 1.08 V 125 C, extracted	rf16x16_frs (rg_w = ra_w = 0.15 um drawn, kit deck 0, LVS with sizes): 2.327 ns; clean rf16x16 2.177 ns (+150 ps, +6.9 %); experiment 32 cells per RBL: 2.533 ns clean, 2.734 ns faulted; drive 2 (0.60 um stack, periphery x2, netlist experiment) 1.835 ns, halved 2.293 ns	R2 FAIL (> 2.5 ns) for the fault copy while the unfaulted block passes	in SG13G2 halving a 0.30 um read stack cuts its current by 21 % only (31.9 -> 25.2 uA, ss 125 C, narrow-width effect); the RBL discharge is ~490 of the 2177 ps path; R2 has 13 % margin at ss; where halving halves the current (drive 2, 0.60 -> 0.30 um) the block has 27 % margin and the fault costs 25 %; no spec row limits the read current or the RBL discharge time	2026-12-16
```

The fault check (`benches/rf/fault_read_stack.tcl` (it lived until commit a1ab4cd; commit 2bb7fd0 took it out: the fault is now the patch `tests/faults/rf_read_stack.patch`), `make rf-fault-read-stack`, removed with it)
says "NOT caught" and stays out of the gate. `tests/checks/frs.list` holds
what does catch something:

| check | what it catches | run time, one core (`taskset -c 0`) |
|---|---|---|
| `frs-bitcell-default-geom` | any change of the signed-off cell's geometry | 0.03 s |
| `frs-bitcell-halved` | the 0.15 um cell no longer drawable (DRC/LVS), or an LVS that ignores its width | 39 s |
| `frs-bitcell-drive2` | the same at 0.60 um | 39 s |
| `frs-rf-lvs-sizes` (after `rf16x16`) | a block LVS that passes wrong device sizes | 0.6 s (68 s when it has to lay the block out itself, see below) |

`frs-rf-lvs-sizes` reuses the 16x16 layout that the `rf16x16` check builds
(`after=rf16x16`, the list format of the preamble). The runner in this
branch (`tools/run_checks.tcl` of 7cda0e1) does not read `after=` and runs
the lists in name order, `frs` before `rf16x16`: the check then lays the
block out in its own folder (`build/rf/rf16x16/lvs_sizes/layout`, 68 s on one
core) instead of failing. The bitcell checks write `build/bitcell/rs_0.15`
and `build/bitcell/rs_0.6`, no other check's folder.

Run times of the benches (this machine, 8 cores shared, load 15-20, one
process each): `stages.tcl` extracted ss, short form (tight, 7 cycles):
4.8-8.4 min wall (transient 243-404 s, the column decks about 1 min);
full form (tight + short, 27 cycles): 18.8 min wall (transient 1117 s); it
finds the worst read a little later, 2191 ps (word 13, bit 8, RWL -> RBL
615 ps as in the short form). Schematic view, ss, short form: 282 s of
transient. Fault check: 310 s and 351 s (two runs; layout 65-75 s, DRC 43-52 s, LVS 1 s, readwrite ss about 3.5 min).

## 5. Caught by the CI re-measure of the Liberty view (2026-12-17)

Since issue 14 the gate holds every committed Liberty file against the block:
`views-<name>-lib-<corner>` takes the worst rising and falling DOUT edge of the
gate's own extracted pattern transient, at the bench's CLK edge (0.03 ns) and
DOUT load (10 fF), grid points of the tables, and fails when `cell_rise` or
`cell_fall` there differs by more than 5 %. That is the check a user of the
macro relies on: the timing a digital flow signs off with is the block's. A
halved read stack breaks exactly that promise at ss, by more than the
tolerance, while R2's 13 % margin hides it.

`benches/rf/fault_read_stack.tcl -check liberty -period 5e-9` (code of commit a1ab4cd, removed since; gate check
`fault-rf-read-stack-16x16`, release 2 with the views): the same drawn fault
copy `rf16x16_frs` as above (kit deck 0, Magic 0, LVS unique with sizes, the
LVS size self-test), the 'tight' pattern at ss at the bench period (5 ns, 96
bits, no bit error), its worst rising and falling DOUT edge against
`views/rf16x16/rf16x16_slow_1p08V_125C.lib` (re-characterised 2026-12-17 on
the present circuit) by the code of `benches/rf/lib_check.tcl`:

| | cell_rise (ns) | cell_fall (ns) |
|---|---|---|
| Liberty, slow, CLK slew 0.03 ns, load 0.01 pF | 2.1879 | 1.0353 |
| the real block, gate's pattern transient (`views-rf16x16-lib-ss`) | 2.1985 (-0.48 %: agrees) | 1.0384 (-0.30 %) |
| fault copy `rf16x16_frs` ('tight', T = 5 ns) | 2.3297 (**-6.09 %: beyond 5 %, caught**) | 1.0384 (-0.30 %) |

Only the rising edge moves: DOUT rises when the cell stores 1 and the stack
discharges RBL (section 1); a stored 0 leaves RBL precharged and its path has
no read-stack device in it. R2 on the same run: 2.3297 ns <= 2.5 ns, PASS.
The check ran in 194-203 s (layout 51 s, kit deck 34 s, LVS 1 s, transient
99 s, on a machine with every core busy). The margin over the tolerance is
1.1 %: a Liberty re-characterised later that moves `cell_rise` by more than
that would need the check to be looked at again; it prints both figures.

On rf32x8d2 (drive 2, 32 cells per read bitline) R2 itself catches the fault
(`fault-rf-read-stack-32x8d2`): 2.830 ns at ss, now also at the bench period of
5 ns (it ran at 8 ns before; no bit error at 5 ns; 175 s of which 156 s transient).
