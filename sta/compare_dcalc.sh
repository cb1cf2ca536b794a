#!/usr/bin/env bash
# Delay calculator comparison of driven nets in OpenSTA
set -euo pipefail

if [ $# -ne 4 ]; then
    echo "usage: sta/compare_dcalc.sh MANIFEST LIBERTY OUT REPEATS" >&2
    exit 2
fi
here=$(dirname "$(realpath -e "$0")")
export KEPT_DCALC_MANIFEST KEPT_DCALC_LIBERTY KEPT_DCALC_OUT KEPT_DCALC_REPEATS
KEPT_DCALC_MANIFEST=$(realpath -e "$1") || { echo "compare_dcalc: no manifest $1" >&2; exit 1; }
KEPT_DCALC_LIBERTY=$(realpath -e "$2") || { echo "compare_dcalc: no Liberty file $2" >&2; exit 1; }
KEPT_DCALC_OUT=$(realpath -m "$3")
KEPT_DCALC_REPEATS=$4
if ! [[ $KEPT_DCALC_REPEATS =~ ^[1-9][0-9]*$ ]]; then
    echo "compare_dcalc: the repeat count '$KEPT_DCALC_REPEATS' is not a positive integer" >&2
    exit 1
fi
command -v sta >/dev/null || { echo "compare_dcalc: sta (OpenSTA) is not on PATH" >&2; exit 1; }
[ -r "$here/compare_dcalc.tcl" ] || { echo "compare_dcalc: no $here/compare_dcalc.tcl" >&2; exit 1; }
log=$(mktemp)
trap 'rm -f "$log"' EXIT

# Remove the output on any failure, so that a part of it is never read as a result
failed() {
    rm -f "$KEPT_DCALC_OUT"
    echo "compare_dcalc: $1" >&2
    exit 1
}
rm -f "$KEPT_DCALC_OUT"

# Run OpenSTA once for the whole manifest and keep all it prints
status=0
sta -no_init -no_splash -exit "$here/compare_dcalc.tcl" 2>&1 | tee "$log" || status=$?
if [ "$status" -ne 0 ]; then
    failed "OpenSTA exited with status $status"
fi

# Check again for messages the script could not catch, and for its closing line
if grep -q -E '^[[:space:]]*(Warning|Error)\b' "$log"; then
    failed "OpenSTA printed a warning or an error"
fi
if ! tail -n 1 "$log" | grep -q -E '^compare_dcalc: [0-9]+ nets, 4 calculators, .*, no warning$'; then
    failed "OpenSTA stopped before the end of the comparison"
fi

# Check the output closes with the manifest's net count
nets=$(grep -c '' "$KEPT_DCALC_MANIFEST")
[ -s "$KEPT_DCALC_OUT" ] || failed "no output $KEPT_DCALC_OUT"
if [ "$(tail -n 1 "$KEPT_DCALC_OUT")" != "$(printf 'done\t%s' "$nets")" ]; then
    failed "$KEPT_DCALC_OUT does not end with the count of $nets nets"
fi
