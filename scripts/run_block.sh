#!/bin/sh
# Runs one block bench at one corner: run_block.sh DECK CORNER [RUNDIR [NAME=VALUE ...]]
set -eu
deck=$1
corner=$2
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${3:-$root/build/blocks/$deck/$corner}
shift $(( $# < 3 ? $# : 3 ))

mkdir -p "$dir"
cp "$root/benches/blocks/spiceinit" "$dir/.spiceinit"
tclsh "$root/scripts/corner_deck.tcl" "$corner" "$root/benches/blocks/$deck.sp" "$@" > "$dir/run.sp"
cd "$dir"
if ! ngspice -b run.sp > run.log 2>&1; then
    echo "run_block: ngspice failed for $deck at $corner, see $dir/run.log" >&2
    exit 1
fi
if grep -qiE '^(error|.*fatal)|timestep too small|failed' run.log; then
    echo "run_block: $deck at $corner reported an error, see $dir/run.log" >&2
    exit 1
fi
grep -E '^[a-z_0-9]+ *= *[-+0-9.eE]+' run.log | sed "s/^/$corner /"
