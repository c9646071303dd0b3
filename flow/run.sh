#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
flow=(make -f "$FLOW_HOME/Makefile" WORK_HOME="$work" DESIGN_CONFIG="$root/flow/config.mk" NUM_CORES=2)
results=$work/results/sky130hd/pelmdac_logic/base
reports=$work/reports/sky130hd/pelmdac_logic/base

# stock flow
mkdir -p "$work"
rm -rf "$work"/{logs,objects,reports,results,timing}
cd "$work"
if ! "${flow[@]}" >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi

# routing violations
drc_report=$reports/5_route_drc.rpt
if [[ ! -f $drc_report ]]; then
  echo "no detailed routing report at $drc_report" >&2
  exit 1
fi
route_violations=$(grep -c '^violation type' "$drc_report" || true)
if [[ ! $route_violations =~ ^[0-9]+$ ]]; then
  echo "cannot read $drc_report" >&2
  exit 1
fi

# one corner at a time, with the flow's own Liberty
mkdir -p "$work/timing"
cat >"$work/timing/slack.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design pelmdac_logic
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Only drivers of floating pins (tie cells, clock tree dummy loads) may lack parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
if {![string match "*Found 0 partially unannotated drivers*" $annotation]} {
  error "partially annotated nets"
}
foreach line [split $annotation "\n"] {
  if {[string match " *" $line] && [[get_pins [string trim $line]] net] ne "NULL"} {
    error "net of [string trim $line] has no parasitics"
  }
}

sta::redirect_string_begin
check_setup -verbose
set problems [sta::redirect_string_end]
if {$problems ne ""} {
  error "check_setup: $problems"
}

report_checks -path_delay max -group_path_count 5
report_checks -path_delay min -group_path_count 5
foreach {name type} {setup max hold min} {
  set slack [worst_slack -$type]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $name slack"
  }
  puts [format "%s = %.4f" $name $slack]
}
TCL

declare -A slack
for corner in slow fast; do
  key=${corner^^}_LIB_FILES
  corner_lib=$("${flow[@]}" -s "print-$key" | sed -n "s/^$key: //p")
  if [[ ! -f $corner_lib ]]; then
    echo "no single Liberty file in $key: '$corner_lib'" >&2
    exit 1
  fi
  log=$work/timing/$corner.log
  if ! CORNER_LIB=$corner_lib RESULTS=$results SDC=$root/flow/constraint.sdc \
      sta -no_init -no_splash -exit "$work/timing/slack.tcl" >"$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "timing at the $corner corner failed, log in $log" >&2
    exit 1
  fi
  for check in setup hold; do
    value=$(sed -n "s/^$check = \([-0-9.]*\)$/\1/p" "$log")
    if [[ ! $value =~ ^-?[0-9]+\.[0-9]+$ ]]; then
      echo "no $check slack in $log" >&2
      exit 1
    fi
    slack[${check}_$corner]=$value
  done
done

echo "setup_slack_slow_ns = ${slack[setup_slow]}"
echo "hold_slack_slow_ns = ${slack[hold_slow]}"
echo "setup_slack_fast_ns = ${slack[setup_fast]}"
echo "hold_slack_fast_ns = ${slack[hold_fast]}"
echo "route_violations = $route_violations"
