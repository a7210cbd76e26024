#!/usr/bin/env bash
# The gates in the order of the specification's CI paragraph: the central
# cells first (every cell of cells/, each through layout, DRC, LVS, faults,
# XOR, extraction, post-layout simulation and its Liberty and Verilog), then
# the routed block, then sequential cells (none built yet, see UNMET.md).  A
# stage runs only when the one before it passed.
#
# The cell stage runs one pytest process per cell (--part cell --cell C) and
# one for the tests of no cell (--part library), at most CELL_WORKERS at once,
# each in its own run folder under build/test/; every process prints its time,
# so the log shows the time per cell.  .ci/run prints UNMET.md at the end.
set -u
cd "$(dirname "$0")/.."
PY=${PY:-build/venv/axle/bin/python}
OUT=build/test
# each cell's process runs its tools one or two at a time: two cores a worker
# (getconf, not nproc: nproc follows OMP_NUM_THREADS, which the Makefile sets to 1)
CORES=$(getconf _NPROCESSORS_ONLN)
CELL_WORKERS=${CELL_WORKERS:-$(( CORES / 2 > 0 ? CORES / 2 : 1 ))}
status=0
mapfile -t CELLS < <("$PY" -m axle.cells) || { echo "cannot read the cell list"; exit 1; }
[ ${#CELLS[@]} -gt 0 ] || { echo "no cells"; exit 1; }

CELL_TESTS=(tests/test_cells.py tests/test_template.py tests/test_drc.py tests/test_lvs.py tests/test_gen_faults.py
            tests/test_xor.py tests/test_lclayout.py tests/test_lef.py tests/test_pex.py
            tests/test_postlayout.py tests/test_char.py tests/test_liberty.py
            tests/test_verilog.py tests/test_release.py)

# one pytest process: run_part NAME STAGE_DIR pytest-args...
run_part() {
    local name=$1 dir=$2; shift 2
    local t0=$SECONDS
    mkdir -p "$dir/$name"
    "$PY" -m pytest -q -p no:cacheprovider --basetemp "$dir/$name/tmp" "$@" \
        > "$dir/$name.log" 2>&1
    echo "$? $((SECONDS - t0))" > "$dir/$name.rc"
}

stage_cells() {
    local name=$1
    local dir=$OUT/cells
    local t0=$SECONDS
    echo "=== stage: $name (${#CELLS[@]} cells, $CELL_WORKERS at once)"
    rm -rf "$dir"
    mkdir -p "$dir"
    local parts=(library "${CELLS[@]}")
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
    echo "=== Use case 1 figures (post-layout sweep of each cell, from the stage above)"
    for c in "${CELLS[@]}"; do
        local sweep=build/postlayout/$c/sweep.txt
        echo "--- $c"
        if [ -f "$sweep" ]; then cat "$sweep"; else echo "no sweep report for $c"; rc=1; fi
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

stage_cells "cells: layout, DRC, LVS, faults, XOR, LEF, extraction, post-layout, Liberty, Verilog"
stage "block: routed chain of every cell with kit flops, SDC" tests/test_block.py tests/test_sdc.py
stage "bookkeeping: UNMET.md lists every expected miss" tests/test_unmet.py
echo "=== sequential cells: none built yet (see UNMET.md)"
echo "=== total time $SECONDS s"
exit $status
