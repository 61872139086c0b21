#!/bin/sh
# Stock ORFS run of cal_sar, then slack at the slow and fast corners and routing violations
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/ihp-sg13g2/cal_sar/base
reports=$work/reports/ihp-sg13g2/cal_sar/base
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib

fail() {
    echo "flow: $*" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; fail "ORFS run failed"; }

for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt"; do
    test -f "$file" || fail "$file missing"
done

# one openroad session per corner, timed from the SDC in the tree with its 5% derate
setup=""
hold=""
antenna=0
for corner in slow_1p08V_125C fast_1p32V_m40C; do
    log=$work/report_$corner.log
    CORNER_LIB=$lib/sg13g2_stdcell_$corner.lib FLOW_RESULTS=$results PROJECT_ROOT=$root \
        openroad -no_init -exit "$root/flow/report.tcl" > "$log" 2>&1 || fail "report at $corner failed"
    grep -q '^\[ERROR' "$log" && fail "report at $corner has errors"
    corner_setup=$(sed -n 's/^worst slack max \([-0-9.]*\)$/\1/p' "$log")
    corner_hold=$(sed -n 's/^worst slack min \([-0-9.]*\)$/\1/p' "$log")
    nets=$(sed -n 's/.*ANT-0002\] Found \([0-9]*\) net violations.*/\1/p' "$log")
    [ -n "$corner_setup" ] && [ -n "$corner_hold" ] && [ -n "$nets" ] || fail "unread report at $corner"
    echo "$corner: setup $corner_setup ns, hold $corner_hold ns, antenna nets $nets"
    setup=$(echo "$setup $corner_setup" | awk '{m=$1; for (i=2;i<=NF;i++) if ($i<m) m=$i; print m}')
    hold=$(echo "$hold $corner_hold" | awk '{m=$1; for (i=2;i<=NF;i++) if ($i<m) m=$i; print m}')
    antenna=$((antenna + nets))
done

# the detailed router lists each violation left in its report
drc=$(grep -c 'violation type' "$reports/5_route_drc.rpt" || true)

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $((drc + antenna))"
