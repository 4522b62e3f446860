# tests/cases/tile/false_path.sdc -- read after the routed tile's own SDC by the case
# tile-sta-false-path (tests/cases/tile/sta.tcl -sdc): the macro pin u_rf DIN[1] is left
# untimed (no setup or hold check of the macro is timed at it); the tile's timing criteria
# must fail on it (tile check FAIL macro-timing: ... u_rf DIN[1]: no timed setup ...), while
# every standard-cell path keeps its slack.
set_false_path -to [get_pins {u_rf/DIN[1]}]
