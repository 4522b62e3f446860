# Input pin capacitance: the Liberty against a bench of its own (U40)

**Finding.** The pin-capacitance bench (`benches/rf/cap_check.tcl`) gives a rising
capacitance of DIN[0] 7-45 % below the Liberty at ss on every variant with views, and on
rf8x32 at tt. The cause is in the bench. Its DIN[0] rising edge comes 0.9 ns after its CLK
pulse has fallen. At that moment the write-data latch clocks `ckl` / `cklb` are still
reopening, and DIN[0]'s wire runs beside them for a long way (3.8-4.8 fF of coupling each).
So the charge the bench integrates over the rising window includes the charge of the
clocks' swing through that coupling. The Liberty figure is measured 3.6-5.2 ns after the
characteriser's CLK pulse, with every clock at rest, and it is the pin's capacitance. When
the bench measures CLK last, every DIN[0] rising figure agrees with the Liberty within
+0.77 to +1.08 %. No Liberty file needs to change. The fix (described in the last section)
belongs in the bench and was not made here.

All figures below come from the extracted netlists that `tclsh tools/run_checks.tcl -match
'*-layout' -jobs 3` built from the code of commit 1832ce2 (2026-12-18). The coupling
capacitances are read from those netlists (`build/rf/<name>/ext/<name>.spice`).

## 1. What the gate measures

Gate run: `tclsh tools/run_checks.tcl -match '*cap*' -jobs 3`, code of commit f89ef39,
2026-12-18. This run covers `views-<name>-cap-<corner>` and `views-cap-din0-rise`.

The bench drives one pin at a time with a 100 ps ramp up and then down, and takes the
charge over the edge and the 0.7 ns after it, divided by VDD. The default order is CLK,
DIN[0], WE, WADDR[0], RE, RADDR[0], with one edge every 1.8 ns from 1.5 ns. All other
inputs are held low. Each cell below is (Liberty - bench) / bench, in %:

| variant | corner | CLK r | CLK f | DIN[0] r | DIN[0] f | WE r | WE f | WADDR[0] r | WADDR[0] f | RE r | RE f | RADDR[0] r | RADDR[0] f |
|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| rf16x16 | tt | +0.96 | -0.91 | +0.36 | -0.35 | -0.84 | -1.17 | -0.94 | -1.03 | -0.36 | -1.48 | -0.95 | -1.15 |
| rf16x16 | ss | +0.94 | -2.44 | **+18.57** | -0.41 | -2.31 | -2.43 | -1.48 | -1.75 | -1.59 | -2.57 | -0.33 | -2.11 |
| rf16x16 | ff | +0.96 | +0.63 | +0.12 | -0.03 | -0.04 | -0.37 | +0.62 | -0.10 | +0.22 | -0.43 | +1.10 | -0.37 |
| rf8x32 | tt | +0.84 | -1.63 | **+16.04** | -0.27 | -1.24 | -1.16 | -0.40 | -0.08 | -0.38 | -1.71 | -0.91 | -1.30 |
| rf8x32 | ss | +0.62 | -3.10 | **+6.92** | -1.55 | -2.26 | -2.36 | -1.09 | -1.42 | -1.37 | -2.77 | -0.26 | -2.29 |
| rf8x32 | ff | +0.99 | +0.85 | +0.16 | -0.03 | -0.02 | -0.36 | +0.79 | +0.47 | +0.20 | -0.65 | +1.14 | -0.51 |
| rf32x8m2 | tt | +0.88 | -0.92 | -0.12 | -0.55 | -1.33 | -1.43 | -0.57 | -0.59 | -0.60 | -1.80 | -1.09 | -1.54 |
| rf32x8m2 | ss | +1.35 | -1.49 | **+45.27** | -1.02 | -2.04 | -2.48 | -1.13 | -1.41 | -1.69 | -2.71 | -0.42 | -2.44 |
| rf32x8m2 | ff | +0.99 | +0.90 | +0.16 | -0.06 | +0.00 | -0.49 | +0.90 | +0.56 | +0.24 | -0.67 | +1.00 | -0.45 |

The DIN[0] rising figures in bold are the only ones outside 5 %. They are the same as those
of the bench of commit 288caba (U40 as it stood).

## 2. The waveforms

Command: `tclsh benches/rf/cap_check.tcl -params "$(tclsh cells/rf/variants.tcl params -name
<name>)" -corner <c> -tag waves -waves 1`, code of commit 349481a. The default pin order is
the same as in the gate, so the figures are identical. The waveforms are in
`build/rf/<name>/cap_check/<c>.waves/waves.txt`. Times are 50 % crossings.

In the bench, CLK falls at 2.35 ns and the DIN[0] rising edge runs from 3.30 to 3.40 ns. Its
rising window then runs to 4.10 ns.

