# Register file: why the clock-to-out grows as the clock period shrinks 

**Finding.** At the Liberty's minimum period, two things make the read later. Both come from the
way the block is clocked, and neither has anything to do with the read bit line.

1. **The read address is decoded late (about +300 ps at ss).** The read-address latches are
   transparent only while the buffered clock `ck` is low. `ck` falls 0.38 ns after CLK falls.
   After that, the address takes 1.19 ns to pass the latch and its complement driver (rf8x32,
   ss). At T = 3.0625 ns that is 33 ps *after* the next rising CLK edge. The clocked
   predecoded line therefore waits for the address, not for `rclk`, and the read word line
   (RWL) rises 309 ps late. RBL, the sense output S and the latch node Y all move 300 ps
   later with it.
2. **The output latch closes on a half-switched node (a further +160 ps, and a slow edge).**
   The latch enable LE falls 0.82 ns after CLK falls, however far the read has got. At
   3.0625 ns, Y has crossed VDD/2 only 145 ps before LE's 50 % fall and is still at 0.34 V
   when it does. The latch's weak keeper then holds Y at 0.33-0.45 V for about 0.6 ns, and
   DOUT rises slowly out of that. Its 20-80 % time is 0.53 ns; at a 6 ns period it is
   0.13 ns.

On the extracted rf8x32 at ss, in the characteriser's own transient (Liberty 'ref' cycles,
0.12 ns CLK slew, 0.01 pF), the latest DOUT edge comes 2.521 ns after CLK at T = 3.0625 ns.
At 6 ns it comes at 2.061 ns; the Liberty says 2.0627 ns. That is +22 %: +0.30 ns from the
late word line and +0.16 ns from the latch. The growth is continuous below about 4 ns: +0.6 %
at 4.0 ns, +2.9 % at 3.6 ns, +9 % at 3.3 ns. The latch part appears only near the minimum
period.

The four candidates a separate characterisation's report named:
- The RBL precharge is complete. RBL is at 1.153 V when the RWL rises, against 1.178 V at
  6 ns, and RWL to RBL takes 479 ps against 489 ps.
- The previous read's DOUT is not cut. Falling DOUT edges (the hold path) take 1.16 ns at
  both periods.
- The previous read's word line is released 0.58 ns before the edge.
- The sense stage takes the same time (RBL to S 278 ps against 280 ps).

The output-latch candidate is real, but it comes second to the late address. The minimum
period itself is where the latch race is lost: in the minimum-period trial's own pattern,
3.0625 ns passes with DOUT at 1.053 V at the sample, and 3.0508 ns (the Liberty's last failing
trial) fails with DOUT at 0.756 V, still rising on the keeper.

## 1. What was run

All runs used the code of commit 15960b6 (branch hE-work, unchanged), on 2026-12-18. The
extracted netlists were built by `tclsh tools/run_checks.tcl -match rf8x32-layout -jobs 2`
and `tclsh tools/run_checks.tcl -match rf16x16-layout -jobs 1` (1 passed each). No bench,
characteriser or Liberty file was changed.

- **Probe transients.** These come from a script under build/ (not committed; its text is in
  the appendix): `tclsh build/rf/clkper/probe.tcl -params '<p>' -corner <c> -period <T> -kind
  mixed|worst -extra '<nets>'`. It uses the project's own pieces:
  - `stg::prepare` of benches/rf/stages.tcl, for the probe-friendly extracted netlist and the
    node names;
  - `lc::cycles mixed`, `lc::ramp` and `lc::data_tr` of benches/rf/liberty.tcl;
  - `rfb::deck -save`.

  `-kind mixed` is the Liberty's `ref` transient: 4 cycles, with every DOUT bit flipping in
  cycles 2 and 3. It uses a 0.12 ns CLK slew (20-80 %), 0.01 pF on every DOUT, 50 ps data
  edges, inputs changing 0.45 T before the edge, 50 % duty and tmax 10 ps. At 6 ns it
  reproduces the Liberty's middle grid point: 2.0614 ns against 2.0627 ns (rf8x32 ss; at 5 ns,
  the characteriser's own period, 2.0628 ns),
  1.2643 against 1.2658 (tt), 0.8413 against 0.8419 (ff), and 2.2242 against 2.2240
  (rf16x16 ss). These are the latest rising edges over all bits, from each run's `reads.tsv`.

  `-kind worst` is the minimum-period trial's pattern (`tests/cases/rf/8x32/worst.pat`). Its
  edges are the same as benches/rf/clk_check.tcl's, but with tmax 10 ps instead of 40 ps.

  The `-extra` nets were `ck ckb req raq0 rab0 raq1 rab1 raq2 rab2 rpd0_1 rpd0_2 rpd1_0 rpd1_1 xo0_yk xo1_yk xo2_yk xo3_yk` for rf8x32, and the same with `raq3 rab3` (and `rpd1_2` for
  `rpd1_0`) for rf16x16. The stage tables come from `tclsh build/rf/clkper/table.tcl -name rf8x32 -runs
  '<run folders>' -extra '<nets>'`, with the read selected by `-cycle 3 -bit 2 -row 2` (section
  2 and rf8x32 in section 4), by `-cycle 5 -bit 1 -row 2` (section 3), and for rf16x16 by
  `-cycle 2 -bit 1 -row 5 -lit rab1 -q raq1 -pd rpd0_1`. The
  figures come from `tclsh build/rf/clkper/figs.tcl -name rf8x32 -short mixed_ss_3.0625 -long
  mixed_ss_6 -cycle 3 -bit 2 -row 2 -lit rab0 -pd rpd0_2 -extra '<nets>' -out
  reports/rf_clk_period_rf8x32.png`, and the same for rf16x16 with `-cycle 2 -bit 1 -row 5
  -lit rab1 -pd rpd0_1`. Both draw through taf/plot.tcl.

