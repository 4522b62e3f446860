#!/bin/bash
# tests/cases/bitcell/variant_wrong_sizes.sh -- the bitcell LVS gate's own test: the layout of
# other sizes (make bitcell-variant, build/bitcell/variant) compared with the schematic of the
# default sizes must fail on device properties. Run after make bitcell-variant.
set -u
d=build/bitcell/variant
for f in rf_bitcell.lvs.spice rf_bitcell_4x4.lvs.spice; do
  [ -f "$d/$f" ] || { echo "variant_wrong_sizes: $d/$f missing (run make bitcell-variant first)"; exit 2; }
done
tests/foundation/expect_fail.sh 'rf_bitcell: FAIL: property errors' tclsh cells/bitcell/flow.tcl lvs -dir "$d"
