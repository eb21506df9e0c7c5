#!/usr/bin/env bash
# ============================================================================
# run.sh                        Stock OpenROAD flow on trim_search
# ============================================================================
set -u
set -o pipefail
export TMPDIR=/tmp

root=$(pwd)
work="$(cd "$SIGNOFF_DIR" && pwd)/flow" || exit 1
results="$work/results/sky130hd/trim_search/base"
reports="$work/reports/sky130hd/trim_search/base"
logs="$work/logs/sky130hd/trim_search/base"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
derate=0.05

fail() {
  echo "flow: $*" >&2
  exit 1
}

# Flow
# A parallel make that calls the sign-off passes its job flags down here,
# and the flow's steps are not safe to run in parallel, so they are dropped.
unset MAKEFLAGS MFLAGS MAKELEVEL
rm -rf "$work"
mkdir -p "$work"
timeout 6m make -C "$work" -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" > "$work/make.log" 2>&1 \
  || fail "flow failed or timed out (exit $?), see $work/make.log"

# Routing violations
# The report lists each violation left after the last pass, and the router's
# log gives the same count. Both must agree.
[ -f "$reports/5_route_drc.rpt" ] || fail "no $reports/5_route_drc.rpt"
drc=$(grep -c '^violation type:' "$reports/5_route_drc.rpt")
routed=$(sed -nE 's/.*Number of violations = ([0-9]+)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$routed" ] || fail "no violation count in $logs/5_2_route.log"
[ "$drc" -eq "$routed" ] || fail "$drc violations reported, $routed in the router's log"

# Slack, one corner at a time
declare -A figure
for corner in ss:sky130_fd_sc_hd__ss_100C_1v60 ff:sky130_fd_sc_hd__ff_n40C_1v95; do
  name=${corner%%:*}
  log="$work/sta_$name.log"
  RESULTS="$results" LIB="$libs/${corner#*:}.lib" DERATE=$derate \
    timeout 2m openroad -no_init -threads 2 -exit "$root/flow/report.tcl" > "$log" 2>&1 \
    || fail "timing at $name failed or timed out (exit $?), see $log"
  for key in setup hold period derate; do
    value=$(grep -E "^FIGURE $key -?[0-9]+(\.[0-9]+)?$" "$log" | awk '{print $3}')
    [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "no single $key figure in $log"
    figure[${key}_$name]=$value
  done
  antenna=$(sed -nE 's/^\[INFO ANT-0002\] Found ([0-9]+) net violations\.$/\1/p' "$log")
  [ "$(printf '%s\n' "$antenna" | grep -c .)" -eq 1 ] || fail "no single antenna count in $log"
  figure[antenna_$name]=$antenna
done

# Both sessions read the same layout, clock and derate.
for key in period derate antenna; do
  [ "${figure[${key}_ss]}" = "${figure[${key}_ff]}" ] || fail "$key differs between the corners"
done

echo "route_violations = $((drc + figure[antenna_ss]))"
echo "period_ns = ${figure[period_ss]}"
echo "derate_pct = ${figure[derate_ss]}"
echo "setup_slack_ss_ns = ${figure[setup_ss]}"
echo "setup_slack_ff_ns = ${figure[setup_ff]}"
echo "hold_slack_ss_ns = ${figure[hold_ss]}"
echo "hold_slack_ff_ns = ${figure[hold_ff]}"
