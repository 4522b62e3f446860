# Register file: every cell named for its variant

## 1. What changed

Every register-file variant used to call its bitcell master `rf_bitcell` (and the bank
masters of a column-muxed block `rf_bitcell_w<b>`), whatever its sizes: the read drive 2
of rf32x8d2 widens the read stack, so rf32x8d2's `rf_bitcell` was another cell than
rf16x16's under the same name. A layout or netlist that holds two variants keeps one cell
per name (a GDS merge by cell name, as the ORFS flow does for a tile's macros), so one of
the two blocks would have been built with the other's bitcell, silently.

Now every cell of a variant carries the variant's name:

| cell | before | now |
|---|---|---|
| bitcell master (bank 0) | `rf_bitcell` | `<name>_bitcell` |
| bank masters (mux > 1) | `rf_bitcell_w<b>` | `<name>_bitcell_w<b>` |
| leaves (sizes follow the variant) | `<name>_<leaf>` | unchanged |
| bitcell instances in the extracted netlists (Magic's names) | `rf_bitcell_<k>` | `<name>_bitcell_<k>` |

`rf::cell_master` (`cells/rf/netlist.tcl`) gives the names; the schematic writes the cell
of `cells/bitcell/netlist.tcl` under them, and `cells/rf/magic.tcl` takes the Magic cells
drawn by the bitcell flow (`rf_bitcell.mag`, `rf_bitcell_w<b>.mag`, whose names that flow
keeps) into the block's folder under the variant's names, so the GDS, the Magic views, the
LVS netlist and the extracted netlists carry them. The benches that probe the cell's nodes
(`benches/rf/stages.tcl`, `benches/rf/readwrite.tcl` standby-state check,
`benches/rf/trial_cost.tcl`) take the names from `rf::cell_master`; the LVS damage rows of
rf32x8d2 and rf32x8m2 (`tests/cases/limits/lvs_damage.tsv`) name `rf32x8d2_bitcell` and
`rf32x8m2_bitcell_w1`. The LEF, Liberty and Verilog views name only the macro: unchanged.

After the rename the listed variants share no cell name. All drive-1 bitcells have one
content (content key `5da568ee3437` in the table of `rf-cell-names`), drawn under four
names; rf32x8d2's differs (`4af836ff00bf`).

## 2. The checks

- `rf-cell-names` (`tests/cases/rf/merge_names.py`): the GDS of every listed variant and
  of rf8x8 and rf16x8 (not listed; built by the checks `rf8x8-layout`, `rf16x8-layout`:
  `make -s RF_NAME=<name> rf-signoff`, layout, kit DRC, Magic DRC, LVS) read into one layout
  by cell name; each cell's content key (its own shapes merged per layer, its texts, its
  child instances, SHA-1) in the merged layout must equal its key in every file that holds
  it. The schematic netlists of the six, and their extracted netlists, may define a
  subcircuit name twice only with the same pins and cards.
- `rf-cell-names-collide`: damaged copies made by `tests/cases/rf/gds_rename.py`:
  rf32x8d2's bitcell renamed `rf16x16_bitcell` must fail; rf8x8's bitcell renamed
  `rf16x16_bitcell` with one shape moved by one database unit (1 nm) must fail; rf8x8's
  bitcell renamed `rf16x16_bitcell` unchanged (the same cell) passes.
- `tile-shared-cells` (`tile/shared_cells.py`): rf16x16 beside rf32x8m2 and beside rf32x8d2
  pass (no shared cell); rf16x16 beside a copy of rf32x8d2 whose bitcell takes rf16x16's
  name is refused; an absent GDS fails.

## 3. What was run

Code of commit 3f4a3ca (the later commits of the branch change no generator or bench
code), 2026-12-18/19, one job at a time beside a characterisation on the other cores.
CPU is user + system of the run.

| run | command | result | CPU (s) |
|---|---|---|---|
| layouts and sign-off | `tclsh tools/run_checks.tcl -match 'rf-cell-names*' -jobs 1` (rf16x16-, rf8x32-, rf32x8d2-, rf32x8m2-, rf8x8-, rf16x8-layout, then the two checks) | 8 passed: kit deck 0, Magic 0, LVS unique match for each | 456 |
| shared cells | `tclsh tools/run_checks.tcl -match tile-shared-cells -jobs 1` (its three layouts ran again first, about 280 s) | pass | 1 |
| LVS limits | `tclsh tests/cases/limits/lvs_limits.tcl -design <d>`, d = rf16x16, rf8x32, rf32x8d2, rf32x8m2 | pass (every damaged copy as wanted); `-case finger`: the listed miss, as before | 15 |
| LVS sizes | `tclsh tests/cases/rf/lvs_sizes.tcl` | pass | 1 |
| planted fault | `tclsh tests/faults/run.tcl rf_wwl_strap_rf32x8m2` | caught by the block LVS | 46 |
| read-stack fault | `tclsh tests/faults/run.tcl -prep read_stack_<v>`, then `tclsh tests/faults/run.tcl rf_read_stack_<v>`, v = rf32x8d2, rf16x16 | rf32x8d2: caught by R2; rf16x16: the listed miss U8, 2.3515 ns at ss (the figure of that row) | 231 |
| views against the new pattern runs | the gate's `views-<v>-lib-<c>`, `views-<v>-leak-<c>` (c = tt, ss, ff) and `views-<v>-model` commands, v = rf16x16, rf8x32, rf32x8m2 | 21 passed | 79 |
| LEF | `tclsh cells/rf/lef.tcl -params .. -out <tmp> -ext build/rf/<name>/layout/<name>.lvs.spice`, four variants | byte-identical to `views/<name>/<name>.lef` | - |
| spec rows | `make -s RF_NAME=<name> rf-datasheet rf-spec`, four variants | 31 / 22 / 22 / 22 ok, 0 FAIL | - |

Old against new: the four listed variants laid out with the code of commit 4fa30ed (the
branch's base) and with the renamed code.

| variant | GDS (`$PYTHON_EXE tools/gds_xor.py old.gds new.gds <name>`, flattened, labels) | LVS netlist | C-extracted netlist |
|---|---|---|---|
| rf16x16 | 21 layers, 0 differ | same | same |
| rf8x32 | 21 layers, 0 differ | same | same |
| rf32x8d2 | 21 layers, 0 differ | same | same |
| rf32x8m2 | 21 layers, 0 differ | same | same |

(netlists: `python3 tools/netlist_same.py old.spice new.spice rf_bitcell=<name>_bitcell`,
card for card with the instance names left out; without the name map, or against another
variant, it says DIFFERENT.) The schematic netlists of all six variants are the same
circuits as the base commit's (`tclsh cells/rf/netlist.tcl` of both trees, compared by
`tools/netlist_same.py` with the same name map).

Pattern test (`make -s RF_NAME=<name> rf-bench VIEW=<view> CORNER=<c>`, the gate's
`<name>-sch-<c>` and `<name>-ext-<c>` commands; the extracted ss and ff runs on the corners
pattern where the organisation has one):

| variant | view | corner | bit errors | clk_to_out (ns) | CPU (s) |
|---|---|---|---|---|---|
| rf16x16 | extracted | tt | 0 of 256 | 1.3316 | 185 |
| rf16x16 | extracted | ss | 0 of 192 | 2.2083 | 152 |
| rf16x16 | extracted | ff | 0 of 192 | 0.8737 | 154 |
| rf16x16 | schematic | tt | 0 of 256 | 0.6355 | 148 |
| rf16x16 | schematic | ss | 0 of 256 | 1.0144 | 155 |
| rf16x16 | schematic | ff | 0 of 256 | 0.4262 | 139 |
| rf8x32 | extracted | tt | 0 of 256 | 1.2469 | 115 |
| rf8x32 | extracted | ss | 0 of 256 | 2.0465 | 134 |
| rf8x32 | extracted | ff | 0 of 256 | 0.8189 | 140 |
| rf8x32 | schematic | tt | 0 of 256 | 0.6024 | 107 |
| rf32x8d2 | extracted | tt | 0 of 256 | 1.3580 | 356 |
| rf32x8d2 | extracted | ss | 0 of 128 | 2.2273 | 193 |
| rf32x8d2 | extracted | ff | 0 of 128 | 0.8954 | 192 |
| rf32x8d2 | schematic | tt | 0 of 256 | 0.6956 | 263 |
| rf32x8m2 | extracted | tt | 0 of 256 | 1.3477 | 372 |
| rf32x8m2 | extracted | ss | 0 of 128 | 2.2395 | 207 |
| rf32x8m2 | extracted | ff | 0 of 128 | 0.8849 | 204 |
| rf32x8m2 | schematic | tt | 0 of 256 | 0.6359 | 279 |

The extracted tt clock-to-out figures equal those of `reports/rf_merge.md` (merged netlists,
code of its own commit) to four decimals; at ss and ff, where the gate now runs the corners
pattern instead of the whole one, they are within 0.07 % of that report's. The tt runs take
the standby leakage from their own end state, so the standby-state check on the renamed
nodes (`<name>_bitcell_<k>/q`) ran in each.

## 4. What was not run

The ORFS tile flow (its committed figures were measured with both macros holding one
`rf_bitcell`), the views' re-measures (`views-<name>-*`), the `lef` gate check (it rewrites
`views/`; the LEF text was compared under build/ instead), the other planted faults and
the whole gate.
