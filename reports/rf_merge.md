# Parallel devices merged in the extracted simulation netlists

The extracted view's simulation netlist (`build/rf/<name>/ext/<name>.spice`) now comes
from `cells/rf/merge.tcl`, called by `cells/rf/flow.tcl publish`. The LVS netlist
(`<name>.lvs.spice`) is not touched.

## How the devices are merged

Devices are parallel when they have the same model, the same gate and bulk, the same
drain/source pair (drain and source may be swapped), the same `l`, `w` and `ng`, and
all other parameters equal. They must also sit in the same `.subckt`. A group of N
such devices becomes the group's first device with `m=N`. Its `w`, `l` and `ng` are
kept. Its `as/ad/ps/pd` are the mean over the group, with drain and source swapped for
a member whose drain is on the group's source net.

Summing the width or the finger count would give a different circuit in this kit:

- The transistor is simulated by PSP 103 (`psp103va`). Its narrow-width terms use the
  per-finger width `W/NF`.
- `sg13g2_moslv_parm.lib` makes model parameters depend on the instance:
  - `iginvlw` depends on `w` (nmos `(1+-2.1167e-08/w)`);
  - `cfrw` is `2e-16/ng` (nmos) and `1e-16/ng` (pmos).

The multiplier `m` goes through the kit's `mult='m'` into PSP's `MULT_i = MULT*NF`,
which scales every current and charge. So m copies of one device are exactly the same
circuit as m devices.

Why taking the mean of the areas is exact here:

- With `SWJUNCAP=3`, the junction's bottom, STI-edge and gate-edge parts are linear in
  `AS`, `PS - WE` and `WE`.
- The STI-edge part is clipped at 0. A device whose `ps` or `pd` is below its
  per-finger `w` + 50 nm is therefore left as it is. No device of the four variants
  comes near that limit: the smallest margin is `w` + 0.24 um.
- The only other difference that remains is the model's own `GMIN`. It is 1e-15 S per
  instance and is not scaled by `m`.

The kit's mismatch library draws one `delvto` per m-device. The register-file benches
do not use that library.

## Device counts

Command: `tclsh cells/rf/flow.tcl publish -params "<variant>"` at commit 716fb56 of
branch `merge-parallel`. It ran on the Magic netlists of the baseline build (commit
81dd749). `make -s rf-signoff rf-publish RF_NAME=rf16x16` at 716fb56 gave the same
result:

- DRC: 0 errors.
- LVS: a unique match with no property errors. `rf16x16.lvs.spice` is byte-identical
  to the baseline's.
- The published netlist has the same devices and capacitors. Only Magic's line order
  differs.

| variant | periphery devices, before → after | bitcell devices (256 × 8, unchanged) | devices to evaluate, before → after | fewer |
|---|---|---|---|---|
| rf16x16 | 1678 → 970 (242 groups) | 2048 | 3726 → 3018 | 19.0 % |
| rf8x32 | 1662 → 1290 (130 groups) | 2048 | 3710 → 3338 | 10.0 % |
| rf32x8d2 | 2390 → 1026 (466 groups) | 2048 | 4438 → 3074 | 30.7 % |
| rf32x8m2 | 2034 → 990 (354 groups) | 2048 | 4082 → 3038 | 25.6 % |

- No group has more than 6 devices.
- The bitcell masters have no parallel devices.
- The 16,151 extracted capacitors of rf16x16 (and those of the other variants) are not
  changed.

## Is it the same circuit?

Check `rf-merge` (`tclsh tests/cases/rf/merge_check.tcl`, commit 716fb56) compares an
extracted-style NAND2 + inverter with its merged copy (16 → 6 devices) at tt, ss and ff.
The fingers are narrow (0.3 um nmos) and their drain and source alternate.