| variant | corner | kind | periods run (ns) | CPU of each transient (s) |
|---|---|---|---|---|
| rf8x32 | ss | mixed | 3.0625, 3.3, 3.6, 4.0, 5.0, 6.0 | 129, 155, 161, 171, 220, 222 |
| rf8x32 | ss | worst | 3.0508, 3.0625, 6.0 | 375, 329, 631 |
| rf8x32 | tt | mixed | 1.8516, 6.0 | 101, 226 |
| rf8x32 | ff | mixed | 1.1875, 6.0 | 75, 206 |
| rf16x16 | ss | mixed | 3.2617, 6.0 | 138, 217 |

- **The stage bench, as it stands:** `tclsh benches/rf/stages.tcl -params 'words 8 bits 32'
  -corner ss -period 3.0625e-9` and `-period 6e-9` (tags clkper_ss_T3p0625 and
  clkper_ss_T6; 75 s and 112 s of CPU). Its pattern, `tight`, gives 2074 ps against 2014 ps.
  The whole +60 ps is in the predecoded-line-to-RWL stage (478 ps against 418 ps). Its
  slowest read (word 3 after word 7) moves only address bit 2, which reaches the word-line
  driver through one static inverter. The bench does not probe the address latch, so it
  cannot show more than this.

## 2. The read, stage by stage (rf8x32, ss, mixed cycles, cycle 3: word 2 read after word 5, bit 2, DOUT rising)

All times are in ps after the read's rising CLK edge (50 %). Columns:
- `ck`: the address latches' clock, falling (the latches open).
- `raq0` / `rab0`: address bit 0's latch output and its complement. Bit 0 goes 1 to 0, so
  `rab0` rises. It is the literal of row 2's clocked predecoder.
- `rpd0_2`: that predecoder's output (gated by `rclk`).
- `LE`: its falling edge (the output latch closes).
- `Y@LE`: the latch node when LE crosses 50 %.

| T (ns) | CLK falls | ck falls | raq0 | rab0 | rclk | rpd0_2 | RWL | RBL | S | Y | LE falls | Y@LE (V) | DOUT 50 % | DOUT 20-80 % | DOUT at 0.98 T (V) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| 3.0625 | -1531 | -1153 | -393 | **33** | 276 | **827** | **1267** | 1746 | 2024 | 2204 | 2349 | **0.340** | **2521** | **526** | 1.005 |
| 3.3 | -1650 | -1272 | -511 | -86 | 276 | 715 | 1153 | 1635 | 1915 | 2094 | 2499 | -0.009 | 2249 | 127 | 1.080 |
| 3.6 | -1800 | -1422 | -660 | -235 | 275 | 583 | 1020 | 1507 | 1787 | 1965 | 2620 | -0.019 | 2121 | 126 | 1.080 |
| 4.0 | -2000 | -1622 | -859 | -434 | 276 | 541 | 971 | 1459 | 1739 | 1917 | 2811 | -0.019 | 2074 | 126 | 1.080 |
| 5.0 | -2500 | -2122 | -1353 | -930 | 276 | 539 | 960 | 1449 | 1728 | 1906 | 3310 | -0.019 | 2063 | 126 | 1.080 |
| 6.0 | -3000 | -2622 | -1848 | -1428 | 276 | 539 | 958 | 1447 | 1727 | 1905 | 3810 | -0.019 | 2061 | 126 | 1.080 |

The address input itself moves at -0.45 T: -1378 ps at 3.0625 ns, before `ck` falls. In every
run the address therefore starts through the latch when `ck` falls, and then takes the same
time: 760 ps to `raq0` and 426 ps more to `rab0`. The address bit can move only while the
latch is transparent, so presenting it earlier does not help: for any user at this period the
decode starts 0.38 ns after CLK falls. `rpd0_2` follows `rclk` (539 ps) as long as `rab0`
arrives by about -0.43 ns, which needs T of at least about 4 ns at ss. Below that, `rpd0_2`
follows the address.
From RWL to Y every stage takes the same time at every period. The latch adds its part only
at 3.0625 ns, where Y is still at 0.34 V when LE falls.