| run | `ckl` falls | `cklb` rises | `ckl` at 3.30 / 4.10 ns | `cklb` at 3.30 / 4.10 ns |
|---|---:|---:|---:|---:|
| rf16x16 ss | 3.33 ns | 3.57 ns | 0.620 / 0.000 V | -0.063 / 1.079 V |
| rf8x32 ss | 3.43 ns | 3.84 ns | 0.839 / 0.022 V | -0.041 / 0.975 V |
| rf32x8m2 ss | 3.32 ns | 3.48 ns | 0.630 / 0.000 V | -0.057 / 1.080 V |
| rf8x32 tt | 3.04 ns | 3.29 ns | 0.073 / 0.000 V | 0.632 / 1.200 V |

This timing is intended by the design (`cells/rf/netlist.tcl`). `ckl` = CLK OR CLK delayed,
so the write-data latches close on CLK's rising edge but reopen only after the delayed clock
has fallen, once the word lines are off. That reopening comes 0.7-1.1 ns after CLK falls at
tt and ss, and 0.9-1.5 ns for `cklb`. On rf8x32 it is slower because one buffer drives 32
data latches. In all four runs, DIN[0]'s rising edge arrives while its latch is still closed
or only just opening.

In the same runs, DIN[0]'s falling edge (4.10-4.20 ns) arrives after the clocks have
settled. The only exception is rf8x32 at ss, where `cklb` still moves 0.11 V in the falling
window (-1.55 %). Every later pin (WE, WADDR[0], RE, RADDR[0]) is measured 2.7 ns or more
after CLK's fall, and the bench prints no clock movement in those windows.

## 3. Coupling from the latch clocks

DIN[0]'s largest coupling capacitances in the extracted netlists:

| variant | to `ckl` | to `cklb` | other signal nets over 0.2 fF |
|---|---:|---:|---|
| rf16x16 | 4.78 fF | 4.46 fF | raq1 0.23 |
| rf8x32 | 4.79 fF | 4.48 fF | raq1 0.26, RADDR[1] 0.23 |
| rf32x8m2 | 0.06 fF | 3.77 fF | rab1 4.75, rab2 0.63 |

These explain why DIN[0] has 12.7-13.7 fF in every Liberty file while the other DIN bits
have 5.3-9.2 fF.

The charge that each clock's swing inside the rising window pushes into the DIN[0] source,
divided by VDD, is C_ckl x dV_ckl / VDD - C_cklb x dV_cklb / VDD. The voltage changes are
taken from section 2, between 3.30 and 4.10 ns. This shift predicts the disagreement:

| run | predicted shift | bench - Liberty |
|---|---:|---:|
| rf16x16 ss | +2.74 - 4.72 = -1.97 fF | 11.21 - 13.29 = -2.08 fF |
| rf8x32 ss | +3.62 - 4.21 = -0.59 fF | 12.51 - 13.37 = -0.86 fF |
| rf32x8m2 ss | +0.04 - 3.97 = -3.93 fF | 8.81 - 12.80 = -3.99 fF |
| rf8x32 tt | +0.29 - 2.12 = -1.83 fF | 11.67 - 13.54 = -1.87 fF |

The coupling accounts for the whole disagreement within 0.3 fF. It depends on the corner
and the variant because what matters is how much of each clock's swing falls inside the
window. On rf16x16 and rf8x32 the two clocks run in opposite directions and partly cancel.
On rf32x8m2 only `cklb` runs beside DIN[0], so its ss figure is the furthest off.

## 4. The characteriser's figure

Command: `tclsh benches/rf/liberty.tcl -params "$(tclsh cells/rf/variants.tcl params -name
<name>)" -corners <c> -what caps`, code of commit 1832ce2 (not changed since), 2026-12-18.

The characteriser reproduces the committed Liberty:

| run | rise / fall | Liberty |
|---|---|---|
| rf32x8m2 ss | 12.80 / 12.71 fF | 0.01280 / 0.01271 pF |
| rf8x32 tt | 13.54 / 13.50 fF | 0.01354 / 0.01350 pF |

Its `caps` deck ramps every input in the netlist's pin order with 50 ps edges, 0.8 ns apart,
and CLK comes first. DIN[0]'s edge comes 3.6 ns (rf8x32), 4.4 ns (rf16x16) or 5.2 ns
(rf32x8m2: the 8th pin, edge at 7.10 ns) after the CLK pulse, later than every reopening
of section 2. That deck, `build/rf/rf32x8m2/liberty/ss/caps/caps.cir`, was run again by hand
with the transient cut at 8 ns and `wrdata` of the clocks added (ngspice -b, one thread).
Around DIN[0]'s edges, `ckl` stays within 5 mV of 0 V and `cklb` stays within 20 mV of 1.08
V; the 20 mV is DIN[0]'s own kick, which is gone within 0.1 ns.

