#!/bin/bash
# tests/cases/newcomer/readme_commands.sh ?ROOT? : the README's two set-up commands,
# run as a newcomer would. The tracked files of ROOT (default: this
# tree, uncommitted edits included) are copied to a folder of their own; there, with an
# empty HOME:
#   - the README's set-up block must hold exactly the two commands 'make' and 'make test';
#   - 'make -n' (the main job, dry run: cheap) must print exactly what 'make -n all' prints,
#     and that must hold the main job's steps (tools, hand analysis, every block of
#     BLOCKS, the LEFs, the tile, the co-simulation, the spec report);
#   - 'make -n test' must run the gate (tools/run_checks.tcl);
#   - .ci/run must call 'make test'.
# Fails, naming what differs, otherwise.
root=$(cd "${1:-$(dirname "$0")/../../..}" && pwd)
work="$root/build/test/newcomer"
rm -rf "$work"; mkdir -p "$work/tree" "$work/home"
fail=0
bad() { echo "FAIL $*"; fail=1; }
(cd "$root" && git ls-files -z | xargs -0 cp --parents -t "$work/tree") || { echo "FAIL cannot copy the tracked files of $root"; exit 1; }
cd "$work/tree" || exit 1
# the README's set-up block: the fenced block after the heading 'Set-up'
cmds=$(awk '/^## Set-up/{s=1; next} s && /^```/{if (b) exit; b=1; next} s && b {sub(/#.*/, ""); gsub(/^[ \t]+|[ \t]+$/, ""); if ($0 != "") print}' README.md)
want=$'make\nmake test'
if [ "$cmds" != "$want" ]; then bad "README set-up commands are '$(echo $cmds)', want 'make' and 'make test'"; else echo "ok   README set-up commands: make; make test"; fi
export HOME="$work/home"
unset MAKEFLAGS MAKELEVEL
# (sub-makes run -j: their lines interleave, so the two dry runs are compared sorted)
main=$(make -n 2>&1 | sed "s|$work/tree|ROOT|g")
all=$(make -n all 2>&1 | sed "s|$work/tree|ROOT|g")
echo "$main" > "$work/make-n.txt"; echo "$all" > "$work/make-n-all.txt"
if [ "$(echo "$main" | sort)" != "$(echo "$all" | sort)" ]; then
  bad "'make' does not run the main job: 'make -n' differs from 'make -n all' ($(echo "$main" | wc -l) against $(echo "$all" | wc -l) lines; first lines of 'make -n':)"
  echo "$main" | head -5 | sed 's/^/      /'
else
  echo "ok   'make -n' prints what 'make -n all' prints ($(echo "$main" | wc -l) lines)"
fi
blocks=$(make -s -p -n 2>/dev/null | sed -n 's/^BLOCKS := //p' | head -1)
[ -n "$blocks" ] || bad "BLOCKS is empty or unset"
for step in "tool check|check-tools: all tools" "hand analysis|hand/hand.tcl" "LEFs|lef_flow.tcl" "tile|tile/tile.tcl" \
            "co-simulation|cosim" "spec report|tools/spec_report.tcl"; do
  what=${step%%|*}; pat=${step#*|}
  if echo "$main" | grep -q -- "$pat"; then echo "ok   main job runs: $what"; else bad "main job does not run: $what ('$pat' not in 'make -n')"; fi
done
for b in $blocks; do
  if echo "$main" | grep -qE -- "(make|flow\.tcl|RF_NAME=)[^ ]* .*$b|$b"; then echo "ok   main job builds block $b"; else bad "main job does not build block $b"; fi
done
tst=$(make -n test 2>&1)
if echo "$tst" | grep -q "tools/run_checks.tcl"; then echo "ok   'make test' runs tools/run_checks.tcl"; else bad "'make -n test' does not run tools/run_checks.tcl"; fi
if grep -qE '^[^#]*\bmake test\b' .ci/run; then echo "ok   .ci/run calls make test"; else bad ".ci/run does not call 'make test'"; fi
[ $fail = 0 ] && echo "newcomer: the README's commands run the main job and the gate" || echo "newcomer: FAILED"
exit $fail
