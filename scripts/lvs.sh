#!/bin/bash
# netgen LVS: extracted CELL_lvs.spice against the hand-written schematic, with the kit's setup
# and the project's tighter W and L tolerance (scripts/lvs_setup.tcl).
# usage: lvs.sh LAYOUT_SPICE SCHEMATIC_SPICE CELL REPORT
# Passes only on a unique match, with pins matched and no property errors.
set -u
lay=$1; sch=$2; cell=$3; rep=$4
HAMSFF_PROJECT="$(cd "$(dirname "$0")/.." && pwd)"; export HAMSFF_PROJECT
setup=$HAMSFF_PROJECT/scripts/lvs_setup.tcl
log="${rep%.*}.log"
# a report of an earlier run must not stand for this one
rm -f "$rep"
netgen -batch lvs "$lay $cell" "$sch $cell" "$setup" "$rep" > "$log" 2>&1
[ -s "$rep" ] || { echo "lvs: no report for $cell"; exit 2; }
# netgen goes on past an error in a setup file: the project's setup must have run whole
grep -q "^Error .*lvs_setup.tcl" "$log" && { echo "lvs $cell: setup failed: $(grep -m1 "^Error .*lvs_setup.tcl" "$log")"; exit 2; }
grep -q "^hamsff: MOS W and L tolerance" "$log" || { echo "lvs $cell: the project's setup did not run (see $log)"; exit 2; }
grep -q "Circuits match uniquely" "$rep" || { echo "lvs $cell: circuits do not match uniquely"; exit 1; }
grep -q "Property errors were found" "$rep" && { echo "lvs $cell: property errors"; exit 1; }
grep -qi "failed pin matching\|Mismatch" "$rep" && { echo "lvs $cell: pin mismatch"; exit 1; }
echo "lvs $cell: match"