- **DC currents** (supply and output, over an input sweep and two output sweeps): they
  agree within 1e-9 to 3.5e-5 relative. The largest difference, at the off-state points,
  is 5e-15 A out of 1.5e-10 A, which is the model's own GMIN (10 instances fewer × 1e-15 S
  × VDD). At every point the difference is at most 0.39 of the check's allowance
  (1e-6 of the current plus that GMIN term).
- **Transient:** the output agrees within about 1e-9 V and the supply charge within 4e-10.
- **Wrong merge, for contrast:** the same fingers as one device of summed `w` differ by
  11-74 % in DC current, 2.6-7.5 % of VDD in the waveform and 0.24-0.27 % in charge.

The check fails if a member's drain area is kept on the source: it was tried, and the
check reported 5000-7000 times its allowance. It also holds the crafted cases in
`tests/cases/rf/merge_cases.spice`:

- Devices that stay separate: other L, other gate/source/bulk, other type, other `w`, other `ng`, a clipped perimeter, partly given areas, another parameter value, a twin in another subcircuit.
- Input that is refused, with an error naming the file and no output: a damaged netlist
  (3 nets, a value that is not a number, a stray token, a missing `.ends`, an extra
  `.ends`, an empty file, a missing file).
- Bad command-line parameters are also refused.

## The 12 extracted pattern runs

**Before:** the baseline gate on 81dd749 (`bash .ci/run` in a clean clone, 8 jobs,
about 12:16-12:47 UTC).

- The figures are from its `build/rf/<n>/readwrite_extracted/<c>/results.tsv`.
- CPU is from the gate's per-check summary (`times`) of check `rf<n>-ext-<c>`, whose
  command is `make -s RF_NAME=<n> rf-bench VIEW=extracted CORNER=<c>`.

**After:** commit 716fb56, starting from the baseline's build with the netlists merged
as above.

- Each run was `/usr/bin/time -f "%e %U %S" make -s rf-bench RF_NAME=<n> VIEW=extracted CORNER=<c>`.
- Two runs went at a time, 12:49-13:19 UTC, while other work kept the load average
  between 3 and 13.
- CPU is user + system.
- `sim_s` is the bench's wall time of the transient.

The table gives the change of each figure. "Leakage" is `ileak_uA` from the standby
operating point.

| variant | corner | clk_to_out before (ns) | after (ns) | change | bit errors (of 256) before / after | leakage | e_write | e_read | e_idle | dout_hold | CPU before (s) | CPU after (s) | CPU change | sim_s before / after |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| rf16x16 | tt | 1.3331 | 1.3316 | -0.12 % | 0 / 0 | -0.001 % | -0.29 % | -0.28 % | -0.49 % | -0.45 % | 215.2 | 190.3 | -11.6 % | 199 / 176 |
| rf16x16 | ss | 2.2081 | 2.2070 | -0.05 % | 0 / 0 | +0.000 % | -0.10 % | +0.05 % | +0.29 % | -0.83 % | 257.0 | 220.1 | -14.4 % | 243 / 206 |
| rf16x16 | ff | 0.8753 | 0.8736 | -0.19 % | 0 / 0 | -0.001 % | +0.12 % | -0.14 % | +0.28 % | +4.16 % | 231.3 | 238.1 | +2.9 % | 204 / 199 |
| rf8x32 | tt | 1.2446 | 1.2469 | +0.19 % | 0 / 0 | -0.000 % | +0.18 % | -0.14 % | -0.12 % | +0.71 % | 141.8 | 131.2 | -7.5 % | 122 / 113 |
| rf8x32 | ss | 2.0463 | 2.0465 | +0.01 % | 0 / 0 | +0.000 % | +0.05 % | -0.00 % | -0.01 % | -0.17 % | 166.6 | 146.0 | -12.4 % | 147 / 129 |
| rf8x32 | ff | 0.8211 | 0.8189 | -0.27 % | 0 / 0 | -0.000 % | +0.08 % | -0.14 % | +0.42 % | -3.11 % | 157.9 | 147.1 | -6.8 % | 123 / 114 |
| rf32x8d2 | tt | 1.3597 | 1.3580 | -0.13 % | 0 / 0 | -0.001 % | -0.11 % | -0.36 % | +0.27 % | +1.38 % | 448.0 | 331.8 | -25.9 % | 433 / 317 |
| rf32x8d2 | ss | 2.2263 | 2.2276 | +0.06 % | 0 / 0 | +0.000 % | -0.06 % | -0.11 % | +0.41 % | -0.22 % | 466.3 | 383.1 | -17.8 % | 528 / 370 |
| rf32x8d2 | ff | 0.8954 | 0.8948 | -0.06 % | 0 / 0 | -0.001 % | -0.26 % | +0.19 % | +0.05 % | -0.82 % | 432.0 | 341.7 | -20.9 % | 465 / 316 |
| rf32x8m2 | tt | 1.3523 | 1.3477 | -0.34 % | 0 / 0 | -0.001 % | +0.08 % | -0.17 % | +0.07 % | +0.84 % | 434.0 | 362.7 | -16.4 % | 500 / 348 |
| rf32x8m2 | ss | 2.2389 | 2.2395 | +0.03 % | 0 / 0 | -0.000 % | +0.08 % | +0.01 % | +0.24 % | +1.08 % | 467.2 | 393.3 | -15.8 % | 532 / 379 |
| rf32x8m2 | ff | 0.8841 | 0.8851 | +0.10 % | 0 / 0 | -0.001 % | +0.35 % | +0.26 % | +0.65 % | -0.02 % | 447.3 | 371.9 | -16.8 % | 490 / 347 |

