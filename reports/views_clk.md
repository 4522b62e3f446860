# Register-file views: minimum period and CLK pulse widths

Written by `benches/rf/views_report.tcl -rev 440b57f` at commit ce85001, from the runs of
`FORM=full benches/rf/liberty.tcl -what period|mpwh|mpwl -corners <corner>` (the commands `make views-clk-<name>`
runs, one per item and corner, eight to ten at once on this machine's eight cores, one ngspice thread each,
2026-12-17) and `tclsh cells/rf/liberty.tcl -only clk`. Before: the Liberty files of commit 440b57f. Nothing here
was typed in.

## Definition

Pattern `tests/cases/rf/<words>x<bits>/worst.pat` (tests/cases/rf/gen_patterns.tcl, pat::worst), 12 cycles:
write only, read only, write and read together, idle; a word read the cycle after it is written; reads that
flip every DOUT bit; writes that flip every bit of their word; complementary addresses on both ports; WE and
RE low while the addresses and DIN move (DOUT must hold, nothing may be written). Every DOUT bit of every
checked cycle is sampled 0.98 T after the cycle's rising CLK edge, just before the next rising edge where a
register takes it: above 0.8 VDD for a 1, below 0.2 VDD for a 0. Each trial is a whole transient of the
extracted block from power-up (benches/rf/timing.tcl). Minimum period: 50 % duty, bisection in 0.5-0.8 T
(then 0.4-1 T) of the bench period T; pulse widths: the other phase a whole T, bisection in 0.1 ns to T/2; to
0.02 ns. The pattern before (`tight`) read no word the cycle after writing it with every bit flipping.

## Figures

| variant | corner | figure | before (ns) | now (ns) | last failing trial (ns) | first passing trial (ns) | CPU of the run (s) |
|---|---|---|---|---|---|---|---|
| rf16x16 | tt | minimum period | 1.7422 | 1.9500 | 1.9359 | 1.95 | 744 |
| rf16x16 | tt | CLK high | 0.8547 | 0.8766 | 0.8656 | 0.8766 | 1363 |
| rf16x16 | tt | CLK low | 0.7562 | 0.7562 | 0.7453 | 0.7562 | 1187 |
| rf16x16 | ss | minimum period | 2.9531 | 3.2617 | 3.25 | 3.2617 | 1220 |
| rf16x16 | ss | CLK high | 1.4688 | 1.4875 | 1.4688 | 1.4875 | 1890 |
| rf16x16 | ss | CLK low | 1.2063 | 1.2063 | 1.1875 | 1.2063 | 1612 |
| rf16x16 | ff | minimum period | 1.1562 | 1.2625 | 1.2437 | 1.2625 | 543 |
| rf16x16 | ff | CLK high | 0.5781 | 0.5781 | 0.5641 | 0.5781 | 868 |
| rf16x16 | ff | CLK low | 0.4938 | 0.4938 | 0.4797 | 0.4938 | 841 |
| rf8x32 | tt | minimum period | 1.8008 | 1.8516 | 1.8375 | 1.8516 | 769 |
| rf8x32 | tt | CLK high | 0.7125 | 0.7234 | 0.7125 | 0.7234 | 1242 |
| rf8x32 | tt | CLK low | 0.8984 | 0.8984 | 0.8875 | 0.8984 | 1269 |
| rf8x32 | ss | minimum period | 2.8750 | 3.0625 | 3.0508 | 3.0625 | 1150 |
| rf8x32 | ss | CLK high | 1.2063 | 1.2250 | 1.2063 | 1.225 | 1718 |
| rf8x32 | ss | CLK low | 1.4500 | 1.4500 | 1.4313 | 1.45 | 1655 |
| rf8x32 | ff | minimum period | 1.1758 | 1.1875 | 1.1687 | 1.1875 | 559 |
| rf8x32 | ff | CLK high | 0.4797 | 0.4797 | 0.4656 | 0.4797 | 895 |
| rf8x32 | ff | CLK low | 0.5781 | 0.5781 | 0.5641 | 0.5781 | 860 |

## Everything else unchanged

Each Liberty file before against now, entry type by entry type (benches/rf/lib_compare.tcl): the worst
difference of every other entry type must be zero.