The figure below shows rf8x32 at ss, cycle 3 of the mixed cycles. Left: T = 3.0625 ns; right:
T = 6 ns. Top: the read address path. Bottom: the read column and the output latch of bit 2,
with the CLK fall (grey dashed) and the DOUT sample at 0.98 T (red dashed). At 3.0625 ns, Y
(purple) falls to 0.33 V and comes back to 0.45 V after LE (orange) has fallen, and DOUT
(black) climbs slowly. At 6 ns, Y reaches 0 V 1.5 ns before LE falls.

![rf8x32 ss: address path and read column at 3.0625 ns and 6 ns](rf_clk_period_rf8x32.png)

While LE falls, Y is still sinking through the latch's input stage: the tristate inverter from
S, whose nmos is gated by LE. Once LE is low, only the keeper acts on Y. The keeper is an inverter
(nmos / pmos 0.42 / 0.84 µm wide) driving `yk`, with a weak inverter (both devices W/L 0.3 /
1.0 µm) back onto Y. `yk` still holds
the old state, so the weak pmos pulls Y back up (0.325 V at 2300 ps, 0.446 V at 2600 ps). Y
comes down only as `yk` slowly rises (0.06 V at 2300 ps, 1.03 V at 3000 ps). With Y near
0.4 V, the output inverter (nmos / pmos 0.6 / 1.0 µm) drives DOUT with its pmos half on and its nmos not
off.

## 3. The minimum period is set by this race

These runs use the worst pattern on rf8x32 at ss; the slowest read is cycle 5 (word 2 after
word 5), bit 1.

| T (ns) | RWL | Y | LE falls | Y@LE (V) | DOUT 50 % | DOUT 20-80 % | DOUT at 0.98 T (V) | trial |
|---|---:|---:|---:|---:|---:|---:|---:|---|
| 3.0508 | 1237 | 2177 | 2304 | 0.375 | 2677 | (not reached) | 0.756 | fails (30 bits below 0.8 VDD) |
| 3.0625 | 1232 | 2168 | 2312 | 0.337 | 2482 | 485 | 1.053 | passes |
| 6.0 | 922 | 1868 | 3773 | -0.019 | 2026 | 126 | 1.080 | passes |

At the Liberty's minimum period, the block passes the trial only because the keeper brings
DOUT above 0.8 VDD before the sample at 0.98 T. One step of 12 ps less, Y is 38 mV higher when
the latch closes, and DOUT is still at 0.756 V at the sample. This agrees with the Liberty's
own bisection record (reports/views_clk.md: last failing trial 3.0508 ns, first passing
3.0625 ns). The bisection measures the period at which the keeper's slow edge crosses 0.8 VDD
in time. It does not measure a period at which the read is complete when the latch closes.

## 4. The other corners and rf16x16

All of these are mixed cycles, with the latest DOUT edge in ps after CLK.

| variant | corner | T (ns) | RWL | Y@LE (V) | DOUT 50 % | DOUT 20-80 % | Liberty cell_rise / rise_transition at 0.12 ns, 0.01 pF |
|---|---|---:|---:|---:|---:|---:|---|
| rf8x32 | tt | 1.8516 | 806 | 0.337 | **1497** | 184 | 1.2658 / 0.0809 ns |
| rf8x32 | tt | 6 | 607 | -0.021 | 1264 | 80 | |
| rf8x32 | ff | 1.1875 | 532 | 0.396 | **976** | 112 | 0.8419 / 0.0545 ns |
| rf8x32 | ff | 6 | 417 | -0.024 | 841 | 54 | |
| rf16x16 | ss | 3.2617 | 1083 | 0.282 | **2440** | 379 | 2.2240 / 0.1259 ns |
| rf16x16 | ss | 6 | 945 | -0.025 | 2224 | 125 | |

The mechanism is the same at every corner:
- the word line is late (+199 ps tt, +115 ps ff, +138 ps rf16x16 ss);
- the output latch closes with Y at 0.28-0.40 V;
- the DOUT edge is slow.

On rf16x16 the slow literal of the worst read (word 5 after word 10) is `rab1`. It arrives at
-143 ps, 1.14 ns after `ck` falls.

These figures are close to the separate characterisation's for rf8x32: 2.521 ns against 2.545 ns
at ss, 1.497 against 1.4827 at tt, 0.976 against 0.9627 at ff. For rf16x16 at ss this report's
transient gives 2.440 ns, the separate characterisation 2.5365 ns. Its run is not in the tree, so
which of its settings (pattern, loads, step) gives the extra 0.1 ns is not known.

![rf16x16 ss: the same at 3.2617 ns and 6 ns, cycle 2 (word 5 read after word 10), bit 1](rf_clk_period_rf16x16.png)

## 5. Should the circuit or the figure change?

