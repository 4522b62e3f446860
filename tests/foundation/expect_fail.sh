#!/bin/bash
# expect_fail.sh PATTERN CMD... : a planted-fault wrapper. Passes only if CMD
# fails AND its output contains PATTERN (the intended check caught it).
pat="$1"; shift
out=$("$@" 2>&1); rc=$?
echo "$out" | tail -20
if [ $rc -eq 0 ]; then echo "planted fault NOT caught: command passed"; exit 1; fi
if ! echo "$out" | grep -q -- "$pat"; then echo "planted fault failed the run, but not by the intended check ('$pat')"; exit 1; fi
echo "planted fault caught by: $(echo "$out" | grep -m1 -- "$pat")"
