#!/usr/bin/env bash
# The gates in the order of the specification's CI paragraph: the central
# cell first, then the routed block, then sequential cells (none built yet,
# see UNMET.md).  A stage runs only when the one before it passed.  Each
# stage prints its time; .ci/run prints UNMET.md at the end.
set -u
cd "$(dirname "$0")/.."
PY=${PY:-build/venv/axle/bin/python}
status=0
stage() {
    local name=$1; shift
    local t0=$SECONDS
    echo "=== stage: $name"
    if [ $status -ne 0 ]; then
        echo "=== stage: $name NOT RUN (an earlier stage failed)"
        return
    fi
    "$PY" -m pytest -q -p no:cacheprovider "$@"
    local rc=$?
    echo "=== stage: $name rc=$rc time=$((SECONDS - t0)) s"
    [ $rc -eq 0 ] || status=$rc
}
stage "axle_lsup_1 layout: template, DRC, LVS, XOR" \
    tests/test_template.py tests/test_drc.py tests/test_lvs.py tests/test_gen_faults.py \
    tests/test_xor.py tests/test_lclayout.py
stage "axle_lsup_1 views: LEF, extraction, post-layout simulation, Liberty, Verilog" \
    tests/test_lef.py tests/test_pex.py tests/test_postlayout.py tests/test_char.py \
    tests/test_liberty.py tests/test_verilog.py tests/test_release.py
echo "=== Use case 1 figures (from the post-layout sweep in the stage above)"
if [ -f build/postlayout/sweep.txt ]; then cat build/postlayout/sweep.txt; else echo "no sweep report"; fi
stage "block: routed chain of axle_lsup_1 and kit flops, SDC" \
    tests/test_block.py tests/test_sdc.py
stage "bookkeeping: UNMET.md lists every expected miss" tests/test_unmet.py
echo "=== sequential cells: none built yet (see UNMET.md)"
echo "=== total time $SECONDS s"
exit $status