| variant | corner | entry type | entries | worst difference | verdict |
|---|---|---|---|---|---|
| rf16x16 | tt | delay | 84 | 0.00 % | pass |
| rf16x16 | tt | transition | 84 | 0.00 % | pass |
| rf16x16 | tt | constraint | 40 | 0.0000 ns | pass |
| rf16x16 | tt | capacitance | 84 | 0.00 % | pass |
| rf16x16 | tt | leakage | 3 | 0.00 % | pass |
| rf16x16 | tt | energy | 8 | 0.00 % | pass |
| rf16x16 | tt | period | 2 | 0.2078 ns | reported |
| rf16x16 | tt | pulse_width | 2 | 0.0219 ns | reported |
| rf16x16 | tt | setting | 144 | 0.0000 ns | pass |
| rf16x16 | ss | delay | 84 | 0.00 % | pass |
| rf16x16 | ss | transition | 84 | 0.00 % | pass |
| rf16x16 | ss | constraint | 40 | 0.0000 ns | pass |
| rf16x16 | ss | capacitance | 84 | 0.00 % | pass |
| rf16x16 | ss | leakage | 3 | 0.00 % | pass |
| rf16x16 | ss | energy | 8 | 0.00 % | pass |
| rf16x16 | ss | period | 2 | 0.3086 ns | reported |
| rf16x16 | ss | pulse_width | 2 | 0.0187 ns | reported |
| rf16x16 | ss | setting | 144 | 0.0000 ns | pass |
| rf16x16 | ff | delay | 84 | 0.00 % | pass |
| rf16x16 | ff | transition | 84 | 0.00 % | pass |
| rf16x16 | ff | constraint | 40 | 0.0000 ns | pass |
| rf16x16 | ff | capacitance | 84 | 0.00 % | pass |
| rf16x16 | ff | leakage | 3 | 0.00 % | pass |
| rf16x16 | ff | energy | 8 | 0.00 % | pass |
| rf16x16 | ff | period | 2 | 0.1063 ns | reported |
| rf16x16 | ff | pulse_width | 2 | 0.0000 ns | reported |
| rf16x16 | ff | setting | 144 | 0.0000 ns | pass |
| rf8x32 | tt | delay | 84 | 0.00 % | pass |
| rf8x32 | tt | transition | 84 | 0.00 % | pass |
| rf8x32 | tt | constraint | 40 | 0.0000 ns | pass |
| rf8x32 | tt | capacitance | 126 | 0.00 % | pass |
| rf8x32 | tt | leakage | 3 | 0.00 % | pass |
| rf8x32 | tt | energy | 8 | 0.00 % | pass |
| rf8x32 | tt | period | 2 | 0.0508 ns | reported |
| rf8x32 | tt | pulse_width | 2 | 0.0109 ns | reported |
| rf8x32 | tt | setting | 144 | 0.0000 ns | pass |
| rf8x32 | ss | delay | 84 | 0.00 % | pass |
| rf8x32 | ss | transition | 84 | 0.00 % | pass |
| rf8x32 | ss | constraint | 40 | 0.0000 ns | pass |
| rf8x32 | ss | capacitance | 126 | 0.00 % | pass |
| rf8x32 | ss | leakage | 3 | 0.00 % | pass |
| rf8x32 | ss | energy | 8 | 0.00 % | pass |
| rf8x32 | ss | period | 2 | 0.1875 ns | reported |
| rf8x32 | ss | pulse_width | 2 | 0.0187 ns | reported |
| rf8x32 | ss | setting | 144 | 0.0000 ns | pass |
| rf8x32 | ff | delay | 84 | 0.00 % | pass |
| rf8x32 | ff | transition | 84 | 0.00 % | pass |
| rf8x32 | ff | constraint | 40 | 0.0000 ns | pass |
| rf8x32 | ff | capacitance | 126 | 0.00 % | pass |
| rf8x32 | ff | leakage | 3 | 0.00 % | pass |
| rf8x32 | ff | energy | 8 | 0.00 % | pass |
| rf8x32 | ff | period | 2 | 0.0117 ns | reported |
| rf8x32 | ff | pulse_width | 2 | 0.0000 ns | reported |
| rf8x32 | ff | setting | 144 | 0.0000 ns | pass |
