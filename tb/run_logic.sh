#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
cases=$root/tests/cases
mkdir -p "$work"

fail() {
  echo "logic: $1" >&2
  exit 1
}

# compile and run one testbench; its log is NAME.log in the work folder
simulate() {
  local name=$1
  shift
  local sources=()
  while [ "$1" != "--" ]; do
    sources+=("$1")
    shift
  done
  shift
  iverilog -g2012 -s "$name" -o "$work/$name.vvp" "${sources[@]}" > "$work/$name.compile.log" 2>&1 ||
    fail "$name does not compile (see $work/$name.compile.log)"
  vvp -n "$work/$name.vvp" "$@" > "$work/$name.log" 2>&1 ||
    fail "$name stopped with an error (see $work/$name.log)"

  # a warning at run time means the bench read outside its own data
  if grep -q -E '^(ERROR|FATAL|Error|Warning)' "$work/$name.log"; then
    fail "$name reported an error or warning (see $work/$name.log)"
  fi
}

# the one line NAME = N of a log
figure() {
  local name=$1 log=$2 lines
  lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
  [ -n "$lines" ] && [ "$(wc -l <<< "$lines")" -eq 1 ] ||
    fail "no single '$name = N' line in $log"
  echo "$lines"
}

simulate pelmdac_logic_tb \
  "$root/tb/pelmdac_logic_tb.sv" "$root/rtl/pelmdac_logic.sv" "$root/model/pelmdac_model.sv" -- \
  "+pelmdac_params=$cases/ideal_stage.params" \
  "+logic_codes=$cases/logic_thermometer_codes.txt" \
  "+logic_inputs=$cases/logic_model_inputs.txt"

simulate pelmdac_reset_tb \
  "$root/tb/pelmdac_reset_tb.sv" "$root/rtl/pelmdac_logic.sv" --

failures=$(figure failures "$work/pelmdac_logic_tb.log")
unknowns=$(figure unknown_outputs "$work/pelmdac_reset_tb.log")
echo "$failures"
echo "$unknowns"
