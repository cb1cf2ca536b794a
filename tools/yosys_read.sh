#!/usr/bin/env bash
# Read check of a design's Verilog in Yosys
set -euo pipefail

if [ $# -ne 3 ]; then
    echo "usage: tools/yosys_read.sh LIBERTY VERILOG TOP" >&2
    exit 2
fi
liberty=$(realpath -e "$1") || { echo "yosys read: no Liberty file $1" >&2; exit 1; }
verilog=$(realpath -e "$2") || { echo "yosys read: no Verilog file $2" >&2; exit 1; }
top=$3
command -v yosys >/dev/null || { echo "yosys read: yosys is not on PATH" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Link the netlist on the library's cells; every Yosys warning is an error
echo "yosys read: linking $(basename "$verilog") on $(basename "$liberty")"
cat >"$work/read.ys" <<SCRIPT
read_liberty -lib $liberty
read_verilog $verilog
hierarchy -check -top $top
check -assert
tee -o $work/cells.txt stat
SCRIPT
if ! timeout 300 yosys -q -e '.*' -l "$work/read.log" -s "$work/read.ys" >/dev/null; then
    echo "yosys read: Yosys did not read $(basename "$verilog") cleanly" >&2
    grep -m 5 -i "error\|warning" "$work/read.log" >&2 || true
    exit 1
fi

# Count the instances
cells=$(awk '$NF == "cells" { print $1; exit }' "$work/cells.txt")
if ! [[ "$cells" =~ ^[0-9]+$ ]] || [ "$cells" -eq 0 ]; then
    echo "yosys read: no cell count in the statistics of $top" >&2
    exit 1
fi
echo "yosys read: $top links with $cells cells and no warning"
