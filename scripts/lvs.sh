#!/bin/bash
# netgen LVS with the kit setup: extracted CELL_lvs.spice against the hand-written schematic.
# usage: lvs.sh LAYOUT_SPICE SCHEMATIC_SPICE CELL REPORT
# Passes only on a unique match, with pins matched and no property errors.
set -u
lay=$1; sch=$2; cell=$3; rep=$4
netgen -batch lvs "$lay $cell" "$sch $cell" "$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl" "$rep" > "${rep%.*}.log" 2>&1
[ -s "$rep" ] || { echo "lvs: no report for $cell"; exit 2; }
grep -q "Circuits match uniquely" "$rep" || { echo "lvs $cell: circuits do not match uniquely"; exit 1; }
grep -q "Property errors were found" "$rep" && { echo "lvs $cell: property errors"; exit 1; }
grep -qi "failed pin matching\|Mismatch" "$rep" && { echo "lvs $cell: pin mismatch"; exit 1; }
echo "lvs $cell: match"
