#!/bin/bash
# tools/check_paths.sh DIR|FILE... : committed text files must not name absolute
# paths of this machine (paths in committed files are relative to the
# repository). Fails and lists the lines that do. A check that cannot
# run fails: no argument, a folder or file that does not exist, or a
# folder with no file of the kinds it reads.
pat='(/work/|/opt/|/root/|/home/|/tmp/)'
kinds=(--include='*.md' --include='*.lib' --include='*.lef' --include='*.v' --include='*.tsv' --include='*.spice')
[ $# -gt 0 ] || { echo "check_paths: no folder or file given"; exit 2; }
for a in "$@"; do
  [ -e "$a" ] || { echo "check_paths: '$a' does not exist"; exit 2; }
  n=$(grep -rlIE "${kinds[@]}" '' "$a" 2>/dev/null | wc -l)
  [ "$n" -gt 0 ] || { echo "check_paths: '$a' holds no file of the kinds read (.md .lib .lef .v .tsv .spice)"; exit 2; }
done
hits=$(grep -rnIE "${kinds[@]}" "$pat" "$@")
rc=$?
[ $rc -le 1 ] || { echo "check_paths: grep failed (exit $rc)"; exit 2; }
if [ -n "$hits" ]; then echo "absolute paths in committed files:"; echo "$hits"; exit 1; fi
echo "no absolute paths in: $*"
