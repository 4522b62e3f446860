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
make          # main job: generate and sign off the Release 1 blocks, print the spec table
make test     # the tests (CI gate, short forms); last line "N passed, N failed"
```

`PDK_ROOT` must point at the kit folder holding `ihp-sg13g2` (default `/opt/pdk`).
The Makefile forces `PDK=ihp-sg13g2` itself and generates everything the run needs
(`build/.spiceinit`, rule-file copies) into `build/`, which git ignores.

Other targets: `make hand` (hand analysis, `reports/hand.md`), `make spec`
(`build/spec/report.tsv`: measured value, our limit and the brief's figure per row,
corner and view; a missing figure is FAIL; exits non-zero on any FAIL),
`make full` (long forms: full Monte Carlo, full sweeps, for the datasheets),
`make check-tools`, and one target per block (`make slice`, `make bitcell`,
`make rf16x16`, `make taf`).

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

## Tree

See `docs/conventions.md`.
