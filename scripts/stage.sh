#!/usr/bin/env bash
# Timed stage of make check
set -uo pipefail

if [ $# -lt 2 ]; then
    echo "usage: scripts/stage.sh NAME COMMAND [ARGUMENT ...]" >&2
    exit 2
fi
name=$1
shift

echo "=== $name: $*"
start=$SECONDS
"$@"
status=$?
elapsed=$((SECONDS - start))

if [ $status -eq 0 ]; then
    echo "=== $name passed in $elapsed s"
else
    echo "=== $name FAILED in $elapsed s (exit $status)"
fi
exit $status
