# DAC slice (issue 3): design notes

Figures per corner and view are in `datasheets/slice.md` (generated from the
measurement files); the effect of wire R is in `reports/slice_rc.md` (generated
by `make slice-rc`). This note gives the choices, how they were reached, and
what is still open. Numbers quoted here come from bench runs named with them.

## Circuit
- Half cell: cascoded nmos current source (8 units of 7/3.5 um, ABBA with the
  other half cell), cascode (4 units of 5/0.5 um), switch pair 4/0.13 um.
  Sizes are the lead's (hand analysis, `reports/hand.md` section 2).
- Bias inside the block: a wide-swing cascode reference (8 reference units of
  the current source, split at both ends of the row, diode-connected through
  their own cascode, fed by IREF = 50 uA) and a cascode-bias diode (1/4 um,
  fed by ICAS = 10 uA). The bench supplies only the two currents.
- Mixing latch (one per half cell, 26 transistors): a differential master-slave
  flip-flop. Data inverter (tb = !TAF); master transmission gates onto m / mb
  (open while LO is low) with a cross-coupled keeper (0.6 um); buffers
  u = !m, ub = !mb; slave transmission gates onto sl / slb (open while LO is
  high) with a cross-coupled keeper; drivers q = !slb, qb = !sl. Both switch
  drives are one transmission gate and one inverter after the LO edge, so q
  and qb move together (the previous single-ended slave had qb one inverter
  behind q).
- One LO buffer (ckb = !LO 5/10 um, ck = !ckb 5/10 um) between the two
  latches serves both: its delay, and its mismatch, are common to H and L. The
  previous design had a clock inverter pair in each latch, and Monte Carlo with
  the mismatch of one device group at a time showed them to be the largest
  single term of the delay mismatch.
- Sizes: transmission gates, buffers and data inverter 3/5 um, switch drivers
  2.5/6 um. Driver sizing from extracted Monte Carlo at ff (30 runs, seed
  30262): with the drivers at 1.0/6 um the total was 5.2 ps, and the switch
  pair's mismatch alone gave 4.9 ps of it (a slow falling gate turns the
  switches' threshold mismatch into time); 2.5/6 um gave 1.7 ps in total. The q / qb crossing then sits at 0.65 V (ss), and the cascode drain
  dips 50 mV at a switching event (0.47 .. 0.50 V with 1.0/6, 0.44 .. 0.50 V
  with 3/6).
- Design LO rate 500 MHz (`lo_rate_mhz`); output compliance range 0.7 V .. VDD.

## Layout (cells/slice/layout.tcl)
One row of single-finger kit devices, a metal2 channel below (source/drain
nets) and a skyline channel above (gate nets), metal3 stubs and risers,
VDD/GND metal1 rails on ntap/ptap. Left: the pair inside a ptap guard ring
(dummies at both ends of each row). Right: the latch block, latch H | LO
buffer | latch L, latch L the mirror image of latch H; each latch's switch pair
sits between its pmos run and its nmos run, so the drivers flank their
switches and the q / qb wires are short and mirrored. The two latches share
tracks with their mirror nets.
- The cascode drains c_H / c_L are the quiet, high-impedance nodes of the half
  cells: charge coupled into them reaches the output. With the switches in the
  latch block they run past the latches, so they get the two lowest tracks of
  the bottom channel, each under a GND shield track tied to every GND stub that
  crosses it; every other net overlapping them is routed above. Their largest
  coupling to a latch net fell from 2.2 fF (u_H, unshielded) to 0.1 fF. Without
  this, the master's buffers toggling at the LO falling edge kicked c_H up and
  c_L down by 20-45 mV, a 25 uA glitch on the outputs.
- A ptap strip under every nmos run and an ntap strip under every pmos run of
  the latch block, tied where the run's rail stubs cross them (the kit's
  latch-up rules LU.a / LU.b, 20 um to a tap).
- GND pin between the pair and the latch block (the latches' supply current
  does not return under the current sources), VDD pin in the middle of the
  latch block.
