#!/usr/bin/env bash
# Runs both light-load approach benches at one corner and records their figures, failures too
set -u -o pipefail
corner=$1
out=$2
root=$(cd "$(dirname "$0")/.." && pwd)

for side in above below; do
    ( start=$(date +%s)
      "$root/scripts/run_block.sh" "approach_$side" "$corner" > /dev/null
      echo $? > "$root/build/blocks/approach_$side/$corner.status"
      echo $(( $(date +%s) - start )) > "$root/build/blocks/approach_$side/$corner.seconds" ) &
done
wait

status=0
{
    echo "# Written by scripts/record_approach.sh from benches/blocks/approach_*.sp"
    echo "# (schematic, ngspice, corner $corner), figures by scripts/loopmeas.py approach."
    for side in above below; do
        dir=$root/build/blocks/approach_$side/$corner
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
