# Tile rf16x16: the register file's real client on ORFS ihp-sg13g2

Written by `tile/tile.tcl` (`make tile TILE_RF=rf16x16`) from the run of 2026-12-17;
every figure below comes from that run. Liberty views/rf16x16/rf16x16_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib.

- Logic: `tile/rtl/taf_rf_tile.v` + `rtl/taf_counter.v`: loads the 128-bit TAF words row by row
  through the macro's write port, then plays them cyclically, fetching the next TAF_L/TAF_H rows through
  the read port while a row plays. Clock 5.0 ns, corners slow (1.08 V 125 C) and fast (1.32 V -40 C).
- Macro: `views/rf16x16/rf16x16.lef` and the block's GDS; origin on the LEF's pin grid (0.42 um x 0.48 um),
  PDN: platform grid plus Metal5 straps over the macro (`tile/pdn.tcl`) to its Metal4 stripes and TopMetal1.

| figure | value |
|---|---|
| die (um) | 195.36 x 180.0 |
| standard-cell area after synthesis (um2) | 7230 |
| macro origin (um) | 42.42 44.16 |
| macro orientation | R0 |
| macro signal pins on the track grid | 43 |
| macro signal pins routed to the pin | 43 |
| PDN vias on the macro's VDD stripes | 10 on 2 of 2 stripes |
| PDN vias on the macro's VSS stripes | 10 on 2 of 2 stripes |
| detailed-route violations | 0 |
| setup WNS slow (ns) | 0.000 |
| setup TNS slow (ns) | 0.000 |
| setup worst slack slow (ns) | 1.807 |
| setup WNS fast (ns) | 0.000 |
| setup TNS fast (ns) | 0.000 |
| setup worst slack fast (ns) | 2.745 |
| hold buffers inserted by the flow | 17 |
| hold worst slack slow, after repair (ns) | 0.411 |
| hold worst slack fast, after repair (ns) | 0.162 |
| kit KLayout DRC violations (1) | 0 |
| netgen LVS (macro at transistor level) | match |
| ORFS flow (s) | 210 |
| tile run time (s) | 147 |
| NUM_CORES | 8 |

DRC: the kit's `run_drc.py --antenna --no_density`: this is a test tile for the client proof, not filled,
so not a finished tile; density and fill rules are not applied. LVS: netgen, the final GDS extracted by Magic
against the flow's netlist (`write_cdl`, fillers included) with the standard cells' CDL and the macro's own
transistor-level schematic (`cells/rf/netlist.tcl`). Run time on 8 cores.
