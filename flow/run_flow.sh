#!/usr/bin/env bash
# Stock ORFS flow on newtap_logic through detailed routing and final, then the
# routed design timed at the slow and at the fast Liberty corner, one corner a
# session, with the flow's final SPEF (OpenRCX, the platform's rules) and a 5%
# derate. Prints the four worst slacks and the router's last violation count.
# Outputs go under $SIGNOFF_DIR, or build/flow.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
variant=base
platform=ihp-sg13g2
design=newtap_logic
results=$work/results/$platform/$design/$variant
logs=$work/logs/$platform/$design/$variant
reports=$work/reports/$platform/$design/$variant
lib=$flow_home/platforms/$platform/lib

fail() { echo "run_flow: $*" >&2; exit 1; }

# every run from scratch, so that no changed setting is skipped
rm -rf "$work"/{results,logs,reports,objects}/$platform/$design/$variant

# make runs from the work folder (-f, not -C), so that the scratch files the
# tools write in their working folder stay out of the flow's installation
if ! (cd "$work" && make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" \
        DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_VARIANT=$variant finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "flow failed, see $work/flow.log"
fi
for f in 6_final.odb 6_final.spef; do
  [[ -s $results/$f ]] || fail "no $results/$f"
done

# worst slack over all paths, one Liberty corner a session
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  rm -f "$work/slack_$corner.txt"
  LIBERTY=$liberty ODB=$results/6_final.odb SPEF=$results/6_final.spef \
  SDC=$root/flow/constraint.sdc OUT=$work/slack_$corner.txt \
    openroad -no_init -no_splash -exit /dev/stdin > "$work/sta_$corner.log" 2>&1 <<'TCL' \
    || fail "timing at $corner failed, see $work/sta_$corner.log"
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)
# 5% on-chip variation, as the constraints set it
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
set out [open $::env(OUT) w]
puts $out "setup [sta::format_time [sta::worst_slack_cmd max] 3]"
puts $out "hold [sta::format_time [sta::worst_slack_cmd min] 3]"
close $out
TCL
  for check in setup hold; do
    value=$(awk -v c=$check '$1 == c {print $2}' "$work/slack_$corner.txt")
    [[ $value =~ ^-?[0-9]+\.[0-9]+$ ]] || fail "no $check slack at $corner: '$value'"
    echo "${check}_slack_${corner}_ns = $value"
  done
done

# the detailed router's count after its last iteration, in its log and in
# the DRC report it writes then (empty when clean); the two must agree
drt_log=$logs/5_2_route.log
drc=$reports/5_route_drc.rpt
[[ -s $drt_log ]] || fail "no $drt_log"
[[ -f $drc && -r $drc ]] || fail "no $drc"
count=$(grep -Eo 'Number of violations = [0-9]+' "$drt_log" | tail -n 1 | grep -Eo '[0-9]+$' || true)
[[ -n $count ]] || fail "no violation count in $drt_log"
listed=$(grep -c 'violation type' "$drc" || true)
[[ $listed == "$count" ]] || fail "$drc lists $listed violations, $drt_log counts $count"
echo "route_violations = $count"