### Timing and the pattern

- **Clock-to-out:** it stays within 0.5 % at every variant and corner. The largest
  change is -0.34 % (rf32x8m2 tt).
- **Pattern:** every run compares 256 bits with 0 errors, before and after.
- **Size of the differences:** they come from the transient's own time steps. The
  merged matrix takes a slightly different step sequence: 854-3167 data rows, within
  ±5 % of the baseline's. `benches/rf/readwrite.tcl` itself notes that the
  clock-to-out moves by 0.3-0.7 % between 60 ps and 40 ps steps.
- **`dout_hold`:** this is the first moment DOUT leaves its old value, at a 40 ps step
  at ff. It moves by up to +4.2 % (rf16x16 ff, +16 ps) and -3.1 % (rf8x32 ff). It is
  not part of this item's criterion. It is reported here because it moved.

### Leakage and energies

- **Leakage:** the standby leakage (a DC operating point) agrees within 0.001 %. The
  hot-corner figure (`ffh`) is identical.
- **Energies:** they agree within -0.49 % to +0.65 %.

### CPU

**Summed over the 12 runs:** 3864.6 s before and 3257.3 s after, or -15.7 %. That is
about 600 s of the baseline gate's 14227 s of CPU, about 4 %.

- **Clear gains:** rf32x8d2 (31 % fewer devices) saves 18-26 % per run, and rf32x8m2
  (26 % fewer) saves 16-17 %.
- **Within the noise:** for rf16x16 (19 % fewer devices) and rf8x32 (10 % fewer), the
  gain is within the run-to-run spread of this shared machine.
  - Repeating rf16x16 tt and ff on the same commit gave identical figures. Their CPU was
    218.5 s and 221.0 s, against 190.3 s and 238.1 s in the table: a spread of 8-15 %.
  - So rf16x16 and rf8x32 gain something, but these runs cannot say how much.
- **Other checks not measured:** these other checks read the same netlist and were not
  measured:
  - the Liberty characterisation (`views-*-clk`, `-cons`),
  - the co-simulation,
  - the fault runs.

## Not done

- The whole gate (`make test`) was not run on the branch.
- The before/after CPU was measured under different machine loads (see above). It is not a paired measurement.
