#!/usr/bin/env bash
# Copy spread of inv_2 A by hand
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set}"
deck=$(mktemp --suffix=.sp)
log=$(mktemp)
trap 'rm -f "$deck" "$log"' EXIT

# Point the deck at the PDK and run it in batch mode
sed "s|PDK_ROOT|$PDK_ROOT|g" "$here/inv2_a.sp" > "$deck"
echo "running ngspice on inv2_a.sp (about a minute, most of it reading the models)"
ngspice -b "$deck" > "$log" 2>&1 || { tail -20 "$log"; exit 1; }

# Fail on any measurement that did not complete
if grep -qi "failed" "$log"; then
    grep -i "failed" "$log"
    exit 1
fi
grep -E "^(d[148][rf](lo|hi)?|c[148][rf]|spread_[rf]) +=" "$log"
