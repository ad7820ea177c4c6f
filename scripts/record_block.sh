#!/usr/bin/env bash
# Runs a block bench at several corners and records what it printed: record_block.sh DECK OUT CORNER...
set -u -o pipefail
deck=$1
out=$2
shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
status=0

{
    echo "# Written by scripts/record_block.sh from benches/blocks/$deck.sp (schematic, ngspice)."
    echo "# Corners: $*"
    for corner in "$@"; do
        if ! "$root/scripts/run_block.sh" "$deck" "$corner" | grep -v ' at= \| from= \| targ= '; then
            echo "$corner FAILED (see build/blocks/$deck/$corner/run.log)"
            status=1
        fi
    done
} > "$out.tmp"
mv "$out.tmp" "$out"
cat "$out"
exit $status
