#!/bin/bash
# KLayout LVS of one cell

# Compares a cell's GDS with its xschem netlist using the kit's KLayout LVS
# deck, and exits with status 0 only when the deck reports that the netlists
# match. Any other outcome ends with one line "klayout_lvs: CELL: reason" on
# stderr and status 1. Run it from the project root:
#   lvs/klayout_lvs.sh [-gds FILE] [-netlist FILE] [-out FOLDER] CELL
# The GDS defaults to build/gds/CELL.gds, the netlist to build/xschem/CELL.spice
# and the run folder to build/klayout_lvs/CELL, which the script empties first.

set -uo pipefail

usage="usage: lvs/klayout_lvs.sh [-gds FILE] [-netlist FILE] [-out FOLDER] CELL"
gds=""
netlist=""
out=""
while [ $# -gt 1 ]; do
    case $1 in
        -gds) gds=$2 ;;
        -netlist) netlist=$2 ;;
        -out) out=$2 ;;
        *) echo "$usage" >&2; exit 2 ;;
    esac
    shift 2
done
if [ $# -ne 1 ] || [ -z "$1" ] || [ "${1#-}" != "$1" ]; then
    echo "$usage" >&2
    exit 2
fi
cell=$1
gds=${gds:-build/gds/$cell.gds}
netlist=${netlist:-build/xschem/$cell.spice}
out=${out:-build/klayout_lvs/$cell}
started=$SECONDS

fail() {
    echo "klayout_lvs: $cell: $* ($(( SECONDS - started )) s)" >&2
    exit 1
}

say() {
    echo "klayout_lvs: $cell: $*"
}

# Tools and kit
command -v klayout >/dev/null || fail "klayout is not on the PATH"
python=${PYTHON_EXE:-python3}
"$python" -c "import klayout.db" >/dev/null 2>&1 \
    || fail "$python cannot import the klayout module, set PYTHON_EXE to a Python that can"
deck=${PDK_ROOT:-}/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f "$deck" ] || fail "the kit's KLayout LVS deck $deck does not exist"

# Inputs
[ -f "$gds" ] || fail "the GDS $gds does not exist (run make first)"
[ -s "$gds" ] || fail "the GDS $gds is empty"
[ -f "$netlist" ] || fail "the netlist $netlist does not exist (run make first)"
grep -Eiq "^\.subckt $cell( |$)" "$netlist" || fail "the netlist $netlist holds no .subckt $cell"

# Run folder. Empty it only when an earlier run of this script made it.
marker=$out/klayout_lvs.run
if [ -d "$out" ] && [ -n "$(ls -A "$out")" ] && [ ! -f "$marker" ]; then
    fail "the run folder $out holds files that no run of this check wrote, so it is left alone"
fi
rm -rf "$out"
mkdir -p "$out" || fail "cannot make the run folder $out"
echo "lvs/klayout_lvs.sh -gds $gds -netlist $netlist -out $out $cell" >"$marker"
copy=$out/$cell.spice
say "GDS $gds, netlist $netlist, run folder $out"

# Convert the netlist. The deck reads the kit's devices only as M and C
# elements, while the kit's xschem symbols write them as X subcircuit calls,
# so the copy names them with M and C instead. An X line that calls neither a
# kit device nor a subcircuit of the netlist, and any other element line, stops
# the check.
counts=$(awk -v copy="$copy" '
    NR == FNR {
        if (tolower($1) == ".subckt") {
            defined[tolower($2)] = 1
        }
        next
    }
    /^[ \t]*$/ || /^\*/ || tolower($1) ~ /^\.(subckt|ends|end)$/ {
        print > copy
        next
    }
    /^[Xx]/ {
        model = ""
        for (field = NF; field > 1 && model == ""; field--) {
            if ($field !~ /=/) {
                model = tolower($field)
            }
        }
        if (model ~ /^sg13_lv_[np]mos$/) {
            $1 = "M" substr($1, 2)
            mos++
        } else if (model == "cap_cmim") {
            $1 = "C" substr($1, 2)
            mim++
        } else if (model in defined) {
            calls++
        } else {
            printf "line %d calls %s, which is neither a kit device the check converts nor a subcircuit of the netlist\n", FNR, model
            bad = 1
            exit
        }
        print > copy
        next
    }
    {
        printf "line %d is not one the check can convert: %s\n", FNR, $0
        bad = 1
        exit
    }
    END {
        if (!bad) {
            printf "%d %d %d\n", mos, mim, calls
        }
    }
' "$netlist" "$netlist") || fail "cannot convert the netlist $netlist"
case $counts in
    line\ *) fail "netlist $netlist: $counts" ;;
