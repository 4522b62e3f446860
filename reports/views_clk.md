# Register-file views: minimum period and CLK pulse widths

Written by `benches/rf/views_report.tcl -rev f4bee20` at commit 3731691, from the runs of
`FORM=full benches/rf/liberty.tcl -what ref|period|mpwh|mpwl -corners <corner>` (the commands of `make views-clk-<name>`:
'ref' first at every corner, then one run per item and corner, eight at once on this machine's eight cores, one
ngspice thread each; code of commit 88e4377 (rf32x8m2's CLK low time at ff: 1102007), 2026-12-18/19) and `tclsh cells/rf/liberty.tcl -only clk`. Before: the Liberty files of commit f4bee20.
Nothing here was typed in.

## Definition

A trial is a whole transient of the extracted block from power-up (benches/rf/timing.tcl tm::clk_pass). It passes
when both hold:

1. every checked DOUT bit is right, sampled 0.98 T after the cycle's rising CLK edge, just before the next rising edge
   where a register takes it: above 0.8 VDD for a 1, below 0.2 VDD for a 0;
2. every CLK->DOUT arc of the run stays within the Liberty's: the latest rising and the latest falling clock-to-out
   (50 % to 50 %) and the largest rising and falling DOUT transition (20-80 %) are each at most 5 % above the
   characterisation's own 'ref' point (cell_rise, cell_fall, rise_transition, fall_transition at CLK 0.12 ns, 0.01 pF).

CLK has a 0.12 ns transition (20-80 %), which the Liberty states as CLK's max_transition, and DOUT carries 0.01 pF;
the other inputs have 0.03 ns edges. The maximum step is 20 ps. The minimum period uses pattern `worst`
(tests/cases/rf/<words>x<bits>/worst.pat, 12 cycles: every kind of cycle, a word read the cycle after its write,
reads and writes that flip every bit, complementary addresses, WE and RE low while the inputs move) at 50 % duty.
The CLK high time uses `worst` too, and the CLK low time uses `worst` followed by `clk_low` (eight
write-only cycles, an idle cycle that moves every address and DIN bit, then the first reads of words that hold
all ones; reports/rf_clk_low.md). For a pulse width the other phase is a whole bench period T. Bisection: the
period in 0.5-0.8 T (then 0.4-1 T), a pulse width in 0.1 ns to T/2 (then to T), to 0.02 ns.

Before: the same bisections on function alone, with pattern `worst` for all three figures, a 0.03 ns CLK edge
and a 40 ps step. At those figures the block read right, but its clock-to-out was up to 25 % later than the
Liberty's and its DOUT edges up to 5 times slower (reports/rf_clk_period.md). At the old CLK low times it lost
writes (reports/rf_clk_low.md).

## Figures

| variant | corner | figure | before (ns) | now (ns) | last failing trial (ns) | first passing trial (ns) | CPU of the run (s) |
|---|---|---|---|---|---|---|---|
| rf16x16 | tt | minimum period | 1.9500 | 2.0344 | 2.0203 | 2.0344 | 896 |
| rf16x16 | tt | CLK high | 0.8766 | 0.9313 | 0.9203 | 0.9313 | 1513 |
| rf16x16 | tt | CLK low | 0.7562 | 1.0188 | 1.0078 | 1.0188 | 3193 |
| rf16x16 | ss | minimum period | 3.2617 | 3.3555 | 3.3438 | 3.3555 | 1367 |
| rf16x16 | ss | CLK high | 1.4875 | 1.5813 | 1.5625 | 1.5813 | 2067 |
| rf16x16 | ss | CLK low | 1.2063 | 1.6750 | 1.6563 | 1.675 | 4436 |
| rf16x16 | ff | minimum period | 1.2625 | 1.4500 | 1.4313 | 1.45 | 614 |
| rf16x16 | ff | CLK high | 0.5781 | 0.7188 | 0.7047 | 0.7188 | 1020 |
| rf16x16 | ff | CLK low | 0.4938 | 0.6484 | 0.6344 | 0.6484 | 2130 |
| rf8x32 | tt | minimum period | 1.8516 | 2.1469 | 2.1328 | 2.1469 | 960 |
| rf8x32 | tt | CLK high | 0.7234 | 0.7891 | 0.7781 | 0.7891 | 1563 |
| rf8x32 | tt | CLK low | 0.8984 | 1.0734 | 1.0625 | 1.0734 | 3381 |
| rf8x32 | ss | minimum period | 3.0625 | 3.4961 | 3.4844 | 3.4961 | 1486 |
| rf8x32 | ss | CLK high | 1.2250 | 1.3375 | 1.3188 | 1.3375 | 2260 |
| rf8x32 | ss | CLK low | 1.4500 | 1.7500 | 1.7312 | 1.75 | 4736 |
| rf8x32 | ff | minimum period | 1.1875 | 1.3750 | 1.3563 | 1.375 | 648 |
| rf8x32 | ff | CLK high | 0.4797 | 0.5219 | 0.5078 | 0.5219 | 1050 |
| rf8x32 | ff | CLK low | 0.5781 | 0.6766 | 0.6625 | 0.6766 | 2291 |
| rf32x8m2 | tt | minimum period | 1.9500 | 2.1891 | 2.175 | 2.1891 | 962 |
| rf32x8m2 | tt | CLK high | 0.8109 | 0.8766 | 0.8656 | 0.8766 | 1548 |
| rf32x8m2 | tt | CLK low | 0.7344 | 1.0953 | 1.0844 | 1.0953 | 3312 |
| rf32x8m2 | ss | minimum period | 3.2617 | 3.5781 | 3.5664 | 3.5781 | 1445 |
| rf32x8m2 | ss | CLK high | 1.3938 | 1.5063 | 1.4875 | 1.5063 | 2122 |
| rf32x8m2 | ss | CLK low | 1.1875 | 1.7875 | 1.7687 | 1.7875 | 4598 |
| rf32x8m2 | ff | minimum period | 1.2625 | 1.3938 | 1.375 | 1.3938 | 632 |
| rf32x8m2 | ff | CLK high | 0.5359 | 0.5781 | 0.5641 | 0.5781 | 1040 |
| rf32x8m2 | ff | CLK low | 0.4797 | 0.6906 | 0.6766 | 0.6906 | 2248 |

## The bracket's trials

The last failing and the first passing trial of each figure, with the arcs each measured (rise / fall: latest
clock-to-out / largest transition, ns) or its bit errors.

| variant | corner | figure | trial (ns) | verdict and arcs |
|---|---|---|---|---|
| rf16x16 | tt | minimum period | 2.0344 | pass / rise 1.4164/0.0842 fall 0.7024/0.1295 |
| rf16x16 | tt | minimum period | 2.0203 | fail / rise 1.4213/0.0841 fall 0.7023/0.1295 |
| rf16x16 | tt | CLK high | 0.9313 | pass / rise 1.3508/0.0825 fall 0.7025/0.1295 |
| rf16x16 | tt | CLK high | 0.9203 | fail / rise 1.3508/0.0858 fall 0.7025/0.1295 |
| rf16x16 | tt | CLK low | 1.0188 | pass / rise 1.4160/0.0816 fall 0.7053/0.1295 |
| rf16x16 | tt | CLK low | 1.0078 | fail / rise 1.4253/0.0816 fall 0.7051/0.1295 |
| rf16x16 | ss | minimum period | 3.3438 | fail / rise 2.3218/0.1343 fall 1.0716/0.1990 |
| rf16x16 | ss | minimum period | 3.3555 | pass / rise 2.3168/0.1315 fall 1.0717/0.1990 |
| rf16x16 | ss | CLK high | 1.5625 | fail / rise 2.2213/0.1394 fall 1.0712/0.1989 |
| rf16x16 | ss | CLK high | 1.5813 | pass / rise 2.2207/0.1300 fall 1.0712/0.1989 |
| rf16x16 | ss | CLK low | 1.6563 | fail / rise 2.3391/0.1266 fall 1.0764/0.1990 |
| rf16x16 | ff | minimum period | 1.4313 | fail / rise 0.9040/0.0571 fall 0.4756/0.0864 |
| rf16x16 | ff | CLK high | 0.7188 | pass / rise 0.8991/0.0561 fall 0.4740/0.0864 |
| rf16x16 | ff | CLK high | 0.7047 | fail / rise 0.8993/0.0577 fall 0.4740/0.0864 |
| rf16x16 | ff | CLK low | 0.6344 | fail / rise 0.9449/0.0563 fall 0.4757/0.0864 |
| rf16x16 | ff | CLK low | 0.6484 | pass / rise 0.9329/0.0563 fall 0.4759/0.0865 |
| rf8x32 | tt | minimum period | 2.1469 | pass / rise 1.3234/0.0829 fall 0.7593/0.1318 |
| rf8x32 | tt | minimum period | 2.1328 | fail / rise 1.3297/0.0831 fall 0.7593/0.1318 |
| rf8x32 | tt | CLK high | 0.7781 | fail / rise 1.2644/0.0862 fall 0.7590/0.1314 |
| rf8x32 | tt | CLK high | 0.7891 | pass / rise 1.2633/0.0841 fall 0.7592/0.1316 |
| rf8x32 | tt | CLK low | 1.0625 | fail / rise 1.3323/0.0822 fall 0.7634/0.1318 |
| rf8x32 | tt | CLK low | 1.0734 | pass / rise 1.3231/0.0823 fall 0.7635/0.1318 |
| rf8x32 | ss | minimum period | 3.4844 | fail / rise 2.1713/0.1307 fall 1.1637/0.2028 |
| rf8x32 | ss | minimum period | 3.4961 | pass / rise 2.1659/0.1304 fall 1.1636/0.2028 |
| rf8x32 | ss | CLK high | 1.3375 | pass / rise 2.0568/0.1308 fall 1.1630/0.2025 |
| rf8x32 | ss | CLK high | 1.3188 | fail / rise 2.0585/0.1353 fall 1.1630/0.2026 |
| rf8x32 | ss | CLK low | 1.7312 | fail / rise 2.1769/0.1278 fall 1.1702/0.2028 |
| rf8x32 | ff | minimum period | 1.3563 | fail / rise 0.8795/0.0580 fall 0.5139/0.0881 |
| rf8x32 | ff | CLK high | 0.5219 | pass / rise 0.8424/0.0559 fall 0.5138/0.0882 |
| rf8x32 | ff | CLK high | 0.5078 | fail / rise 0.8443/0.0602 fall 0.5137/0.0884 |
| rf8x32 | ff | CLK low | 0.6625 | fail / rise 0.8923/0.0568 fall 0.5160/0.0884 |
| rf8x32 | ff | CLK low | 0.6766 | pass / rise 0.8801/0.0567 fall 0.5162/0.0883 |
| rf32x8m2 | tt | minimum period | 2.1891 | pass / rise 1.4273/0.0830 fall 1.2278/0.1379 |
| rf32x8m2 | tt | CLK high | 0.8656 | fail / rise 1.3718/0.0880 fall 1.2280/0.1382 |
| rf32x8m2 | tt | CLK high | 0.8766 | pass / rise 1.3717/0.0846 fall 1.2282/0.1379 |
| rf32x8m2 | tt | CLK low | 1.0844 | fail / rise 1.4355/0.0837 fall 1.2279/0.1384 |
| rf32x8m2 | tt | CLK low | 1.0953 | pass / rise 1.4261/0.0837 fall 1.2281/0.1383 |
| rf32x8m2 | ss | minimum period | 3.5781 | pass / rise 2.3491/0.1291 fall 1.9227/0.2118 |
| rf32x8m2 | ss | minimum period | 3.5664 | fail / rise 2.3541/0.1696 fall 1.9227/0.2117 |
| rf32x8m2 | ss | CLK high | 1.4875 | fail / rise 2.2581/0.1390 fall 1.9229/0.2122 |
| rf32x8m2 | ss | CLK high | 1.5063 | pass / rise 2.2577/0.1315 fall 1.9230/0.2120 |
| rf32x8m2 | ss | CLK low | 1.7875 | pass / rise 2.3492/0.1296 fall 1.9230/0.2120 |
| rf32x8m2 | ss | CLK low | 1.7687 | fail / rise 2.3654/0.1627 fall 1.9229/0.2120 |
| rf32x8m2 | ff | minimum period | 1.3938 | pass / rise 0.9417/0.0577 fall 0.8169/0.0920 |
| rf32x8m2 | ff | CLK high | 0.5781 | pass / rise 0.9109/0.0573 fall 0.8171/0.0922 |
| rf32x8m2 | ff | CLK high | 0.5641 | fail / rise 0.9109/0.0610 fall 0.8173/0.0916 |
| rf32x8m2 | ff | CLK low | 0.6906 | pass / rise 0.9467/0.0580 fall 0.8172/0.0921 |
| rf32x8m2 | ff | CLK low | 0.6766 | fail / rise 0.9593/0.0580 fall 0.8169/0.0921 |

## Everything else unchanged

Each Liberty file before against now, entry type by entry type (benches/rf/lib_compare.tcl): the worst
difference of every other entry type must be zero (CLK's max_transition is counted with the pulse widths).

| variant | corner | entry type | entries | worst difference | verdict |
|---|---|---|---|---|---|
| rf16x16 | tt | delay | 84 | 0.00 % | pass |
| rf16x16 | tt | transition | 84 | 0.00 % | pass |
| rf16x16 | tt | constraint | 40 | 0.0000 ns | pass |
| rf16x16 | tt | capacitance | 84 | 0.00 % | pass |
| rf16x16 | tt | leakage | 3 | 0.00 % | pass |
| rf16x16 | tt | energy | 8 | 0.00 % | pass |
| rf16x16 | tt | period | 2 | 0.0844 ns | reported |
| rf16x16 | tt | pulse_width | 3 | 0.3800 ns | reported |
| rf16x16 | tt | setting | 143 | 0.0000 ns | pass |
| rf16x16 | ss | delay | 84 | 0.00 % | pass |
| rf16x16 | ss | transition | 84 | 0.00 % | pass |
| rf16x16 | ss | constraint | 40 | 0.0000 ns | pass |
| rf16x16 | ss | capacitance | 84 | 0.00 % | pass |
| rf16x16 | ss | leakage | 3 | 0.00 % | pass |
| rf16x16 | ss | energy | 8 | 0.00 % | pass |
| rf16x16 | ss | period | 2 | 0.0938 ns | reported |
| rf16x16 | ss | pulse_width | 3 | 0.4687 ns | reported |
| rf16x16 | ss | setting | 143 | 0.0000 ns | pass |
| rf16x16 | ff | delay | 84 | 0.00 % | pass |
| rf16x16 | ff | transition | 84 | 0.00 % | pass |
| rf16x16 | ff | constraint | 40 | 0.0000 ns | pass |
| rf16x16 | ff | capacitance | 84 | 0.00 % | pass |
| rf16x16 | ff | leakage | 3 | 0.00 % | pass |
| rf16x16 | ff | energy | 8 | 0.00 % | pass |
| rf16x16 | ff | period | 2 | 0.1875 ns | reported |
| rf16x16 | ff | pulse_width | 3 | 0.3800 ns | reported |
| rf16x16 | ff | setting | 143 | 0.0000 ns | pass |
| rf8x32 | tt | delay | 84 | 0.00 % | pass |
| rf8x32 | tt | transition | 84 | 0.00 % | pass |
| rf8x32 | tt | constraint | 40 | 0.0000 ns | pass |
| rf8x32 | tt | capacitance | 126 | 0.00 % | pass |
| rf8x32 | tt | leakage | 3 | 0.00 % | pass |
| rf8x32 | tt | energy | 8 | 0.00 % | pass |
| rf8x32 | tt | period | 2 | 0.2953 ns | reported |
| rf8x32 | tt | pulse_width | 3 | 0.3800 ns | reported |
| rf8x32 | tt | setting | 143 | 0.0000 ns | pass |
| rf8x32 | ss | delay | 84 | 0.00 % | pass |
| rf8x32 | ss | transition | 84 | 0.00 % | pass |
| rf8x32 | ss | constraint | 40 | 0.0000 ns | pass |
| rf8x32 | ss | capacitance | 126 | 0.00 % | pass |
| rf8x32 | ss | leakage | 3 | 0.00 % | pass |
| rf8x32 | ss | energy | 8 | 0.00 % | pass |
| rf8x32 | ss | period | 2 | 0.4336 ns | reported |
| rf8x32 | ss | pulse_width | 3 | 0.3800 ns | reported |
| rf8x32 | ss | setting | 143 | 0.0000 ns | pass |
| rf8x32 | ff | delay | 84 | 0.00 % | pass |
| rf8x32 | ff | transition | 84 | 0.00 % | pass |
| rf8x32 | ff | constraint | 40 | 0.0000 ns | pass |
| rf8x32 | ff | capacitance | 126 | 0.00 % | pass |
| rf8x32 | ff | leakage | 3 | 0.00 % | pass |
| rf8x32 | ff | energy | 8 | 0.00 % | pass |
| rf8x32 | ff | period | 2 | 0.1875 ns | reported |
| rf8x32 | ff | pulse_width | 3 | 0.3800 ns | reported |
| rf8x32 | ff | setting | 143 | 0.0000 ns | pass |
| rf32x8m2 | tt | delay | 84 | 0.00 % | pass |
| rf32x8m2 | tt | transition | 84 | 0.00 % | pass |
| rf32x8m2 | tt | constraint | 40 | 0.0000 ns | pass |
| rf32x8m2 | tt | capacitance | 66 | 0.00 % | pass |
| rf32x8m2 | tt | leakage | 3 | 0.00 % | pass |
| rf32x8m2 | tt | energy | 8 | 0.00 % | pass |
| rf32x8m2 | tt | period | 2 | 0.2391 ns | reported |
| rf32x8m2 | tt | pulse_width | 3 | 0.3800 ns | reported |
| rf32x8m2 | tt | setting | 143 | 0.0000 ns | pass |
| rf32x8m2 | ss | delay | 84 | 0.00 % | pass |
| rf32x8m2 | ss | transition | 84 | 0.00 % | pass |
| rf32x8m2 | ss | constraint | 40 | 0.0000 ns | pass |
| rf32x8m2 | ss | capacitance | 66 | 0.00 % | pass |
| rf32x8m2 | ss | leakage | 3 | 0.00 % | pass |
| rf32x8m2 | ss | energy | 8 | 0.00 % | pass |
| rf32x8m2 | ss | period | 2 | 0.3164 ns | reported |
| rf32x8m2 | ss | pulse_width | 3 | 0.6000 ns | reported |
| rf32x8m2 | ss | setting | 143 | 0.0000 ns | pass |
| rf32x8m2 | ff | delay | 84 | 0.00 % | pass |
| rf32x8m2 | ff | transition | 84 | 0.00 % | pass |
| rf32x8m2 | ff | constraint | 40 | 0.0000 ns | pass |
| rf32x8m2 | ff | capacitance | 66 | 0.00 % | pass |
| rf32x8m2 | ff | leakage | 3 | 0.00 % | pass |
| rf32x8m2 | ff | energy | 8 | 0.00 % | pass |
| rf32x8m2 | ff | period | 2 | 0.1313 ns | reported |
| rf32x8m2 | ff | pulse_width | 3 | 0.3800 ns | reported |
| rf32x8m2 | ff | setting | 143 | 0.0000 ns | pass |
