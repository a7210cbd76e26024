#!/usr/bin/env bash
# The gates in the order of the specification's CI paragraph: the central
# cells first (every cell of cells/ that is not sequential, each through
# layout, DRC, LVS, faults, XOR, extraction, post-layout simulation and its
# Liberty and Verilog), then the routed block, then the sequential cells
# (those of kind flip-flop, each through the same gates with the clocked
# post-layout bench; their Liberty arcs are not written yet, UNMET.md's
# flop-lsdfrbp-1).  A stage runs only when the one before it passed.
#
# The sequential stage must come after the cell stage, not only after the
# block: a clocked cell's post-layout sweep prints its minimum VDDL beside the
# reference shifter's, read from that shifter's sweep report, which the cell
# stage's post-layout test writes (build/postlayout/<cell>/sweep.json; a
# missing report fails the clocked sweep).
#
# A cell stage runs one pytest process per cell (--part cell --cell C) and, in
# the first one, one for the tests of no cell (--part library), at most
# CELL_WORKERS at once, each in its own run folder under build/test/; every
# process prints its time, so the log shows the time per cell.  Each test
# module says with FOR_CELLS which cells its gates apply to, so every stage
# runs the same module list.  .ci/run prints UNMET.md at the end.
set -u
cd "$(dirname "$0")/.."
PY=${PY:-build/venv/axle/bin/python}
OUT=build/test
# each cell's process runs its tools one or two at a time: two cores a worker
# (getconf, not nproc: nproc follows OMP_NUM_THREADS, which the Makefile sets to 1)
CORES=$(getconf _NPROCESSORS_ONLN)
CELL_WORKERS=${CELL_WORKERS:-$(( CORES / 2 > 0 ? CORES / 2 : 1 ))}
status=0

