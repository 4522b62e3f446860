# CETAF

CETAF is a Tcl generator of SG13G2 1-write/1-read register files and the split
DAC unit cell they feed, for tri-level time-approximation-filter (TAF)
transmitter test tiles (reference architecture: `shared/refs/000_3b69475a00d7516a.txt`).
It targets the IHP SG13G2 open PDK at 1.2 V and uses only `sg13_lv_nmos` and
`sg13_lv_pmos`. Every circuit is drawn by the project: no kit macro, bitcell or
standard cell is copied.

It emits:
- register files on an 8T-style cell with a decoupled read stack (Release 1: 16x16;
  Release 2: 8x32 and 32x8 with LEF, per-corner Liberty, Verilog model and datasheet);
- the matched current-steering DAC unit: two equal half cells sharing ground,
  switched by split mixing latches;
- the digital side of the TAF (pattern generation, wraparound counter, 64-to-1 muxes,
  error-feedback delta-sigma modulator) as Verilog for Verilator `d_cosim` in ngspice.

## Set-up: two commands

```
make          # main job: generate and sign off every block and register-file variant, print the spec table
make test     # the tests (CI gate, short forms, side by side); ends with the unmet list and "N passed, N failed"
```

`PDK_ROOT` must point at the kit folder holding `ihp-sg13g2` (default `/opt/pdk`).
The Makefile forces `PDK=ihp-sg13g2` itself and generates everything the run needs
(`build/.spiceinit`, rule-file copies) into `build/`, which git ignores.

Other targets: `make hand` (hand analysis, `reports/hand.md`), `make spec`
(`build/spec/report.tsv`: measured value, our limit and the brief's figure per row,
corner, view and block; a missing figure is FAIL; exits non-zero on any FAIL),
`make full` (long forms: full Monte Carlo, full sweeps, every pattern, for the datasheets),
`make check-tools`, `make release VERSION=..` (tags a release; refused while
`spec/unmet.tsv` holds a row), and one target per block (`make slice`, `make bitcell`,
`make rf16x16`, `make rf8x32`, `make rf32x8`, `make taf`).

### The register-file family

`spec/variants.tsv` lists the variants that `make`, `make spec` and the gate build and
sign off (name, words, bits, mux, read drive, the corners of the schematic view).
Any other variant is built by its parameters:

```
make rf RF="words=32 bits=8 mux=1 drive=2"     # layout, DRC, LVS, extraction, benches, datasheet
make rf-signoff rf-publish RF="..."            # layout and sign-off only
make rf-bench RF_NAME=rf16x16 VIEW=extracted CORNER=ss   # one transient
```

A bad parameter or combination stops with a named error and the allowed values before
anything is written. The name is derived: `rf<words>x<bits>`, then `m<mux>` when the
column mux is above 1 and `d<drive>` when the read drive is above 1. The read drive
scales the cell's read stack (`rg_w`, `ra_w`) and the read-bitline periphery (precharge,
keeper, sense inverter); a drive-2 cell is taller (2.97 um against 2.79 um).

## Tools