esac
read -r mos mim calls <<<"$counts"
say "converted $mos MOS and $mim MIM lines for the deck, kept $calls subcircuit calls, in $copy"

# Run the deck in its default flat mode, which compares a gate with crtl_core
# flattened into it. The deck exits with status 0 when the netlists do not
# match, so the verdict is read from its log and its report below.
console=$out/run_lvs.out
say "running the kit's KLayout LVS deck, its output in $console"
"$python" "$deck" --layout="$gds" --netlist="$copy" --run_dir="$out" --topcell="$cell" >"$console" 2>&1
status=$?
if [ $status -ne 0 ]; then
    tail -n 10 "$console" >&2
    fail "the deck exited with status $status, its output in $console"
fi

# The deck names its log and report after the GDS file
base=${gds##*/}
base=${base%%.*}
log=$out/$base.log
report=$out/$base.lvsdb
[ -f "$log" ] || fail "the deck wrote no log $log"
[ -r "$log" ] || fail "cannot read the deck's log $log"
[ -s "$report" ] || fail "the deck wrote no report $report"
matched=$(grep -c "INFO : Congratulations! Netlists match\." "$log")
differ=$(grep -c "ERROR : Netlists don't match" "$log")

# Read the comparison in the report
summary=$("$python" - "$report" "$cell" 2>&1 <<'EOF'
import sys
import klayout.db as db

report, cell = sys.argv[1:]
lvs = db.LayoutVsSchematic()
lvs.read(report)
xref = lvs.xref()
if xref is None:
    raise SystemExit("the report holds no comparison")

# First parameter that differs between a layout device and its schematic device
def difference(layout, schematic):
    for definition in layout.device_class().parameter_definitions():
        drawn, drawn_as = layout.parameter(definition.name), schematic.parameter(definition.name)
        if abs(drawn - drawn_as) > 1e-9 * max(abs(drawn), abs(drawn_as)):
            return f" with {definition.name} {drawn:g} against {drawn_as:g} in the schematic"
    return " wired otherwise"


# Count what the deck left unmatched, circuit by circuit
circuits = 0
differing = 0
top = 0
unmatched = {"nets": 0, "devices": 0, "pins": 0, "subcircuits": 0}
names = []
each = {"nets": xref.each_net_pair, "devices": xref.each_device_pair,
        "pins": xref.each_pin_pair, "subcircuits": xref.each_subcircuit_pair}
for pair in xref.each_circuit_pair():
    circuits += 1
    layout, schematic = pair.first(), pair.second()
    if layout and schematic and layout.name == cell and schematic.name.upper() == cell.upper():
        top += 1
    if pair.status() != db.NetlistCrossReference.Match:
        differing += 1
        for kind, pairs in each.items():
            for item in pairs(pair):
                if item.status() == db.NetlistCrossReference.Match:
                    continue
                unmatched[kind] += 1
                if kind == "devices":
                    if item.second() is None:
                        names.append(f"{item.first().expanded_name()} only in the layout")
                    elif item.first() is None:
                        names.append(f"{item.second().expanded_name()} only in the schematic")
                    else:
                        names.append(f"{item.second().expanded_name()}{difference(item.first(), item.second())}")
print(top, circuits, differing, unmatched["nets"], unmatched["devices"], unmatched["pins"], unmatched["subcircuits"],
      ", ".join(names[:2]) + (f" and {len(names) - 2} more" if len(names) > 2 else ""))
EOF
) || fail "cannot read the report $report: ${summary##*$'\n'}"
if ! read -r top circuits differing nets devices pins subcircuits examples <<<"$summary" \
        || ! [[ "$top $circuits $differing $nets $devices $pins $subcircuits" =~ ^[0-9]+( [0-9]+){6}$ ]]; then
    fail "cannot read the report $report: $summary"
fi

# Verdict
[ "$top" -eq 1 ] || fail "the report pairs no layout $cell with a schematic $cell"
details="$differing of $circuits circuits differ, unmatched $nets nets, $devices devices, $pins pins, $subcircuits subcircuits"
if [ -n "$examples" ]; then
    details="$details ($examples)"
fi
if [ "$matched" -eq 0 ] && [ "$differ" -eq 0 ]; then
    fail "the deck's log $log gives no verdict, $details"
fi
if [ "$matched" -eq 0 ] && [ "$differing" -gt 0 ]; then
    fail "the netlists do not match, $details, report in $report"
fi
if [ "$matched" -ne 1 ] || [ "$differ" -ne 0 ] || [ "$differing" -ne 0 ]; then
    fail "the deck's log and report disagree, $matched match and $differ mismatch lines in the log, $details"
fi
say "the netlists match ($(( SECONDS - started )) s)"