# the cell lists, from the descriptions; a list that cannot be read stops the
# run (the command's status is checked here, not lost in a pipe)
all_out=$("$PY" -m axle.cells) || { echo "cannot read the cell list"; exit 1; }
seq_out=$("$PY" -m axle.cells --kind flip-flop) || { echo "cannot read the sequential cells"; exit 1; }
mapfile -t ALL < <(printf '%s\n' "$all_out" | sed '/^$/d')
mapfile -t SEQ < <(printf '%s\n' "$seq_out" | sed '/^$/d')
[ ${#ALL[@]} -gt 0 ] || { echo "no cells"; exit 1; }
CELLS=()
for c in "${ALL[@]}"; do
    [[ " ${SEQ[*]} " == *" $c "* ]] || CELLS+=("$c")
done
for c in "${SEQ[@]}"; do
    [[ " ${ALL[*]} " == *" $c "* ]] || { echo "sequential cell $c is not in the cell list"; exit 1; }
done
[ ${#CELLS[@]} -gt 0 ] || { echo "no central (non-sequential) cells"; exit 1; }

# every per-cell and library test module but the block's (tests/test_cells.py
# checks that this script names every tests/test_*.py)
CELL_TESTS=(tests/test_cells.py tests/test_template.py tests/test_rows.py tests/test_drc.py
            tests/test_lvs.py tests/test_gen_faults.py tests/test_xor.py tests/test_lclayout.py
            tests/test_lef.py tests/test_pex.py tests/test_postlayout.py
            tests/test_postlayout_flop.py tests/test_char.py tests/test_liberty.py
            tests/test_verilog.py tests/test_release.py tests/test_release_verilog.py
            tests/test_kit_compare.py tests/test_energy.py)

# one pytest process: run_part NAME STAGE_DIR pytest-args...
run_part() {
    local name=$1 dir=$2; shift 2
    local t0=$SECONDS
    mkdir -p "$dir/$name"
    "$PY" -m pytest -q -p no:cacheprovider --basetemp "$dir/$name/tmp" "$@" \
        > "$dir/$name.log" 2>&1
    echo "$? $((SECONDS - t0))" > "$dir/$name.rc"
}

# stage_cells NAME FOLDER LIBRARY FIGURES CELL...: one process per cell, and
# one for the library part when LIBRARY is yes; then each cell's sweep report
# under the heading FIGURES, and a clocked cell's energy report (energy per
# clock beside the kit's flop, tests/test_energy.py)
stage_cells() {
    local name=$1 folder=$2 dir=$OUT/$2 library=$3 figures=$4; shift 4
    local cells=("$@")
    local t0=$SECONDS
    echo "=== stage: $name (${#cells[@]} cells, $CELL_WORKERS at once)"
    if [ $status -ne 0 ]; then
        echo "=== stage: $name NOT RUN (an earlier stage failed)"
        return
    fi
    rm -rf "$dir"
    mkdir -p "$dir"
    local parts=()
    [ "$library" = yes ] && parts+=(library)
    parts+=("${cells[@]}")
    for part in "${parts[@]}"; do
        while [ "$(jobs -rp | wc -l)" -ge "$CELL_WORKERS" ]; do wait -n; done
        if [ "$part" = library ]; then
            run_part library "$dir" --part library "${CELL_TESTS[@]}" &
        else
            run_part "$part" "$dir" --part cell --cell "$part" "${CELL_TESTS[@]}" &
        fi
    done
    wait
    local rc=0
    for part in "${parts[@]}"; do
        echo "--- $part"
        cat "$dir/$part.log"
        if [ ! -f "$dir/$part.rc" ]; then
            echo "=== $part: no result (the process did not finish)"; rc=1; continue
        fi
        read -r prc psecs < "$dir/$part.rc"
        echo "=== $part: rc=$prc time=$psecs s"
        [ "$prc" -eq 0 ] || rc=$prc
    done
    echo "=== $figures (post-layout sweep of each cell, from the stage above)"
    for c in "${cells[@]}"; do
        local sweep=build/postlayout/$c/sweep.txt
        echo "--- $c"
        if [ -f "$sweep" ]; then cat "$sweep"; else echo "no sweep report for $c"; rc=1; fi
        if [ "$folder" = sequential ]; then
            local energy=build/energy/$c/energy.txt
            if [ -f "$energy" ]; then cat "$energy"; else echo "no energy report for $c"; rc=1; fi
        fi
    done
    echo "=== stage: $name rc=$rc time=$((SECONDS - t0)) s"
    [ $rc -eq 0 ] || status=$rc
}

stage() {
    local name=$1; shift
    local t0=$SECONDS
    echo "=== stage: $name"
    if [ $status -ne 0 ]; then
        echo "=== stage: $name NOT RUN (an earlier stage failed)"
        return
    fi
    local dir=$OUT/${name%%:*}
    rm -rf "$dir"
    mkdir -p "$dir"
    "$PY" -m pytest -q -p no:cacheprovider --basetemp "$dir/tmp" "$@"
    local rc=$?
    echo "=== stage: $name rc=$rc time=$((SECONDS - t0)) s"
    [ $rc -eq 0 ] || status=$rc
}

stage_cells "cells: layout, DRC, LVS, faults, XOR, LEF, extraction, post-layout, Liberty, Verilog" \
    cells yes "Use case 1 figures" "${CELLS[@]}"
stage "block: routed chain of every cell with kit flops, SDC" tests/test_block.py tests/test_sdc.py
if [ ${#SEQ[@]} -gt 0 ]; then
    stage_cells "sequential cells: layout, DRC, LVS, faults, XOR, LEF, extraction, clocked post-layout, Verilog" \
        sequential no "Use case 2 figures" "${SEQ[@]}"
else
    echo "=== stage: sequential cells: none in cells/ (no description of kind flip-flop)"
fi
stage "bookkeeping: UNMET.md lists every expected miss" tests/test_unmet.py
echo "=== total time $SECONDS s"
exit $status
