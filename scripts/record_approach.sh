#!/usr/bin/env bash
# Runs both light-load approach benches at one corner and records their figures, failures too
set -u -o pipefail
corner=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)

run() {
    local side=$1 number=$2
    local dir=$root/build/blocks/approach/$corner-$side
    local start=$(date +%s)
    "$root/scripts/run_block.sh" approach "$corner" "$dir" "side=$number" > /dev/null
    echo $? > "$dir.status"
    echo $(( $(date +%s) - start )) > "$dir.seconds"
}
mkdir -p "$root/build/blocks/approach"
run above 1 &
run below -1 &
wait

status=0
{
    echo "# Written by scripts/record_approach.sh from benches/blocks/approach.sp"
    echo "# (schematic, ngspice, corner $corner), figures by scripts/loopmeas.py approach."
    for side in above below; do
        dir=$root/build/blocks/approach/$corner-$side
        if [ "$(cat "$dir.status" 2>/dev/null)" != 0 ]; then
            echo "$side FAILED: ngspice, see $dir/run.log"
            status=1
            continue
        fi
        echo "$side wall_s = $(cat "$dir.seconds")"
        grep -iE '^total (cpu|analysis|elapsed)' "$dir/run.log" | sed "s/^/$side /"
        if ! python3 "$root/scripts/loopmeas.py" approach "$dir" 2>&1 | sed "s/^/$side /"; then
            status=1
        fi
    done
} > "$out.tmp"
mv "$out.tmp" "$out"
cat "$out"
exit $status
