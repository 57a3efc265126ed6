#!/bin/bash
# Comparator study run

# Runs the offset bench on the schematic netlist of every study variant at both
# corners without mismatch and over 10 mismatch seeds at the typical corner. The
# final network gets 30 seeds instead, once with mismatch on every device and
# once on the latch devices only. Several runs go at a time with one ngspice
# thread each. The runs are listed in build/study/plan.txt, their results go
# to build/study/<variant>/<run>/out.txt with the bench's exit status in
# status.txt beside it, and a summary to build/study/summary.txt. Run it from
# the project root: bench/study/run.sh [JOBS]

set -euo pipefail
jobs=${1:-$(nproc)}
variant_seeds=10
final_seeds=30
latch=MN3,MN4,MP1,MP2,MN8,MP9
root=$(pwd)
study=$root/build/study
models=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/ngspice
mkdir -p "$study"

# Bench fingerprint, checked again after the runs
bench_sum=$(cat bench/offset.tcl bench/measure.tcl | sha256sum)

# Variant netlists
variants=$(tclsh <<'TCL'
source bench/study/variants.tcl
puts [dict keys $study::variants]
TCL
)
for variant in $variants; do
    tclsh bench/study/variants.tcl "$variant" "$study/$variant/network" >/dev/null
    tclsh gen/schematic.tcl "$study/$variant/network/crtl_core.tcl" "$study/$variant/xschem" >/dev/null
    sh gen/netlist.sh -o "$study/$variant/netlist" "$study/$variant/xschem/crtl_core.sch" >/dev/null
    echo "study: netlist of $variant"
done

# One bench run: variant, corner, seed (0 for none), devices that keep mismatch ("all" for every one)
one() {
    local variant=$1 corner=$2 seed=$3 keep=$4
    local folder=$study/$variant/${corner}_${seed}_${keep//,/-}
    mkdir -p "$folder"
    rm -f "$folder/out.txt" "$folder/status.txt"
    local section temp vdd
    case $corner in
        typ) section=mos_tt; temp=25; vdd=1.2 ;;
        slow) section=mos_ss; temp=125; vdd=1.08 ;;
    esac
    [ "$seed" != 0 ] && section=${section}_mismatch
    printf '* study %s %s seed %s\n.lib %s/models/cornerMOSlv.lib %s\n.option seed=%s\n.temp %s\n.param vdd=%s\n' \
        "$variant" "$corner" "$seed" "$models" "$section" "$seed" "$temp" "$vdd" > "$folder/header.spice"
    if [ "$keep" = all ]; then
        cp "$study/$variant/netlist/crtl_core.spice" "$folder/cells.spice"
    else
        awk -v keep=",$keep," '/^X/ && index(keep, "," substr($1, 2) ",") == 0 {$0 = $0 " mm_ok=0"} {print}' \
            "$study/$variant/netlist/crtl_core.spice" > "$folder/cells.spice"
    fi
    { echo "set num_threads=1"; sed -n '/^osdi/p' "$models/.spiceinit"; } | sed "s|\$PDK_ROOT/\$PDK|$PDK_ROOT/ihp-sg13g2|" > "$folder/.spiceinit"
    local seed_value=""
    [ "$seed" != 0 ] && seed_value=$seed
    local status=0
    PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$folder SIGNOFF_HEADER=$folder/header.spice SIGNOFF_NETLIST=$folder/cells.spice \
        SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd SIGNOFF_CORNER=$corner SIGNOFF_SEED=$seed_value \
        tclsh "$root/bench/offset.tcl" > "$folder/out.txt" 2>&1 || status=$?

    # Keep the exit status, since a failed bench may have printed some figures
    echo "$status" > "$folder/status.txt"
    if [ "$status" = 0 ]; then
        echo "$variant $corner $seed $keep ok"
    else
        echo "$variant $corner $seed $keep failed: $(tail -1 "$folder/out.txt")"
    fi
}
export -f one
export study root models

# Plan of the runs, the longer nominal ones first
{
    for variant in $variants; do
        for corner in typ slow; do echo "$variant $corner 0 all"; done
    done
    for variant in $variants; do
        count=$variant_seeds
        [ "$variant" = final ] && count=$final_seeds
        for seed in $(seq 1 "$count"); do echo "$variant typ $seed all"; done
    done
    for seed in $(seq 1 "$final_seeds"); do echo "final typ $seed $latch"; done
} > "$study/plan.txt"

# Runs
xargs -P "$jobs" -L 1 bash -c 'one "$@"' _ < "$study/plan.txt" | tee "$study/runs.txt"

# Summary
tclsh bench/study/summary.tcl "$study" | tee "$study/summary.txt"

# Fail when the bench changed while the runs went on, since the study then
# mixes figures of two benches.
if [ "$(cat bench/offset.tcl bench/measure.tcl | sha256sum)" != "$bench_sum" ]; then
    message="study: error: bench/offset.tcl or bench/measure.tcl changed during the runs, so the figures mix two benches"
    echo "$message" | tee -a "$study/summary.txt" >&2
    exit 1
fi
