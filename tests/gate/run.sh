#!/usr/bin/env bash
# Gate-level case of the routed logic: run.sh RESULTS WORK
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
results=$(cd "$1" && pwd)
work=$2
cycles=6000
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

fail() {
  echo "gate-level case: $1" >&2
  exit 1
}

rm -rf "$work"
mkdir -p "$work"
cd "$work"

for file in 6_final.v 6_final.odb 6_final.spef; do
  [[ -s $results/$file ]] || fail "no $results/$file"
done

# SDF of each corner
if ! RESULTS=$results SDC=$root/flow/constraint.sdc OUT=$work \
        openroad -no_init -exit "$root/tests/gate/write_sdf.tcl" >sdf.log 2>&1; then
  fail "openroad could not write the SDF, see $work/sdf.log"
fi
for corner in slow fast; do
  [[ -s $corner.sdf ]] || fail "no $work/$corner.sdf"
done
python3 "$root/tests/gate/annotate.py" "$results/6_final.v" slow.sdf fast.sdf --out netlist.v >annotate.log 2>&1 \
  || fail "the netlist and SDF could not be prepared, see $work/annotate.log"

# The kit's models are at 10 ps precision, which would round every annotated
# delay, so the copies run at 1 ps.
for model in sg13g2_stdcell.v sg13g2_udp.v; do
  sed 's|^`timescale 1ns/10ps$|`timescale 1ns/1ps|' "$cells/$model" >"$model"
  if grep -q '10ps' "$model" || ! grep -q '^`timescale 1ns/1ps$' "$model"; then
    fail "unexpected timescale in $cells/$model"
  fi
done

# builds
# The slow corner runs on the late delays of its SDF, the fast corner on the early ones.
rtl=()
for file in "$root"/rtl/*.sv; do
  [[ $file == */cosim_top.sv ]] || rtl+=("$file")
done
iverilog -g2012 -s gate_tb -o rtl.vvp "${rtl[@]}" "$root/tests/gate/gate_tb.sv" >build_rtl.log 2>&1 \
  || fail "the RTL build failed, see $work/build_rtl.log"
for corner in slow fast; do
  [[ $corner == slow ]] && select=max || select=min
  iverilog -g2012 -gspecify -ginterconnect -T$select -s gate_tb -o "gate_$corner.vvp" \
      sg13g2_udp.v sg13g2_stdcell.v netlist.v "$root/tests/gate/gate_tb.sv" >"build_$corner.log" 2>&1 \
    || fail "the $corner build failed, see $work/build_$corner.log"
done

# runs, two at a time
simulate() {
  local name=$1
  shift
  vvp -n "$@" +cycles=$cycles +record="$name.rec" >"$name.log" 2>&1
}

failed=0
for build in rtl gate_slow gate_fast; do
  pids=()
  for offset in late:100 early:-100; do
    name=${build}_${offset%%:*}
    if [[ $build == rtl ]]; then
      simulate "$name" rtl.vvp +offset_ps=${offset#*:} &
    else
      simulate "$name" "$build.vvp" -sdf-warn +offset_ps=${offset#*:} +sdf="${build#gate_}.sdf" &
    fi
    pids+=($!)
  done
  for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
  done
  [[ $failed == 0 ]] || fail "the simulator failed in the $build runs, see the logs in $work"
done

# comparison
if ! python3 "$root/tests/gate/compare.py" --samples $cycles "$work" >compare.txt 2>&1; then
  cat compare.txt >&2
  fail "the runs could not be compared"
fi
figure=$(tail -n 1 compare.txt)
[[ $figure =~ ^gate_level_failures\ =\ [0-9]+$ ]] || fail "no figure in $work/compare.txt"
echo "$figure"