- What was tried and dropped: switches next to the pair with long q / qb wires
  to the latches (the parallel q / qb tracks of H and L coupled 6-7 fF to each
  other and gave a 10-16 ps systematic H-L skew).

## Why the previous extracted delay mismatch failed, and what changed
The first layout: S3 extracted ss 11.5 ps (short form). Per-latch clock
inverters, a single-ended slave, and the two latches at the two ends of the
250 um row (the pair between them) with 20-60 fF of channel wire per latch node. Now (short form, extracted,
R+C): tt 3.2, ss 4.0, ff 2.9 ps; the full form is in the datasheet.
The delay is measured on each half cell's differential current
I(OUTP) - I(OUTN): during a switching event the pair's common-mode current dips
(cascode drain node), and with a single-ended output the 50 % level could be
crossed two or three times, which made the figure depend on which crossing was
taken (outliers of 60 ps in single runs). The differential current steps
monotonically from -I to +I.

## Tri-level error at ff (previous 0.82 % extracted)
Cause: the bench measured the first state while the bias was still
recovering from start-up. With LO low an operating point may leave a latch on
its metastable point; the first LO edge resolves it, the cascode drain jumps by
~80 mV, and this kicks the cascode-bias node ICAS (held by a 10 uA diode)
through the cascodes' gate-drain capacitance; it recovers with ~8 ns. Rerun of
the previous layout's extracted netlist with the current bench: 0.82 % at ff
measured from the start (as before), 0.12 % with 10 warm-up LO periods. The
bench now has the warm-up (`trilevel::warmup`); the present layout gives
0.03-0.08 % extracted.
The same start-up issue hit the static benches: a plain operating point left a
latch metastable at ss (half-cell current 1.7 % low; in a first run of this
work S2 extracted ss read 1.6 %).
The static benches now solve each point as the start of a short transient with
the latch nodes held (.ic) in the state the data bits give, and fail unless
every switch gate is at a full level (`benches/slice/lib.tcl`, `sb::static`);
`.nodeset` was not enough (ngspice drops it when it falls back to gmin
stepping).

## Extraction with R (Magic extresist)
The "chains of ~500 ohm on GND" of the previous R+C netlist are the
p-substrate: the kit's Magic extract style gives `pwell` 3 kohm/sq, and
extresist joins the devices' body terminals through it (417 ohm between
neighbouring current-source bodies, up to 1.9 kohm to a tap). Effective
resistance to the GND pin, solved on that network: source / drain terminals on
GND 26-60 ohm (single via cuts: contact 17 ohm, via1 / via2 9 ohm, per the
extract style), body terminals 21-1855 ohm. The body terminals carry junction
leakage only, so the substrate is now left out of the R network
(`extresist skip pwell`, body terminals on GND); the delay figures were the
same with and without it (ss, seed 30262: 4.13 vs 4.15 ps).
Where R matters: the transient benches. With R the LO-to-output delay at ss
grows from 339 to 460 ps (the single via cuts in series on every terminal,
~45 ohm per gate and 25-60 ohm per source/drain), and the delay mismatch from
3.2 to 4.1 ps (same seed). So the extracted view runs delay, tri-level and
power on R+C. The static benches stay on C only: R moves the half-cell current
by -0.3 % but H against L and the compliance by less than 0.02 %
(`reports/slice_rc.md`, rerun by `make full` / `make slice-rc`, which fails if
that grows beyond 0.1 %).

## Open points
- Single via cuts on every terminal add ~120 ps of delay at ss in the R+C
  view; double cuts on the clock buffer and driver terminals would take part of
  it back (the stub geometry at 0.51 um source-drain pitch leaves no room as
  drawn).
- The cascode-bias node recovers from a switching kick with ~8 ns; a larger
  ICAS (lower impedance) would shorten that. A decoupling capacitor would only
  spread the same error over a longer time.
- The layout is one long row (about 262 x 33 um); a two-row latch block would
  shorten the latch wires further.
