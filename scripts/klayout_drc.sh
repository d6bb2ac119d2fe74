#!/bin/bash
# The kit KLayout deck with feol, beol and offgrid on.
# usage: klayout_drc.sh GDS TOPCELL REPORT(.lyrdb) [PREPARE.py [VAR=VALUE ...]]
# Prints "<count> <report>" and fails if the report was not written or does not name the cell.
# PREPARE, when given, runs first in the same KLayout session (as a module, with the deck's
# variables and VAR=VALUE): it may write GDS before the deck reads it.
set -eu
gds=$(realpath "$1"); top=$2; rep=$(realpath -m "$3")
prepare=()
if [ $# -ge 4 ]; then
    prepare=(-rm "$(realpath "$4")")
    for v in "${@:5}"; do prepare+=(-rd "$v"); done
fi
rm -f "$rep"
klayout -b "${prepare[@]}" -r "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc" \
    -rd input="$gds" -rd top_cell="$top" -rd feol=1 -rd beol=1 -rd offgrid=1 \
    -rd report="$rep" -rd thr="${KLAYOUT_THREADS:-2}" > "${rep%.lyrdb}.log" 2>&1
[ -s "$rep" ] || { echo "klayout_drc: no report written for $top" >&2; exit 2; }
grep -q "<top-cell>$top</top-cell>" "$rep" || { echo "klayout_drc: report does not name $top" >&2; exit 2; }
n=$(grep -c "<item>" "$rep" || true)
echo "$n $rep"