| tool | version seen | used for |
|---|---|---|
| ngspice | 45 (OSDI PSP 103) | all benches, Monte Carlo, `d_cosim` co-simulation |
| Magic | 8.3.629 | layout generation (Tcl), Magic DRC, extraction |
| netgen | 1.5.321 | LVS (pins and device sizes) |
| KLayout | 0.30.8 (+ `$PYTHON_EXE` with the `klayout` module) | the kit's full DRC deck, layout pictures |
| xschem | (kit's `xschemrc`) | schematic viewing; netlists are written by the Tcl generators |
| Verilator | 5.046 | RTL built as `d_cosim` libraries for ngspice |
| Icarus Verilog | 13 | stand-alone RTL tests only |
| tclsh | 8.6 | the generators, benches, spec report and test runner |
| IHP SG13G2 kit | 0.3.0 | models `cornerMOSlv.lib`, Magic/netgen/KLayout set-ups |

`make check-tools` fails with a message naming any missing tool or kit file.
If a tool is missing, install it from the distribution or point `PATH` at it; the
flow has no fallbacks that would silently skip a check.

Substitutes for what the brief names but this machine cannot do:
- Icarus through ngspice `d_cosim` (ivlng) does not work here (no `libvvp`):
  co-simulation uses Verilator through `d_cosim`; Icarus runs the stand-alone RTL tests.

## Specification table

`spec/spec.tsv` holds every row of the brief, with the brief's own figure beside
ours, the corners (`spec/corners.tsv`) and views it must hold at, and the reason
for any revision. It was confirmed at the first milestone from the hand analysis
(`reports/hand.md`); no limit was revised. Limits are not changed afterwards.

## Blocks

| block | make | sign-off | notes |
|---|---|---|---|
| DAC slice | `make slice` | kit KLayout deck + Magic DRC 0, netgen LVS, own guard-ring/dummy check | `datasheets/slice.md`, `reports/slice.md` |
| 8T bitcell | `make bitcell` | cell and 4x4: kit deck 0, netgen LVS | `reports/bitcell.md` |
| 16x16 register file | `make rf16x16` | whole block: kit deck 0, Magic DRC 0, netgen LVS (pins, sizes) | `datasheets/rf16x16.md`, `reports/rf16x16.md` |
| TAF digital side | `make taf` | Verilator `d_cosim` smoke runs, Icarus RTL tests | `reports/taf.md` |

The committed datasheets come from `make full` (long forms); `make` and `make test`
write short-form datasheets under `build/` and leave the committed ones alone.

## The test gate (`make test`, CI)

`tools/run_checks.tcl` runs every line of `tests/checks/*.list` (block lists in name
order, `gate.list` last: the whole specification table, every row, the brief's figure
beside ours), logs each to `build/test/<name>.log`, prints a per-step time summary and
ends with `N passed, N failed`. Everything is regenerated in the run: layouts,
extracted netlists, measurements. `make faults` runs the planted faults alone.

Run time of `.ci/run` on a clean clone limited to 2 cores (`taskset -c 0,1 .ci/run`, 2026-12-16):
35 to 44 min wall over two runs (2094 s and 2657 s in the 40 checks; the 16x16 register file alone 1363 s and 1712 s), inside the 60 min budget.
The per-step summary at the end of the run gives the split.

### Planted faults
Each is applied by the generator (a parameter or override) to a copy under `build/`;
the check passes only if the intended check catches it.

| planted fault | how it is applied | caught by | check |
|---|---|---|---|
| one half-cell current-source unit shortened | slice `fault short_l` (schematic and layout) | spec row S2 (current mismatch) FAIL | `fault-slice-short_l` |
| read-stack nmos width halved | override of both read-stack devices in a copy of the extracted 16x16 (the layout cannot draw 0.15 um) | **not caught**: extracted ss clock-to-out 2.18 -> 2.33 ns, inside the 2.5 ns limit of R2 | `make rf-fault-read-stack` (not in the gate, see `reports/rf16x16.md`) |
| read bitline opened in the layout | bitcell `fault rbl_open` | netgen LVS | `fault-bitcell-rbl-open` |
| a net shorted in the layout | slice `fault lvs_short` (OUTP_H to OUTN_H) | netgen LVS | `fault-slice-lvs_short` |
| cut spacing below the rule | slice `fault cut_space` (two via1 0.1 um apart) | kit KLayout deck (V1.b) | `fault-slice-cut_space` |
| guard ring removed | slice `fault no_guard` | own layout rule check | `fault-slice-no_guard` |
| dummy removed | slice `fault no_dummy` | own layout rule check | `fault-slice-no_dummy` |
| device mis-sized in the layout only | slice `fault lvs_size` (switch 25 % narrower) | netgen property error | `fault-slice-lvs_size` |
| write bitlines swapped on one column | rf `fault wbl_swap` | the transistor-level pattern test (bit errors, bit 0 only) | `fault-rf-wbl-swap` |
| wrong sizes in the hand analysis, bad parameters, TAF pattern bit, wrong `a` | see `tests/checks/*.list` | their own checks | `fault-hand-*`, `param-error`, `taf-fault-*` |

## Tree

See `docs/conventions.md`.
