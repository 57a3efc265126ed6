#!/bin/bash
# Magic layout run

# Draws one cell with its script in gen/layout, inside Magic with the kit's
# rc file, and fails when Magic does or when a view is missing afterwards.
# Run it from anywhere: gen/layout/run_magic.sh crtl_core, or for a generated
# gate gen/layout/run_magic.sh NAME gate NETWORK_FILE. SUMWEIGH_OUT names the
# folder of the views, build unless it is set.

set -euo pipefail

cell=${1:?usage: gen/layout/run_magic.sh CELL [SCRIPT NETWORK_FILE]}
script_name=${2:-$cell}
if [ -n "${3:-}" ]; then
    export SUMWEIGH_NETWORK=$3
fi
root=$(cd "$(dirname "$0")/../.." && pwd)
rcfile=${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
script=gen/layout/$script_name.tcl
out=${SUMWEIGH_OUT:-build}
log=$out/mag/$cell.log

cd "$root"
for needed in "$rcfile" "$script"; do
    if [ ! -f "$needed" ]; then
        echo "run_magic: $needed is missing" >&2
        exit 1
    fi
done
if ! command -v magic >/dev/null; then
    echo "run_magic: magic is not on the PATH" >&2
    exit 1
fi
mkdir -p "$out/mag" "$out/gds" "$out/lef"

# Show the script's own progress lines as they come, and keep all of Magic's
# output in the log.
echo "run_magic: drawing $cell, Magic's log in $log"
if ! magic -dnull -noconsole -rcfile "$rcfile" "$script" </dev/null 2>&1 | tee "$log" \
        | { grep --line-buffered -E "^$cell: |^  [0-9]+ of " || true; }; then
    tail -n 20 "$log" >&2
    echo "run_magic: Magic failed on $cell" >&2
    exit 1
fi

# Check that this run wrote each view, since an older one may still be there.
for view in "$out/mag/$cell.mag" "$out/gds/$cell.gds" "$out/lef/$cell.lef"; do
    if ! grep -q "^$cell: wrote .*$view\$" "$log" || [ ! -s "$view" ]; then
        echo "run_magic: $view was not written" >&2
        exit 1
    fi
done
echo "run_magic: $cell done"
