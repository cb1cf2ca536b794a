#!/usr/bin/env bash
# Read check of a design's Verilog, SDF and SPEF in OpenSTA
set -euo pipefail

if [ $# -ne 4 ] && [ $# -ne 6 ]; then
    echo "usage: sta/read_views.sh LIBERTY VERILOG SDF TOP [SPEF WIRES_CSV]" >&2
    exit 2
fi
here=$(dirname "$(realpath -e "$0")")
export KEPT_VIEWS_LIBERTY KEPT_VIEWS_VERILOG KEPT_VIEWS_SDF KEPT_VIEWS_TOP KEPT_VIEWS_SPEF KEPT_VIEWS_WIRES
KEPT_VIEWS_LIBERTY=$(realpath -e "$1") || { echo "read_views: no Liberty file $1" >&2; exit 1; }
KEPT_VIEWS_VERILOG=$(realpath -e "$2") || { echo "read_views: no Verilog file $2" >&2; exit 1; }
KEPT_VIEWS_SDF=$(realpath -e "$3") || { echo "read_views: no SDF file $3" >&2; exit 1; }
KEPT_VIEWS_TOP=$4
KEPT_VIEWS_SPEF=
KEPT_VIEWS_WIRES=
closing="^read_views: .* annotated, no warning$"
if [ $# -eq 6 ]; then
    KEPT_VIEWS_SPEF=$(realpath -e "$5") || { echo "read_views: no SPEF file $5" >&2; exit 1; }
    KEPT_VIEWS_WIRES=$(realpath -e "$6") || { echo "read_views: no wires CSV $6" >&2; exit 1; }
    closing="^read_views: .* annotated, [0-9]+ nets and [0-9]+ sinks of the SPEF within 0\.1% and 1%, no warning$"
fi
command -v sta >/dev/null || { echo "read_views: sta (OpenSTA) is not on PATH" >&2; exit 1; }
[ -r "$here/read_views.tcl" ] || { echo "read_views: no $here/read_views.tcl" >&2; exit 1; }
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Run OpenSTA with a time limit and keep all it prints
status=0
timeout 300 sta -no_init -no_splash -exit "$here/read_views.tcl" 2>&1 | tee "$log" || status=$?
if [ "$status" -ne 0 ]; then
    echo "read_views: $KEPT_VIEWS_TOP: OpenSTA exited with status $status" >&2
    exit 1
fi

# Check again for messages the script could not catch, and for its closing line
if grep -q -E '^[[:space:]]*(Warning|Error)\b' "$log"; then
    echo "read_views: $KEPT_VIEWS_TOP: OpenSTA printed a warning or an error" >&2
    exit 1
fi
if ! grep -q -E "$closing" "$log"; then
    echo "read_views: $KEPT_VIEWS_TOP: OpenSTA stopped before the end of the check" >&2
    exit 1
fi
