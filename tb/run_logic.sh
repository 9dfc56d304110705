#!/usr/bin/env bash
# Logic bench and reset test of newtap_logic in Icarus, with their figure lines on stdout
set -u
cd "$(dirname "$0")/.."
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

sources=(
  rtl/newtap_sync.sv rtl/newtap_reset_sync.sv rtl/newtap_counter.sv rtl/newtap_thermometer.sv rtl/newtap_logic.sv
  model/newtap_table.sv model/newtap_slicer_model.sv model/newtap_wdac_model.sv model/newtap_model.sv
)

status=0
for bench in newtap_logic_tb:failures newtap_reset_tb:unknown_outputs; do
  top=${bench%%:*}
  figure=${bench#*:}

  if ! iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$out/$top.vvp" "${sources[@]}" "tb/$top.sv" \
       > "$out/$top.compile.log" 2>&1; then
    cat "$out/$top.compile.log" >&2
    echo "$top: compile failed" >&2
    status=1
    continue
  fi

  vvp -n "$out/$top.vvp" > "$out/$top.log" 2>&1
  code=$?
  grep '^case ' "$out/$top.log"
  lines=$(grep -cE "^$figure = [0-9]+$" "$out/$top.log")
  if [ "$code" -ne 0 ] || [ "$lines" -ne 1 ]; then
    tail -n 20 "$out/$top.log" >&2
    echo "$top: vvp exit status $code, $lines lines '$figure = N'" >&2
    status=1
    continue
  fi
  grep -E "^$figure = [0-9]+$" "$out/$top.log"
  grep -E "^listed_miss_failures = [0-9]+$" "$out/$top.log" || true
done
exit $status
