#!/usr/bin/env bash
# Run a review case deck at tt: tests/cases/review/run.sh DECK
set -euo pipefail
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$(mktemp --suffix=.sp)
trap 'rm -f "$deck"' EXIT
sed "s|\$PDK_ROOT|$PDK_ROOT|" "$1" > "$deck"
OMP_NUM_THREADS=1 ngspice -b "$deck" 2>&1 | grep -E '^q_' 