The characteriser's 0.4 ns window is long enough:

- **Rise.** The charge over the first 0.3 ns is 0.5 % below the charge over 0.4 ns.
- **Fall.** Extending the window from 0.4 to 0.54 ns adds 0.25 %.

At ss, the data latch's output `q` only starts to rise about 0.3 ns after the edge. It does
not charge DIN[0] in a way that shows, because DIN[0] reaches it only through the gates of
the latch's input tristate.

So the Liberty figure is the capacitance of a quiet block, measured with settled windows.

## 5. The bench with CLK measured last

Command: the same as section 2, with `-tag clklast -pins 'DIN[0] WE WADDR[0] RE RADDR[0]
CLK'`, code of commit 349481a, 2026-12-18. Each cell is (Liberty - bench) / bench:

| variant | tt rise / fall | ss rise / fall | ff rise / fall |
|---|---|---|---|
| rf16x16 | +0.93 / -0.35 % | +0.77 / -0.61 % | +1.06 / -0.03 % |
| rf8x32 | +0.95 / -0.28 % | +0.90 / -0.61 % | +1.08 / -0.03 % |
| rf32x8m2 | +0.77 / -0.55 % | +1.03 / -1.10 % | +1.05 / -0.06 % |

Every other figure agrees within 5 % too: all nine runs exit 0. No latch clock moves more
than 2 % of VDD in any window except CLK's own.

The rising figures stay about 1 % under the Liberty. DIN[0] is now the first pin, 1 ns after
the supply ramp, so a little settling from power-up may remain in that window. This was not
looked into further; it is well inside the tolerance.

## 6. What it means for a user of the macro (a design note, not judged)

The Liberty figure is the usual one: the pin's capacitance with quiet neighbours. DIN[0],
however, has two clock wires beside it. In use, DIN[0] may change just after CLK's rising
edge (after its hold time), when `ckl` rises and `cklb` falls. It may also change while the
latch reopens. The load its driver sees then is up to about 4-5 fF lower or higher than the
Liberty figure, depending on the directions.

Two exploratory runs show this. Each was the bench's ss deck of commit f89ef39 with Vdin0
changed so that DIN[0] starts high and falls at 3.30-3.40 ns, while `cklb` rises; the charge
was taken over 0.8 ns. These decks are not in the tree.

| run | effective fall capacitance | Liberty fall | over the Liberty |
|---|---:|---:|---:|
| rf16x16 ss | 15.26 fF | 13.23 fF | +15 % |
| rf32x8m2 ss | 16.77 fF | 12.71 fF | +32 % |

In the same way, the clocks receive DIN[0]'s edges. On rf32x8m2, DIN[0] also lies beside the
latched read-address complement `rab1` (4.75 fF), which moves whenever RADDR[1] changes.

The routing of the DIN[0] pin beside these nets is the reason its capacitance is twice that
of the other data bits. Routing DIN[0] away from `ckl` / `cklb` / `rab1`, or shielding it,
would remove both the extra load and the crosstalk. This is a layout matter: it is row U41
of the list of unmet figures.

## 7. What would fix U40 (applied on 2026-12-18, the commit after 994f09d)

Applied as written below: CLK measured last, a data pin's window with a latch clock moving by
more than 2 % of VDD cannot be judged (exit 2, with its case in `views-<name>-cap-edges`),
every figure judged by `views-<name>-cap-<c>`, `views-cap-din0-rise` gone, U40 off the list.

- **The bench (the fix).** Measure CLK last: `capc::pins_default` becomes `{DIN[0] WE
  WADDR[0] RE RADDR[0] CLK}`. Section 5 shows that this passes everywhere. Alternatively,
  start the data edges well after the latch clocks have settled: more than 1.5 ns after
  CLK's fall at ss, and it takes longer on a larger variant.
  - To keep a later schedule change from bringing the error back, the bench could refuse
    (exit 2, "cannot judge") a window of a data pin in which a latch clock moves more than
    2 % of VDD. It already measures and prints that movement.
  - After the fix, `views-<name>-cap-<c>` judges every figure (drop `-except`), the
    check `views-cap-din0-rise` and its line in `tests/checks/views.gen.tcl` go, and row
    U40 leaves `spec/unmet.tsv`.
- **The Liberty.** It needs no change for the quiet-block definition. If the macro's users
  need DIN[0]'s load under clock activity, the cause is the layout (section 6), not the
  characterisation.
- **The characteriser.** It needs no change. Its DIN[0] edges come 3.6-5.2 ns after CLK's
  pulse and its windows are settled (section 4).
