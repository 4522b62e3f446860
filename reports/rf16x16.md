# 16x16 register file (issue 5): design notes

Figures per corner and view are in `datasheets/rf16x16.md` (generated from the
measurement files). This note gives what changed after extraction, why, and
what is still open. Every number here comes from a bench run named with it
(extracted view = the whole 16x16 extracted from the layout with C).

## What extraction showed, and the fixes

### 1. Input latches never opened (extracted tt, 120 of 256 bits wrong)
First extracted run of the block as drawn (tt, T = 2.2 ns): every read after
the first returned 0 in all bits that should be 1. Probing the deck: every
write cycle fired the word line of word 0 and `wbl` never followed `DIN`.
The write-side input latches are transparent while `ckl` = CLK or
CLK-delayed is low; `ck`/`ckb` (the buffered clock, ~50 fF of wire each plus
the read latches and the delay chain) were driven by 0.84/1.68 um inverters
and took ~450 ps per edge, so `ckl` only dipped to 0.3 V for ~0.1 ns before
the next rising edge: the latches never passed the new address or data.
- `Xckb`, `Xck` are now the 4/8 um buffer inverters (`cells/rf/netlist.tcl`).
- The delay chain that holds the write latches closed until the word lines are
  off went from 4 to 2 inverters (`delay_stages`). With 4, the extracted run
  at ss also failed the first read after the writes. The margin that is left:
  the write latches reopen about 7 gate delays after CLK falls; the
  group-0 predecoded line, which gates every write word line, falls after 4.

### 2. Read slower than the clock high phase (extracted ss)
The output latch is transparent while `le` (from `rclk` = CLK and RE) is high,
and closes a few gate delays after CLK falls. At ss with the first bench
period (3.4 ns) the read was not finished when it closed: `Y` of the latch was
caught half way (0.47 V) and DOUT sat mid-rail. Bench periods are now set
from the extracted clock-to-out (`benches/rf/readwrite.tcl`: tt 3.0, ss 5.0,
ff 2.0, ffh 2.5 ns); at ss T/2 = 2.5 ns equals the clock-to-out limit.

Read path at ss 1.08 V 125 C, extracted, first sizing, word 2 bit 12
(50 % crossings after the CLK edge):

| stage | delay |
|---|---|
| CLK -> rclk (clock AND) | 270 ps |
| rclk -> predecoded line (clocked predecoder, 51 fF line) | 360 ps |
| -> RWL (NAND + driver) | 400 ps |
| RWL -> RBL at VDD/2 (read stack) | 600 ps |
| RBL -> sense output S | 320 ps |
| S -> latch node Y | 240 ps |
| Y -> DOUT (10 fF load) | 200 ps |
| total | 2.39 ns |

Sizing variants, extracted ss, T = 5 ns, short pattern (each its own
layout, LVS and extraction; the chosen one then went through the full sign-off):

| variant | clock-to-out | area/bit |
|---|---|---|
| first sizing (ck 0.84/1.68, en 3/6, pd 1.5/1.5, lat 0.6/1.0) | 2.43 ns | 39.0 um2 |
| ck 1.2/2.2 | 2.37 ns | 39.0 um2 |
| ck 1.2/2.2, wl 2/4, lat 1.0/1.0 | 2.27 ns | 41.3 um2 |
| ck 1.2/2.2, wl 2/4, lat 1.0/1.0, en 4/8, pd 2/2 | 2.20 ns | 41.3 um2 |
| **ck 1.2/2.2, lat 1.0/1.0, en 4/8, pd 2/2 (chosen)** | **2.19 ns** | **40.1 um2** |

The wider word-line driver did not pay for its area. The output driver
(`out_*`) and the sense inverter are at the largest single finger the 4.2 um
column pitch allows (`olat` part b is 4.51 um wide with out 1.2/2.0).
Margin to the 2.5 ns limit at ss: 12 %.

### 3. Standby leakage landed on a metastable state
The leakage figure is a DC operating point from the node voltages the pattern
left (`.nodeset`). At ss with the 4-stage delay chain it read 118 nA per bit
(30 uA for the block): ngspice's direct Newton step failed, gmin stepping
dropped the nodesets, and 28 bitcells converged to their metastable point
(Q = QB = 0.51 V). `.options itl1=500` lets the direct step converge (0.21 uA
for the block, 833 pA/bit, as with the 2-stage chain), and the bench now
checks every bitcell Q/QB and every DOUT against the state it started from and
fails if any moved by more than 0.2 V. A transient average was tried instead
and rejected: it had not settled after 20 ns (37 to 103 nA against 43 nA DC at
tt).

## Planted faults
- `fault wbl_swap` (generator parameter): WBL/WBLB of column 0 exchanged at
  the write driver. The pattern test (schematic, tt) fails with 16 bit errors,
  all on bit 0.
- Read-stack nmos width halved (`benches/rf/fault_read_stack.tcl` (it lived until commit a1ab4cd; commit 2bb7fd0 took it out: the fault is now the patch `tests/faults/rf_read_stack.patch`)). Since
  issue 12 the halved stack (0.15 um, a dog-bone strip) is drawn in the
  layout of a fault copy `rf16x16_frs` (kit deck 0, LVS with sizes).
  Extracted ss, 'tight' pattern, T = 8 ns: clock-to-out 2.177 ns clean,
  2.327 ns with the fault (2.325 ns with the older netlist override). The
  fault stays inside the 2.5 ns limit: spec row R2 cannot catch it, and the
  check is not in the gate (it says "NOT caught" when run). Why, stage by
  stage, and where the stack does sit on the critical path:
  `reports/rf_read_stack.md`.

## Open points
- Energy per cycle in the extracted view is 2.5-2.7x the schematic's (per
  write at tt: 3.2 pJ with the CI pattern, 2.4 pJ over the full pattern set). The latch clocks `ckl`/`cklb` carry 175/154 fF of wire, `le`,
  `leb`, `pch` 75-98 fF, every predecoded line ~50 fF, and all toggle every
  cycle. Gating `ckl` with WE and `le`/`pch` per port would save most of it.
- The output latch window ties the minimum period to the clock-to-out (about
  2x). A self-timed read (replica bitline closing the latch) would remove that.
- DOUT is not glitch-free inside the clock-to-out window.
