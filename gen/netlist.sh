#!/bin/sh
# Schematic netlists

# usage: gen/netlist.sh [-o FOLDER] SCHEMATIC.sch ...
# Writes FOLDER/<cell>.spice (default build/xschem) as .subckt <cell>. Run it
# from the project root. xschem takes the port order from <cell>.sym beside the
# schematic, which gen/schematic.tcl writes in the network's pin order.

set -eu

folder=build/xschem
if [ "${1:-}" = "-o" ]; then
    folder=$2
    shift 2
fi
if [ $# -eq 0 ]; then
    echo "usage: gen/netlist.sh [-o FOLDER] SCHEMATIC.sch ..." >&2
    exit 2
fi

# Tools and kit
command -v xschem >/dev/null || { echo "netlist: error: xschem is not installed" >&2; exit 1; }
rcfile=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/xschem/xschemrc
[ -f "$rcfile" ] || { echo "netlist: error: no kit xschemrc at $rcfile" >&2; exit 1; }

# Give the runs a user folder and a scratch folder of their own. xschem
# writes no netlist without a user folder, and rewrites its list of recent
# files there on every run. It also names a scratch folder in /tmp from a
# draw that two runs starting together can share. Either clash made parallel
# builds fail.
user=$(mktemp -d)
trap 'rm -rf "$user"' EXIT
mkdir -p "$user/.xschem" "$user/tmp" "$folder"

# The kit's xschemrc takes its model and menu folders from $PDK, so set it
# for this kit whatever the shell holds. Keep undo in memory, since runs that
# start together would share the undo files in the user folder.
export PDK=ihp-sg13g2
settings="set top_is_subckt 1; set undo_type memory; set XSCHEM_TMP_DIR $user/tmp"

# Lines of an xschem log that say nothing about the netlist
banner='^(Using run time directory |Sourcing .* init file$|MODELS_(NGSPICE|XYCE): |-+/|$)'
rule_check='^(Error|Warning): [a-z ]+: [^ ]+$'

for schematic in "$@"; do
    cell=$(basename "$schematic" .sch)
    netlist=$folder/$cell.spice
    log=$folder/$cell.log
    echo "netlist: $schematic -> $netlist"

    [ -f "$schematic" ] || { echo "netlist: error: $schematic does not exist" >&2; exit 1; }

    # xschem takes the port order from the cell's own symbol, and without one
    # it falls back on the schematic's pin order without a word.
    symbol=${schematic%.sch}.sym
    [ -f "$symbol" ] || { echo "netlist: error: $symbol does not exist" >&2; exit 1; }
    rm -f "$netlist"

    # Find the cell's symbol in the schematic's own folder
    library=$(cd "$(dirname "$schematic")" && pwd)

    # Run xschem. It exits with 10 when its electrical rule check has
    # something to say, such as a gate that nothing drives.
    status=0
    HOME=$user xschem -n -s -q -x -r --rcfile "$rcfile" --tcl "$settings; append XSCHEM_LIBRARY_PATH :$library" \
        -o "$folder" -N "$cell.spice" "$schematic" >"$log" 2>&1 || status=$?
    if [ $status -ne 0 ] && [ $status -ne 10 ]; then
        cat "$log" >&2
        echo "netlist: error: xschem exited with $status on $schematic, log in $log" >&2
        exit 1
    fi

    # Fail on any log line that is neither a banner nor a rule check
    unknown=$(grep -v -E "$banner" "$log" | grep -v -E "$rule_check" || true)
    if [ -n "$unknown" ]; then
        echo "$unknown" >&2
        echo "netlist: error: xschem reported the lines above on $schematic, log in $log" >&2
        exit 1
    fi
    grep -E "$rule_check" "$log" | sed -E "s/^(Error|Warning): /netlist: note: xschem rule check, /" || true

    # Check the result itself
    if ! grep -Eq "^\.subckt $cell( |$)" "$netlist" 2>/dev/null; then
        echo "netlist: error: $netlist holds no .subckt $cell, log in $log" >&2
        exit 1
    fi
done