**The output latch: the circuit.** LE is `rclk` delayed two stages, and `rclk` is CLK AND RE.
So the latch closes a fixed 0.82 ns (ss) after CLK falls, whether or not the read has reached
Y. At the Liberty's minimum period it closes on a node that is still switching. DOUT is then
completed by the weak keeper (W/L 0.3 / 1.0 µm):
- it reaches 93 % of VDD at the sample (1.005 V, mixed cycles);
- its 20-80 % time is 0.49-0.53 ns, against the Liberty's 0.127 ns;
- the period one bisection step lower fails;
- at the minimum period the clock-to-out comes close to spec row R2's limit of 2.5 ns at ss,
  or passes it. With the mixed cycles and their 0.12 ns CLK slew it is 2.521 ns; with the
  worst pattern and its 50 ps CLK edge it is 2.482 ns. R2 is measured at the bench period of
  5 ns, where the block gives 2.0465 ns (spec/unmet.tsv U35).

A pass that depends on a weak keeper resolving a half-switched latch node leaves no margin for
what the benches do not cover. Mismatch is not benched for the register files (spec/unmet.tsv
U23). The figure cannot describe this either: no Liberty entry gives a clock-to-out or an
output slew that depends on the period. Two ways out, neither tried here:
- an enable that holds the latch open until the read has reached Y (timed from the read
  rather than from CLK's fall);
- a minimum period at which Y has settled before LE falls. From the sweep that is at least
  3.3 ns on rf8x32 at ss (Y at -0.009 V when LE falls), but the clock-to-out there is still
  +9 %.

**The read address path: circuit or figure, the designers' choice.** The comment in
cells/rf/netlist.tcl says the address latches "are transparent for the whole low phase and
settle long before the next edge". At the minimum period they settle 33 ps after it. The
address path from CLK's fall to the predecoder is 0.38 ns of buffered clock, 0.76 ns through
the latch onto `raq`, 0.43 ns onto `rab` (logic-sized drivers on the long address lines), and
then the static AND. All of it must fit in the CLK low phase. With 50 % duty and no change to
the circuit, the clock-to-out stays within 1 % of the Liberty only for T of at least about
4.0 ns at ss on rf8x32 (2.074 ns against 2.063 ns), against the 3.0625 ns minimum. A faster
address path would bring that down: stronger drivers for `raq` / `rab`, or address latches
opened straight from the CLK pin, as the data latches' `ckl` already is for closing. Each has
its own consequences for the address hold time. None of this was tried here.

## 6. What was not done

- No circuit change was tried and none was measured. The options in section 5 are
  unevaluated.
- No new minimum period was computed. Section 2's sweep uses the mixed cycles on rf8x32 at ss
  only. The worst pattern was run only at 3.0508, 3.0625 and 6 ns.
- rf16x16 was run only at ss; tt and ff were run only on rf8x32. rf32x8m2 was not run.
- The separate characterisation was not rerun, and its rf16x16 ss figure (2.5365 ns)
  was not reproduced: this report's transient gives 2.440 ns.
- The internal node `s` of the clocked predecoder (the static AND of its literals) has no
  label in the extracted netlist and was not probed. The delay from `rab0` to `rpd0_2` (794 ps
  at 3.0625 ns) covers it and the clocked NAND together.
- The probe script is not a bench or a gate check; it lives under build/ and its text is
  below.

<details><summary>Appendix: the scripts (saved under build/rf/clkper/, run from the repository root)</summary>

The scripts as run with the code of commit 15960b6, where every variant's bitcell instances were
`rf_bitcell_<k>`. The cells now carry the variant's name (README, "The register-file family"): on the
present tree the probed nodes are `xdut.<name>_bitcell_<k>__q` (for rf8x32, `xdut.rf8x32_bitcell_<k>__q`),
so `rf_bitcell_` in the three scripts reads `rf8x32_bitcell_` (or the variant's own name) to run them again.

build/rf/clkper/probe.tcl

```tcl
# build/rf/clkper/probe.tcl -- probe deck for reports/rf_clk_period.md .
# Not a bench: it builds one transient of the extracted block with the project's own pieces
# (benches/rf/stages.tcl stg::prepare for the probe-friendly netlist and node names,
# benches/rf/liberty.tcl lc::cycles / lc::ramp / lc::data_tr for the characterisation's
# 'mixed' cycles and edges, rfb::deck -save for the probes) and writes the waves and a table.
#
#   tclsh build/rf/clkper/probe.tcl -params {words 8 bits 32} -corner ss -period 3.0625e-9
#         -kind mixed|worst -slew 0.12 -load 0.01 -tag NAME ?-extra "net ..."? (more nets of the block kept)
# mixed: lc::cycles 'mixed' (the Liberty 'ref'/'cq' transient), CLK slew -slew ns (20-80 %),
#        every DOUT loaded with -load pF; worst: the 'worst' pattern of the minimum-period
#        trial (tm::trial_fn period), CLK and data edges 50 ps 0-100 % (clk_check.tcl).
# Output: build/rf/<name>/clkper/<tag>/{probe.cir, waves.txt, reads.tsv, probe.log}
set ::cetaf_root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $::cetaf_root benches rf stages.tcl]
source [file join $::cetaf_root benches rf liberty.tcl]

set o [rfb::opts $::argv [dict create -params {} -corner ss -period 3.0625e-9 -kind mixed -slew 0.12 -load 0.01 -tag "" -tmax 10e-12 -extra {}]]
set p [rf::params {*}[dict get $o -params]]
set c [dict get $o -corner]; set T [dict get $o -period]; set kind [dict get $o -kind]
set n [dict get $p name]; set bits [dict get $p bits]; set cols [dict get $p cols]; set cbits [dict get $p cbits]
if {[dict get $p mux] != 1} { error "probe: mux 1 only" }
set tag [dict get $o -tag]; if {$tag eq ""} { set tag ${kind}_${c}_[format %g [expr {$T * 1e9}]] }
set dir [file join [rfb::builddir $p] clkper $tag]
file delete -force $dir; file mkdir $dir
lassign [stg::prepare $p extracted $dir ""] path pr
set rfb::ext_override $path
set dut [rfb::dut extracted $p $dir]
if {$kind eq "mixed"} {
    lassign [lc::cycles $p mixed] cyc
    set rfb::deck_override [dict create -trclk [lc::ramp [dict get $o -slew]] -tr $lc::data_tr]
    set cl [expr {[dict get $o -load] * 1e-12}]
} elseif {$kind eq "worst"} {
    set cyc [rw::patterns $p worst]
    set rfb::deck_override [dict create -tr $lc::data_tr]
    set cl 10e-15
} else { error "probe: -kind mixed|worst" }
# probes: clocks, every read row's RWL, every column's RBL, S, latch node Y, the Q of the read cells
set keys {rclk le leb pch}
set rows {}
foreach cy $cyc { lassign $cy we wa wd re ra ex; if {$re} { lappend rows [expr {$ra >> $cbits}] } }
set rows [lsort -unique -integer $rows]
foreach r $rows { lappend keys rwl$r }
for {set i 0} {$i < $bits} {incr i} { lappend keys rbl$i s$i y$i }
set vecs {}
foreach k $keys { lappend vecs "v([dict get $pr $k])" }
foreach r $rows { for {set i 0} {$i < $cols} {incr i} { lappend keys q${r}_$i; lappend vecs "v(xdut.rf_bitcell_[expr {$r * $cols + $i}]__q)" } }
foreach x [dict get $o -extra] { lappend keys x_$x; lappend vecs "v(xdut.$x)" }
set so [dict create -corner $c -period $T -setup 0.45 -tr 50e-12 -cl $cl -tail 0.5e-9 -step 20e-12 \
    -tmax [dict get $o -tmax] -save [join $vecs]]
set ctl "wrdata waves.txt v(clk)"
for {set b 0} {$b < $bits} {incr b} { append ctl " v(dout$b)" }
append ctl " [join $vecs]\n"
lassign [rfb::deck $p $dut $cyc $so $ctl] deck times vdd
set f [open [file join $dir probe.cir] w]; puts $f $deck; close $f
set t0 [clock seconds]
sim::run [file join $dir probe.cir]
set simt [expr {[clock seconds] - $t0}]
set names {clk}
for {set b 0} {$b < $bits} {incr b} { lappend names dout$b }
set W [rfb::waves [file join $dir waves.txt] [concat $names $keys]]
set tl [dict get $W time]
set th [expr {[dict exists $rfb::deck_override -thigh] ? [dict get $rfb::deck_override -thigh] : $T / 2}]
set h [expr {$vdd / 2}]
proc ps {t tk} { return [expr {$t eq "" ? "-" : [format %.1f [expr {($t - $tk) * 1e12}]]}] }
set out [open [file join $dir reads.tsv] w]
puts $out "# $n $kind $c T=[format %g $T] s: times in ps after the cycle's rising CLK (50 %); V in volts (tmax [dict get $o -tmax], sim $simt s)"
puts $out [join {cycle word bit dir rwl_rise rwl_fall pch_on le_fall leb_rise rbl_at_rwl rbl_cross s_cross y_cross dout50 dout_tr2080 y_at_le_fall s_at_le_fall q_at_rwl dout_at_098T ok} \t]
set prev {}
foreach cy $cyc tk $times k [lsearch -all $cyc *] {
    lassign $cy we wa wd re ra ex
    set nb [expr {$k + 1 < [llength $times] ? [lindex $times $k+1] : $tk + $T}]
    set te [expr {$tk + 0.98 * $T}]
    if {!$re || $ex eq "-"} { if {$ex ne "-"} { set prev $ex }; continue }
    set row [expr {$ra >> $cbits}]
    set tf [expr {$tk + $th}]
    set rr [stg::cross $tl [dict get $W rwl$row] $h [expr {$tk - 0.1e-9}] $te first rise]
    set rf [stg::cross $tl [dict get $W rwl$row] $h $tf [expr {$nb + 0.5e-9}] first fall]
    set pon [stg::cross $tl [dict get $W pch] $h $tf [expr {$nb + 0.5e-9}] first fall]
    set lef [stg::cross $tl [dict get $W le] $h $tf [expr {$nb + 0.5e-9}] first fall]
    set lebr [stg::cross $tl [dict get $W leb] $h $tf [expr {$nb + 0.5e-9}] first rise]
    for {set i 0} {$i < $bits} {incr i} {
        set v [expr {($ex >> $i) & 1}]
        set pv [expr {$prev eq "" ? -1 : (($prev >> $i) & 1)}]
        set dl [dict get $W dout$i]
        set t50 [rfb::last_cross $tl $dl $h $tk $te]
        set t20 [rfb::last_cross $tl $dl [expr {0.2 * $vdd}] $tk $te]
        set t80 [rfb::last_cross $tl $dl [expr {0.8 * $vdd}] $tk $te]
        set tr [expr {$t20 ne "" && $t80 ne "" ? [format %.1f [expr {abs($t80 - $t20) * 1e12}]] : "-"}]
        set rb [dict get $W rbl$i]
        set rbs [expr {$rr eq "" ? "-" : [format %.3f [rfb::at $tl $rb $rr]]}]
        set rbc [stg::cross $tl $rb $h $tk $te first fall]
        set sc [stg::cross $tl [dict get $W s$i] $h $tk $te first rise]
        set yc [stg::cross $tl [dict get $W y$i] $h $tk $te last [expr {$v ? "fall" : "rise"}]]
        set yl [expr {$lef eq "" ? "-" : [format %.3f [rfb::at $tl [dict get $W y$i] $lef]]}]
        set sl [expr {$lef eq "" ? "-" : [format %.3f [rfb::at $tl [dict get $W s$i] $lef]]}]
        set ql [expr {$rr eq "" ? "-" : [format %.3f [rfb::at $tl [dict get $W q${row}_$i] $rr]]}]
        set d98 [rfb::at $tl $dl $te]
        set ok [expr {($v && $d98 >= 0.8 * $vdd) || (!$v && $d98 <= 0.2 * $vdd)}]
        set d [expr {$pv == $v ? "hold" : ($v ? "rise" : "fall")}]
        puts $out [join [list $k $ra $i $d [ps $rr $tk] [ps $rf $tk] [ps $pon $tk] [ps $lef $tk] [ps $lebr $tk] $rbs \
            [ps $rbc $tk] [ps $sc $tk] [ps $yc $tk] [ps $t50 $tk] $tr $yl $sl $ql [format %.3f $d98] $ok] \t]
    }
    set prev $ex
}
close $out
puts "probe: $n $kind $c T=[format %g $T]: wrote [file join $dir reads.tsv] (sim $simt s)"
```

build/rf/clkper/table.tcl

```tcl
# build/rf/clkper/table.tcl -- the stage table of reports/rf_clk_period.md from runs of probe.tcl:
# 50 % crossings (ps after the read's rising CLK edge) of one read (cycle, bit) of each run.
#   tclsh build/rf/clkper/table.tcl -name rf8x32 -runs "mixed_ss_3.0625 ..." -cycle 3 -bit 2 -row 2
#        -lit rab0 -q raq0 -pd rpd0_2 -extra "nets given to probe.tcl -extra"
set ::cetaf_root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $::cetaf_root benches rf stages.tcl]
set o [rfb::opts $::argv [dict create -name rf8x32 -runs "" -cycle 3 -bit 2 -row 2 -lit rab0 -q raq0 -pd rpd0_2 -extra ""]]
set n [dict get $o -name]
lassign [regexp -inline {rf(\d+)x(\d+)} $n] - words bits
set p [rf::params words $words bits $bits]
set cols [dict get $p cols]
set k [dict get $o -cycle]; set b [dict get $o -bit]; set row [dict get $o -row]
set lit x_[dict get $o -lit]; set q x_[dict get $o -q]; set pd x_[dict get $o -pd]
set hdr {run T_ns corner vdd clk_fall_prev ck_fall addr_in q_out lit_out rclk pd rwl rbl_at_rwl rbl s y le_fall y_at_le_fall dout50 dout_20_80 dout_at_0.98T}
puts [join $hdr \t]
foreach run [dict get $o -runs] {
    set dir [file join $::cetaf_root build rf $n clkper $run]
    set f [open [file join $dir probe.cir]]; set deck [read $f]; close $f
    regexp {T=(\S+)} $deck -> T
    regexp {corner (\S+),} $deck -> c
    set vdd [sim::vdd $c]; set h [expr {$vdd / 2}]
    set rows {}
    foreach {- r} [regexp -all -inline {v\(xdut\.rf_bitcell_(\d+)__q\)} $deck] { lappend rows [expr {$r / $cols}] }
    set rows [lsort -unique -integer $rows]
    set names {clk}
    for {set i 0} {$i < $bits} {incr i} { lappend names dout$i }
    lappend names rclk le leb pch
    foreach r $rows { lappend names rwl$r }
    for {set i 0} {$i < $bits} {incr i} { lappend names rbl$i s$i y$i }
    foreach r $rows { for {set i 0} {$i < $cols} {incr i} { lappend names q${r}_$i } }
    foreach x [dict get $o -extra] { lappend names x_$x }
    set W [rfb::waves [file join $dir waves.txt] $names]
    set tl [dict get $W time]
    set tk [expr {1.5e-9 + 0.45 * $T + $k * $T}]
    set ta [expr {$tk - $T + 0.1e-9}]; set te [expr {$tk + 0.98 * $T}]
    proc ps {t} { upvar tk tk; return [expr {$t eq "" ? "-" : [format %.0f [expr {($t - $tk) * 1e12}]]}] }
    proc X {key dir {which last} {a ""} {z ""}} {
        upvar W W tl tl h h ta ta te te
        if {$a eq ""} { set a $ta }; if {$z eq ""} { set z $te }
        return [stg::cross $tl [dict get $W $key] $h $a $z $which $dir]
    }
    set row_ [list $run [format %g [expr {$T * 1e9}]] $c $vdd]
    lappend row_ [ps [X clk fall last $ta $tk]] [ps [X x_ck fall last $ta $tk]] [format %.0f [expr {-0.45 * $T * 1e12}]]
    lappend row_ [ps [X $q any last $ta [expr {$tk + 1e-9}]]] [ps [X $lit any last $ta [expr {$tk + 1e-9}]]]
    lappend row_ [ps [X rclk rise first $tk]] [ps [X $pd rise first $tk]] [ps [set trwl [X rwl$row rise first $tk]]]
    lappend row_ [format %.3f [rfb::at $tl [dict get $W rbl$b] $trwl]]
    lappend row_ [ps [X rbl$b fall first $tk]] [ps [X s$b rise first $tk]] [ps [X y$b any last $tk]]
    set tle [X le fall first [expr {$tk + $T / 2}] [expr {$tk + $T + 0.5e-9}]]
    lappend row_ [ps $tle] [format %.3f [rfb::at $tl [dict get $W y$b] $tle]]
    set dl [dict get $W dout$b]
    set t50 [rfb::last_cross $tl $dl $h $tk $te]
    set t20 [rfb::last_cross $tl $dl [expr {0.2 * $vdd}] $tk $te]; set t80 [rfb::last_cross $tl $dl [expr {0.8 * $vdd}] $tk $te]
    lappend row_ [ps $t50] [expr {$t20 eq "" || $t80 eq "" ? "-" : [format %.0f [expr {abs($t80 - $t20) * 1e12}]]}] [format %.3f [rfb::at $tl $dl $te]]
    puts [join $row_ \t]
}
```

build/rf/clkper/figs.tcl

```tcl
# build/rf/clkper/figs.tcl -- the figures of reports/rf_clk_period.md from the runs of probe.tcl
#   tclsh build/rf/clkper/figs.tcl -name rf8x32 -short mixed_ss_3.0625 -long mixed_ss_6 -cycle 3 -bit 2
#        -row 2 -lit rab0 -pd rpd0_2 -out reports/rf_clk_period_rf8x32.png
set ::cetaf_root [file normalize [file join [file dirname [info script]] .. .. ..]]
source [file join $::cetaf_root benches rf stages.tcl]
source [file join $::cetaf_root taf plot.tcl]
set o [rfb::opts $::argv [dict create -name rf8x32 -short "" -long "" -cycle 3 -bit 2 -row 2 -lit rab0 -pd rpd0_2 -out "" -extra ""]]
set n [dict get $o -name]
lassign [regexp -inline {rf(\d+)x(\d+)} $n] - words bits
set p [rf::params words $words bits $bits]
set cbits [dict get $p cbits]; set cols [dict get $p cols]
set k [dict get $o -cycle]; set b [dict get $o -bit]; set row [dict get $o -row]
proc load {p dir extra} {
    global bits cbits cols
    set f [open [file join $dir probe.cir]]; set deck [read $f]; close $f
    regexp {T=(\S+)} $deck -> T
    # the probe keys in probe.tcl's order (rows: the rows read by the deck's cycles)
    set rows {}
    foreach {- r} [regexp -all -inline {v\(xdut\.rf_bitcell_(\d+)__q\)} $deck] { lappend rows [expr {$r / $cols}] }
    set rows [lsort -unique -integer $rows]
    set names {clk}
    for {set i 0} {$i < $bits} {incr i} { lappend names dout$i }
    lappend names rclk le leb pch
    foreach r $rows { lappend names rwl$r }
    for {set i 0} {$i < $bits} {incr i} { lappend names rbl$i s$i y$i }
    foreach r $rows { for {set i 0} {$i < $cols} {incr i} { lappend names q${r}_$i } }
    foreach x $extra { lappend names x_$x }
    return [list $T [rfb::waves [file join $dir waves.txt] $names]]
}
set panels {}
set colors {clk #b0b0b0 ck #606060 lit #1f77b4 pd #9467bd rclk #ff7f0e rwl #2ca02c rbl #1f77b4 s #d62728 le #ff7f0e y #9467bd yk #8c564b dout #000000}
foreach which {short long} {
    set dir [file join $::cetaf_root build rf $n clkper [dict get $o -$which]]
    lassign [load $p $dir [dict get $o -extra]] T W
    set tl [dict get $W time]
    set tk [expr {1.5e-9 + 0.45 * $T + $k * $T}]
    set xs {}
    foreach t $tl { lappend xs [expr {($t - $tk) * 1e9}] }
    set Tn [format %g [expr {$T * 1e9}]]
    set lab [expr {$which eq "short" ? "T = $Tn ns (Liberty min period)" : "T = $Tn ns"}]
    # address path: the latch clock, the slow literal, the clocked predecoded line, rclk, the word line
    set ser {}
    foreach {key nm c} [list clk CLK clk x_ck "ck (latch open when low)" ck x_[dict get $o -lit] [dict get $o -lit] lit \
                            rclk rclk rclk x_[dict get $o -pd] [dict get $o -pd] pd rwl$row "RWL row $row" rwl] {
        lappend ser [list $nm [dict get $colors $c] $xs [dict get $W $key]]
    }
    lappend panels [dict create title "$n extracted ss, $lab: read address" xlabel "ns after the read CLK edge (50 %)" \
        ylabel "V" xr [list [expr {-$T / 2e-9 - 0.3}] 1.6] yr {-0.1 1.25} xticks {-3 -2.5 -2 -1.5 -1 -0.5 0 0.5 1 1.5} yticks {0 0.54 1.08} \
        series $ser vlines [list [list 0 #000000]]]
    set ser {}
    foreach {key nm c} [list clk CLK clk rwl$row "RWL row $row" rwl rbl$b "RBL bit $b" rbl s$b "S (sense out)" s le "LE (open when high)" le \
                            y$b "Y (latch node)" y dout$b "DOUT\[$b\]" dout] {
        if {![dict exists $W $key]} continue
        lappend ser [list $nm [dict get $colors $c] $xs [dict get $W $key]]
    }
    lappend panels [dict create title "$n extracted ss, $lab: column, latch, bit $b" xlabel "ns after the read CLK edge (50 %)" \
        ylabel "V" xr {0 3.4} yr {-0.1 1.25} xticks {0 0.5 1 1.5 2 2.5 3} yticks {0 0.54 1.08} \
        series $ser vlines [list [list [expr {0.98 * $T * 1e9}] #d62728] [list [expr {$T / 2e-9}] #888888]]]
}
# order: short address, long address, short column, long column (2 columns: short left, long right)
set panels [list [lindex $panels 0] [lindex $panels 2] [lindex $panels 1] [lindex $panels 3]]
plot::png [file join $::cetaf_root [dict get $o -out]] -cols 2 -w 660 -h 340 -panels $panels
puts "figs: wrote [dict get $o -out]"
```

</details>

## 7. Afterwards: the figure was changed, the circuit was not

The minimum period and the CLK pulse widths of rf16x16, rf8x32 and rf32x8m2 were derived again
with the definition asked for here. A trial now passes only when every bit is right AND the
latest rising and falling clock-to-out and the largest DOUT transitions stay at most 5 % above the
characterisation's own CLK->DOUT. The trials ran with CLK at 0.12 ns (20-80 %, now CLK's
`max_transition`), 0.01 pF and a 20 ps step (benches/rf/timing.tcl `tm::clk_pass`;
`make views-clk-<name> FORM=full`, code of commits 88e4377 and 1102007, 2026-12-18/19). The
figures, the old ones and each bisection's bracketing trials with their arcs are in
`reports/views_clk.md`. The minimum period at ss is now 3.3555 ns (rf16x16), 3.4961 ns (rf8x32)
and 3.5781 ns (rf32x8m2). It was 3.2617, 3.0625 and 3.2617 ns.

At those periods the gate's check of section 5's question passes
(`tclsh benches/rf/period_arc_check.tcl -params ... -corner ss`, code of commit 1102007 with the
glitch rule of benches/rf/period_arc_check.tcl `pa::edges`, 2026-12-19). Each variant's latest
clock-to-out meets R2 and lies within 5 % of `cell_rise` / `cell_fall`, and its transitions lie
within 5 % of the Liberty's:

| variant | T (ns) | rise (ns) | cell_rise (ns) | rise transition (ns) | rise_transition (ns) | fall (ns) | cell_fall (ns) |
|---|---:|---:|---:|---:|---:|---:|---:|
| rf16x16 | 3.3555 | 2.3168 | 2.2240 | 0.1315 | 0.1259 | 1.0717 | 1.0715 |
| rf8x32 | 3.4961 | 2.1659 | 2.0627 | 0.1304 | 0.1271 | 1.1636 | 1.1555 |
| rf32x8m2 | 3.5781 | 2.3491 | 2.2411 | 0.1291 | 0.1277 | 1.9227 | 1.9075 |

The circuit's two causes (the read address decoded late and the output latch closing on a fixed
delay) are unchanged. The block pays for them in period, 3 % (rf16x16) to 14 % (rf8x32) at ss.
The circuit change stays on the unmet list for the faster read path (U44).
