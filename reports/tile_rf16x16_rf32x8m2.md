# Tile rf16x16 + rf32x8m2: the register files' real client on ORFS ihp-sg13g2

Written by `tile/tile.tcl` (`make tile TILE_RF="rf16x16 rf32x8m2"`) from the run of 2026-12-18;
every figure below comes from that run. Liberty views/rf16x16/rf16x16_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib, views/rf32x8m2/rf32x8m2_{typ_1p20V_27C,slow_1p08V_125C,fast_1p32V_m40C}.lib.

- Logic: `tile/rtl/taf_rf_tile.v` + `rtl/taf_counter.v`: per channel, loads the 128-bit TAF words row by row
  through its macro's write port, then plays them cyclically, fetching the next TAF_L/TAF_H rows through
  the read port while a row plays. Clock 5.0 ns, corners slow (1.08 V 125 C) and fast (1.32 V -40 C).
- Channel A, macro `u_rf` = rf16x16: `views/rf16x16/rf16x16.lef` and the block's GDS; origin on the LEF's pin grid (0.42 um x 0.48 um).
- Channel B, macro `u_rf_b` = rf32x8m2: `views/rf32x8m2/rf32x8m2.lef` and the block's GDS; origin on the LEF's pin grid (0.42 um x 0.48 um).
- PDN: platform grid plus Metal5 straps over each macro (`tile/pdn.tcl`) to its Metal4 stripes and TopMetal1.

| figure | value |
|---|---|
| die (um) | 343.2 x 183.84 |
| standard-cell area after synthesis (um2) | 11558 |
| macro origins (um) | u_rf: 43.26 46.08; u_rf_b: 173.46 48.0 |
| macro orientations | u_rf: R0; u_rf_b: R0 |
| macro signal pins on the track grid | u_rf: 43; u_rf_b: 29 |
| macro signal pins routed to the pin | u_rf: 43; u_rf_b: 29 |
| PDN vias on the macros' VDD stripes | u_rf: 10 on 2 of 2 stripes; u_rf_b: 10 on 2 of 2 stripes |
| PDN vias on the macros' VSS stripes | u_rf: 10 on 2 of 2 stripes; u_rf_b: 10 on 2 of 2 stripes |
| detailed-route violations | 0 |
| setup WNS slow (ns) | 0.000 |
| setup TNS slow (ns) | 0.000 |
| setup worst slack slow (ns) | 1.604 |
| setup WNS fast (ns) | 0.000 |
| setup TNS fast (ns) | 0.000 |
| setup worst slack fast (ns) | 2.760 |
| hold buffers inserted by the flow | 16 |
| hold worst slack slow, after repair (ns) | 0.279 |
| hold worst slack fast, after repair (ns) | 0.122 |
| kit KLayout DRC violations (1) | 0 |
| netgen LVS (macros at transistor level) | match |
| ORFS flow (s) | 215 |
| tile run time (s) | 365 |
| NUM_CORES | 8 |

DRC: the kit's `run_drc.py --antenna --no_density`: this is a test tile for the client proof, not filled,
so not a finished tile; density and fill rules are not applied. LVS: netgen, the final GDS extracted by Magic
against the flow's netlist (`write_cdl`, fillers included) with the standard cells' CDL and the macros' own
transistor-level schematics (`cells/rf/netlist.tcl`). Run time on 8 cores.
