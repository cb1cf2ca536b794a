#!/usr/bin/env bash
# Path timing on KEPT's SDF and on dmp_ceff_elmore in OpenSTA
set -euo pipefail

if [ $# -ne 7 ]; then
    echo "usage: sta/time_paths.sh LIBERTY VERILOG SDF SPEF TOP PATHS OUT" >&2
    exit 2
fi
here=$(dirname "$(realpath -e "$0")")
export KEPT_PATHS_LIBERTY KEPT_PATHS_VERILOG KEPT_PATHS_SDF KEPT_PATHS_SPEF KEPT_PATHS_TOP KEPT_PATHS_PATHS KEPT_PATHS_OUT
KEPT_PATHS_OUT=$(realpath -m "$7")

# Remove the output on any failure, so that a part of it is never read as a result
failed() {
    rm -f "$KEPT_PATHS_OUT"
    echo "time_paths: $1" >&2
    exit 1
}
rm -f "$KEPT_PATHS_OUT"

KEPT_PATHS_LIBERTY=$(realpath -e "$1") || failed "no Liberty file $1"
KEPT_PATHS_VERILOG=$(realpath -e "$2") || failed "no Verilog file $2"
KEPT_PATHS_SDF=$(realpath -e "$3") || failed "no SDF file $3"
KEPT_PATHS_SPEF=$(realpath -e "$4") || failed "no SPEF file $4"
KEPT_PATHS_TOP=$5
KEPT_PATHS_PATHS=$(realpath -e "$6") || failed "no path list $6"
command -v sta >/dev/null || failed "sta (OpenSTA) is not on PATH"
[ -r "$here/time_paths.tcl" ] || failed "no $here/time_paths.tcl"
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Run OpenSTA once with a time limit and keep all it prints
status=0
timeout 900 sta -no_init -no_splash -exit "$here/time_paths.tcl" 2>&1 | tee "$log" || status=$?
if [ "$status" -ne 0 ]; then
    failed "$KEPT_PATHS_TOP: OpenSTA exited with status $status"
fi

# Check again for messages the script could not catch, and for its closing line
if grep -q -E '^[[:space:]]*(Warning|Error)\b' "$log"; then
    failed "$KEPT_PATHS_TOP: OpenSTA printed a warning or an error"
fi
if ! tail -n 1 "$log" | grep -q -E '^time_paths: [0-9]+ paths and edges, SDF and dmp_ceff_elmore, no warning$'; then
    failed "$KEPT_PATHS_TOP: OpenSTA stopped before the end of the timing"
fi

# Check the output holds one report a line of the paths for each timing, and closes with their count
count=$(grep -c '' "$KEPT_PATHS_PATHS")
[ -s "$KEPT_PATHS_OUT" ] || failed "$KEPT_PATHS_TOP: no output $KEPT_PATHS_OUT"
if [ "$(tail -n 1 "$KEPT_PATHS_OUT")" != "$(printf 'done\t%s' "$count")" ]; then
    failed "$KEPT_PATHS_TOP: $KEPT_PATHS_OUT does not end with the count of $count paths and edges"
fi
for label in sdf elmore; do
    reports=$(grep -c "^$label	" "$KEPT_PATHS_OUT" || true)
    if [ "$reports" -ne "$count" ]; then
        failed "$KEPT_PATHS_TOP: $KEPT_PATHS_OUT holds $reports $label reports for $count paths and edges"
    fi
done
if [ "$(grep -c '' "$KEPT_PATHS_OUT")" -ne $((2 * count + 1)) ]; then
    failed "$KEPT_PATHS_TOP: $KEPT_PATHS_OUT holds lines other than the reports and the count"
fi
