#!/bin/bash
# Bad parameters of the co-simulation bench (benches/cosim/cosim.tcl): a clear
# error naming the parameter and the allowed values, a non-zero exit, and no
# output written (nothing simulated).
# writes only its own folder (out= of the check): the time stamp the outputs are compared with
d=build/cosim
o=build/test/cosim_param_error
rm -rf $o && mkdir -p $o && stamp=$o/stamp && touch $stamp || { echo "FAIL: cannot write $o"; exit 2; }
sleep 1
check() { # expected-text args...
  want="$1"; shift
  out=$(tclsh benches/cosim/cosim.tcl "$@" 2>&1); rc=$?
  echo "$* -> exit $rc: $out"
  [ $rc -ne 0 ] || { echo "FAIL: no error"; exit 1; }
  echo "$out" | grep -qF "$want" || { echo "FAIL: message lacks: $want"; exit 1; }
  n=$(find $d -newer $stamp 2>/dev/null | wc -l)
  [ "$n" = 0 ] || { echo "FAIL: output written: $(find $d -newer $stamp | head -3)"; exit 1; }
}
check "parameter 'variant' = 'rf8x8x' not allowed" -variant rf8x8x
check "too small" -variant rf8x8
check "parameter 'mux' = '8' not allowed" -variant rf16x16m8
check "no datasheet" -variant rf64x4m4
check "parameter 'corners' = 'sf' not allowed" -corners sf
# the planted faults are patches (tests/faults/cosim_*.patch), not options
check "unknown option '-fault'" -fault flip:H:21
check "unknown option '-reuse'" -reuse 1
check "parameter 'dbit' = '4' out of range (allowed 0 .. 3)" -dbit 4
check "parameter 'mode' = 'xx' not allowed" -ntf "mode xx"
check "parameter 'A' = '40' out of range" -ntf "mode bp order 2 A 40"
check "parameter 'case' = 'nocase' not allowed" -case nocase
check "parameter 'slice_view' = 'x' not allowed" -slice_view x
# the steps of run 2 (a planted fault's run stops once the fault must have shown)
check "parameter 'steps' = '0' out of range (allowed 1 .. 64, FORM=short)" -steps 0
check "parameter 'steps' = '65' out of range (allowed 1 .. 64, FORM=short)" -steps 65
check "parameter 'steps' = '-3' out of range (allowed 1 .. 64, FORM=short)" -steps -3
check "parameter 'steps' = '2.5' out of range (allowed 1 .. 64, FORM=short)" -steps 2.5
check "parameter 'steps' = '010' out of range (allowed 1 .. 64, FORM=short)" -steps 010
check "parameter 'steps' = 'x' out of range (allowed 1 .. 64, FORM=short)" -steps x
FORM=full check "parameter 'steps' = '129' out of range (allowed 1 .. 128, FORM=full)" -steps 129
check "parameter 'rfread_from' = '{a' not allowed (a list of folders of earlier runs 1)" -rfread_from "{a"
check "unknown option '-foo'" -foo 1
echo "PASS: every bad parameter rejected with its name and range, nothing written"
