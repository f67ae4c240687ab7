#!/usr/bin/env bash
# Logic bench: reset test in Icarus, module testbenches in Verilator and Icarus, closed loop on the model
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run"
cd "$root"

for tool in iverilog vvp verilator; do
  command -v "$tool" > /dev/null || { echo "logic: $tool not found" >&2; exit 1; }
done
closed_loop=$root/build/model/closed_loop_bench
[ -x "$closed_loop" ] || { echo "logic: $closed_loop is missing, run make first" >&2; exit 1; }

mapfile -t rtl < rtl/rtl.f
for file in "${rtl[@]}"; do
  [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done
units=bench/logic/units.sv

# Icarus notes that an always_comb reading a constant part-select is sensitive to the whole vector.
# That is harmless for combinational logic, so the note is counted and dropped from the log.
icarus_build() {
  local out=$1; shift
  if ! iverilog -g2012 -o "$run/$out.vvp" "$@" 2> "$run/$out.build.log"; then
    cat "$run/$out.build.log" >&2
    echo "logic: Icarus build of $out failed" >&2
    exit 1
  fi
  local notes
  notes=$(grep -c 'constant selects in always_\* processes' "$run/$out.build.log" || true)
  grep -v 'constant selects in always_\* processes' "$run/$out.build.log" >&2 || true
  echo "logic: $out built in Icarus, $notes whole-vector sensitivity notes dropped" >&2
}

# lint
echo "logic: Verilator lint of rtl/ with -Wall" >&2
if ! verilator --lint-only -Wall "${rtl[@]}" --top-module rx_ctrl > "$run/lint.log" 2>&1; then
  cat "$run/lint.log" >&2
  echo "logic: lint failed" >&2
  exit 1
fi

# reset test
echo "logic: reset test in Icarus" >&2
icarus_build reset $units "${rtl[@]}" bench/logic/tb_reset.sv
vvp -n "$run/reset.vvp" > "$run/reset.log" 2>&1 || { cat "$run/reset.log" >&2; echo "logic: reset test crashed" >&2; exit 1; }
grep -v '^unknown_outputs' "$run/reset.log" | grep -v '\$finish called' >&2 || true
unknown=$(awk '/^unknown_outputs = [0-9]+$/ { print $3; found = 1 } END { if (!found) exit 1 }' "$run/reset.log") \
  || { echo "logic: reset test printed no unknown_outputs" >&2; exit 1; }

# read one testbench's summary line
summary() {
  local log=$1 name=$2 line
  line=$(grep -E "^$name: checks = [0-9]+, failed = [0-9]+$" "$log" | tail -1) \
    || { echo "logic: $name printed no summary in $(basename "$log")" >&2; exit 1; }
  echo "$line" | awk '{ print $4 + 0, $7 + 0 }'
}

module_failures=0
module_checks=0
benches=(freq_acq offset_cal cdr_int seq prbs eq_search eye_mon rx_ctrl bringup)

# module testbenches in Verilator, one build
# Loops stay rolled, because unrolled loops inline the testbenches' model functions at every
# pass and made 11 MB of C++ instead of 3 MB. The results are the same, and the build is faster.
echo "logic: module testbenches in Verilator" >&2
if ! verilator --binary --timing -Wno-fatal -Wno-lint -Wno-style -O1 --unroll-count 1 --Mdir "$run/verilator" -o tb_all \
     $units "${rtl[@]}" bench/logic/tb_freq_acq.sv bench/logic/tb_offset_cal.sv bench/logic/tb_cdr_int.sv \
     bench/logic/tb_seq.sv bench/logic/tb_prbs.sv bench/logic/tb_eq_search.sv bench/logic/tb_eye_mon.sv bench/logic/tb_rx_ctrl.sv \
     bench/logic/tb_bringup.sv bench/logic/tb_all.sv \
     --top-module tb_all > "$run/verilator.build.log" 2>&1; then
  tail -40 "$run/verilator.build.log" >&2
  echo "logic: Verilator build failed" >&2
  exit 1
fi
"$run/verilator/tb_all" > "$run/verilator.log" 2>&1 || { cat "$run/verilator.log" >&2; echo "logic: Verilator run crashed" >&2; exit 1; }
grep -v '^- ' "$run/verilator.log" | sed 's/^/verilator /' >&2
if grep -q 'did not finish' "$run/verilator.log"; then
  echo "logic: a Verilator testbench did not finish" >&2
  exit 1
fi
for name in "${benches[@]}"; do
  read -r checks failed < <(summary "$run/verilator.log" "$name")
  module_checks=$((module_checks + checks))
  module_failures=$((module_failures + failed))
done

# the same testbenches in Icarus, except bringup, whose 600 us of rx_ctrl take minutes there
icarus_benches=(freq_acq offset_cal cdr_int seq prbs eq_search eye_mon rx_ctrl)
declare -A modules=(
  [freq_acq]="rtl/sync_2ff.sv rtl/freq_acq.sv"
  [offset_cal]="rtl/offset_cal.sv"
  [cdr_int]="rtl/cdr_int.sv"
  [seq]="rtl/seq.sv"
  [prbs]="rtl/prbs.sv"
  [eq_search]="rtl/sslms.sv rtl/eq_search.sv"
  [eye_mon]="rtl/eye_mon.sv"
  [rx_ctrl]="${rtl[*]:1}"
)
for name in "${icarus_benches[@]}"; do
  echo "logic: $name in Icarus" >&2
  # shellcheck disable=SC2086
  icarus_build "$name" $units rtl/rx_pkg.sv ${modules[$name]} "bench/logic/tb_$name.sv"
  vvp -n "$run/$name.vvp" > "$run/$name.icarus.log" 2>&1 \
    || { cat "$run/$name.icarus.log" >&2; echo "logic: $name crashed in Icarus" >&2; exit 1; }
  grep -v '\$finish called' "$run/$name.icarus.log" | sed 's/^/icarus /' >&2
  read -r checks failed < <(summary "$run/$name.icarus.log" "$name")
  module_checks=$((module_checks + checks))
  module_failures=$((module_failures + failed))
done

# closed loop of the Verilated rx_ctrl and the link model
echo "logic: closed loop on the link model" >&2
"$closed_loop" --netlist "$root/analog/iir_tap.sp,$root/analog/rx_lane.sp" --scratch "$run" \
  > "$run/closed_loop.log" 2> "$run/closed_loop.progress" \
  || { cat "$run/closed_loop.progress" >&2; echo "logic: closed-loop bench crashed" >&2; exit 1; }
cat "$run/closed_loop.progress" >&2
read -r loop_checks loop_failures < <(awk '
  /^closed_loop_checks = [0-9]+$/ { checks = $3; seen++ }
  /^closed_loop_failures = [0-9]+$/ { failures = $3; seen++ }
  END { if (seen != 2) exit 1; print checks, failures }' "$run/closed_loop.log") \
  || { echo "logic: closed-loop bench printed no summary" >&2; exit 1; }

echo "logic: $module_checks module checks, $loop_checks closed-loop checks" >&2
echo "unknown_outputs = $unknown"
echo "module_failures = $module_failures"
echo "closed_loop_failures = $loop_failures"
echo "failures = $((module_failures + loop_failures))"
