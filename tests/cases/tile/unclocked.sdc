# tests/cases/tile/unclocked.sdc -- read after the routed tile's own SDC by the case
# tile-sta-unclocked (tests/cases/tile/sta.tcl -sdc): the clock stops at the clock pin of
# channel B's macro (u_rf_b CLK), so its inputs' setup and hold checks and its DOUT paths
# are unconstrained; the standard-cell paths keep their slack. The tile's timing criteria
# must fail (tile check FAIL macro-timing: ... u_rf_b CLK: no clock reaches this clock pin,
# and each other pin of u_rf_b: ... (unconstrained)).
set_sense -type clock -stop_propagation -clocks [get_clocks clk] [get_pins u_rf_b/CLK]
