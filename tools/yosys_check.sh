#!/usr/bin/env bash
# Map a design on a Liberty file with Yosys and prove it equal to its RTL
set -euo pipefail

if [ $# -ne 4 ]; then
    echo "usage: tools/yosys_check.sh LIBERTY DESIGN.v TOP WORK_FOLDER" >&2
    exit 2
fi
liberty=$(realpath -e "$1") || { echo "yosys check: no Liberty file $1" >&2; exit 1; }
design=$(realpath -e "$2") || { echo "yosys check: no design file $2" >&2; exit 1; }
top=$3
work=$4
command -v yosys >/dev/null || { echo "yosys check: yosys is not on PATH" >&2; exit 1; }
rm -rf "$work"
mkdir -p "$work"

# Read every cell with its function; every Yosys warning is an error
echo "yosys check: reading $(basename "$liberty"), mapping $(basename "$design") on it"
echo "read_liberty $liberty" >"$work/read.ys"
if ! yosys -q -e '.*' -l "$work/read.log" -s "$work/read.ys" >/dev/null; then
    echo "yosys check: Yosys did not read $(basename "$liberty") cleanly, see $work/read.log" >&2
    grep -m 5 -i "error\|warning" "$work/read.log" >&2 || true
    exit 1
fi

# Map with abc on the library; the JSON leaves out the source attributes, which hold this machine's paths
cat >"$work/map.ys" <<SCRIPT
read_liberty -lib $liberty
read_verilog $design
synth -top $top -flatten
abc -liberty $liberty
opt_clean -purge
select -assert-none t:\$* t:\$scopeinfo %d
tee -o $work/cells.txt stat -liberty $liberty
write_verilog -noattr -noexpr $work/mapped.v
attrmap -remove src
attrmap -modattr -remove src
write_json $work/mapped.json
SCRIPT
if ! yosys -q -e '.*' -l "$work/map.log" -s "$work/map.ys" >/dev/null; then
    echo "yosys check: mapping failed, see $work/map.log" >&2
    grep -m 5 -i "error\|warning" "$work/map.log" >&2 || true
    exit 1
fi

# Print the cell counts
awk '$NF == "cells" && !seen { seen = 1; print "  " $1 " cells"; next }
     seen && $NF ~ /__/ { printf "  %5d %s\n", $1, $NF }' "$work/cells.txt"
if ! grep -q "__" "$work/cells.txt"; then
    echo "yosys check: no library cell in the mapped netlist" >&2
    exit 1
fi

# Prove the mapped netlist equal to the RTL through the library's own functions
cat >"$work/prove.ys" <<SCRIPT
read_verilog $design
prep -flatten -top $top
rename $top gold
design -stash gold
read_liberty $liberty
read_verilog $work/mapped.v
hierarchy -check -top $top
flatten
rename $top gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_simple
equiv_induct
equiv_status -assert
SCRIPT
if ! yosys -q -e '.*' -l "$work/prove.log" -s "$work/prove.ys" >/dev/null; then
    echo "yosys check: the proof failed or was left undecided, see $work/prove.log" >&2
    grep -m 5 -i "error\|warning\|unproven" "$work/prove.log" >&2 || true
    exit 1
fi
grep -m 1 "Found [0-9]* \$equiv cells" "$work/prove.log" | sed 's/^/  /' || true
echo "yosys check: the mapped netlist equals the RTL"
