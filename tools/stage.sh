#!/usr/bin/env bash
# Run one step of the flow and print its time
name=$1
shift
echo "== $name"
start=$(date +%s)
"$@"
status=$?
echo "== $name: $(( $(date +%s) - start )) s, exit $status"
exit $status
