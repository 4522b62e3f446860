#!/bin/bash
# tools/check_paths.sh DIR|FILE... : committed text files must not name absolute
# paths of this machine (paths in committed files are relative to the
# repository, issue 12). Fails and lists the lines that do.
pat='(/work/|/opt/|/root/|/home/|/tmp/)'
hits=$(grep -rnIE --include='*.md' --include='*.lib' --include='*.lef' --include='*.v' --include='*.tsv' --include='*.spice' "$pat" "$@" 2>/dev/null)
if [ -n "$hits" ]; then echo "absolute paths in committed files:"; echo "$hits"; exit 1; fi
echo "no absolute paths in: $*"
