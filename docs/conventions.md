# CETAF repository conventions

Every block follows these, so that `make`, `make test` and `make spec` work
the same way for all of them.

## Layout of the tree
| path | what |
|---|---|
| `Makefile`, `mk/common.mk` | top level; kit paths, `build/.spiceinit`, `FORM=short|full` |
| `mk/block-<block>.mk` | one make fragment per block: `BLOCKS += <block>` and the target `<block>` |
| `cells/<block>/` | the block's generator: `params.tcl` (defaults/check), schematic netlist writer, Magic layout Tcl |
| `benches/<block>/` | one ngspice bench per file (Tcl writing the deck, running it, recording figures) |
| `tools/` | shared Tcl: `common.tcl` (spec table, `meas::write`, `param::merge/check`), `sim.tcl` (ngspice runner; `sim::key`/`sim::lookup`: a run's key and the keyed reuse of an identical run), `spec_report.tcl`, `run_checks.tcl`, `gate_cost.tcl` (the gate's CPU per group of checks from a run's output) |
| `spec/spec.tsv`, `spec/corners.tsv` | the specification table and the corners. Limits are fixed: do not edit them |
| `tests/checks/<block>.list` | the block's checks for `make test`: `name<TAB>out=.. after=.. est=..<TAB>shell command` per line; `out=` (what the check writes, or `-`) is required and no two checks may name one path (`tools/run_checks.tcl`) |
| `tests/cases/` | test inputs the project writes itself; `tests/fixtures/` files taken from elsewhere |
| `tests/faults/` | planted faults as patches: `faults.tsv` (one row per fault and verdict), `preps.tsv` (faulty runs made once and judged by several rows), `run.tcl` (the runner) |
| `reports/`, `datasheets/` | committed short reports, generated datasheets, small PNGs |
| `build/` | everything generated (ignored): `build/gds/<cell>.gds`, `build/spec/meas/*.tsv`, logs |

## Measurements
A bench records figures with `meas::write build/spec/meas/<block>.<bench>.<view>.tsv records`,
each record `{block parameter view corner value unit source}`; names must match
`spec/spec.tsv` (block, parameter, view `schematic|extracted`, corner from
`spec/corners.tsv`). Units are those of the table. Write the file whole at the end
(the helper does tmp+rename); a bench that fails writes nothing.
`make spec SPEC_BLOCKS="slice"` prints the rows of one block; a missing figure is FAIL.
Every bench also records the `supply` row: the VDD it ran at, per corner and view.

## Benches
- `source tools/sim.tcl`; `sim::header $corner ?-mismatch 1?` gives the `.lib`, `.temp`
  and `.param vdd=` lines; `sim::run $deck` runs ngspice in the deck's folder with the
  generated `.spiceinit` and fails on any ngspice error.
- Short form (CI, `FORM=short`, the default) and full form (`FORM=full`) are the same
  code with different counts/steps, read from `$env(FORM)`.
- Fixed-seed Monte Carlo: `setseed N` right before `mc_source`/`reset` in the control
  block; print the seed in the report; reruns must reproduce the figure exactly.
- Transient step at or below 20-40 ps for digital edges.
- The block under test contains no ideal elements; the bench may drive it with sources.

## Generators
- Procs with named parameters: `defaults` dict, `check` against ranges (use
  `param::merge` / `param::check`: the error names the parameter and the allowed range),
  then `draw`/`netlist`. A bad parameter leaves no half-written output (write to a
  temporary name, rename at the end).
- Planted faults are patches, never switches in the product: `tests/faults/<name>.patch` (a
  unified diff whose first lines, before the diff, say that it is a deliberate test bug, what it
  breaks and which check must catch it), one row in `tests/faults/faults.tsv` (design, command,
  check, verdict regex), run by `tests/faults/run.tcl NAME` in a copy of the tracked files under
  `build/faults/NAME/`. To plant one: change the code in a clean tree, `git diff` it into the
  patch with its header, revert, add the row, `tclsh tests/faults/table.tcl -write README.md`.
  A fault of the register-file family runs on every listed variant, one row per variant
  (`tests/faults/variants_check.tcl` holds the list to it). A test may damage a copy of a view
  or an input table (a Liberty file, a model, `spec/drive.tsv`) as its input: that damage lives
  in `tests/`, never as an option of the product.

## Sign-off
- DRC: `$PYTHON_EXE $KIT/libs.tech/klayout/tech/drc/run_drc.py --path=X.gds --topcell=X
  --run_dir=D --antenna --no_density`; zero `<item>` in a complete `D/*_full.lyrdb`. Magic
  DRC too. Density and fill are not run on blocks (the requirement applies them to a finished
  tile only): row U13 of `spec/unmet.tsv`.
- LVS: netgen with the kit setup; require "Circuits match uniquely" AND no mention of
  property errors (netgen 1.5.321 says "match uniquely with property errors"), pins matched.
- Every flow judges these reports with `tools/signoff.tcl` (never its own parser), and a
  check that cannot run fails: `so::klayout_count D rc` (run_drc.py's exit code from
  `so::status`; the lyrdb must be complete, a non-zero exit needs violations in it),
  `so::magic_count magic_drc.txt cells` (a line with an integer per cell),
  `so::netgen_verdict report log top` (netgen's final result line, "LVS Done.", the top
  cell's pins, no property or port errors). Delete old reports before a run.
  Tests: `tests/cases/signoff/judges.tcl` on `tests/fixtures/signoff/`.
- Extraction regenerated from the layout in the run (never committed).
