#!/bin/bash
# Bad generator parameters of the slice: a clear error naming the parameter and
# the allowed range, a non-zero exit, and no half-written output.
d=build/test/slice_param_error/badp
rm -rf $d
check() { # step params expected-text
  out=$(tclsh cells/slice/flow.tcl $1 -dir $d -params "$2" 2>&1); rc=$?
  echo "$1 {$2} -> exit $rc: $out"
  [ $rc -ne 0 ] || { echo "FAIL: no error"; exit 1; }
  echo "$out" | grep -qF "$3" || { echo "FAIL: message lacks: $3"; exit 1; }
  [ -z "$(ls -A $d 2>/dev/null)" ] || { echo "FAIL: output written: $(ls $d)"; exit 1; }
}
check netlist "cs_nf 3"     "parameter 'cs_nf' = '3' must be an even integer"
check netlist "sw_l 0.01"   "parameter 'sw_l' = '0.01' out of range (allowed 0.13 .. 2)"
check netlist "foo 1"       "unknown parameter 'foo'"
check netlist "fault bogus" "unknown parameter 'fault'"   # no fault switch: planted faults are patches (tests/faults/)
check layout  "cs_l 20"     "parameter 'cs_l' = '20' out of range (allowed 0.5 .. 10)"
check layout  "kp_w 0.3"    "parameter 'kp_w' = '0.3' out of range (allowed 0.6 .. 5)"
echo "PASS: every bad parameter rejected with its name and range, nothing written"
