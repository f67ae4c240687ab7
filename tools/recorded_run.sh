#!/usr/bin/env bash
# Recorded lane runs, outside CI
#   tools/recorded_run.sh no_taps   lane at tt with both tap weights at zero
#   tools/recorded_run.sh cpu       CPU seconds per simulated bit of the lane at tt
# Each run has its own folder under build/recorded, so both can run at once.
set -uo pipefail
cd "$(dirname "$0")/.."
root=$PWD
kind=${1:?no_taps or cpu}
run=$root/build/recorded/$kind
rm -rf "$run"
mkdir -p "$run" doc/runs
out=doc/runs/lane_$kind.txt

# tt header and every leaf block, as the sign-off run gives them
cat > "$run/header.spice" <<HDR
* tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
HDR
for f in analog/*.sp; do [ "$f" = analog/rx_lane.sp ] || cat "$f"; done > "$run/cells.spice"

# pick the codes
codes=bench/lane/codes_tt.txt
if [ "$kind" = no_taps ]; then
  codes=build/recorded/no_taps/codes_no_taps.txt
  awk '$1 == "dt_weight" || $1 == "iir_weight" { print $1, 0; next } { print }' bench/lane/codes_tt.txt > "$codes"
elif [ "$kind" != cpu ]; then
  echo "recorded: unknown run $kind" >&2; exit 2
fi

echo "recorded: lane at tt ($kind) in $run"
begin=$(date +%s)
SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice \
  SIGNOFF_NETLIST=$run/cells.spice LANE_CODES=$root/$codes \
  bash bench/lane/lane.sh > "$run/figures.txt" 2> "$run/progress.log"
status=$?

# record what the run printed, failures too
{
  echo "# make lane-$(echo "$kind" | tr _ -): schematic lane at tt, codes $(basename "$codes"), commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
  echo "exit_status = $status"
  grep -E ' = ' "$run/figures.txt" || echo "no figures printed"
  echo "wall_s = $(( $(date +%s) - begin ))"
  if [ "$kind" = cpu ]; then
    awk '$1 == "lane_cpu_s" { c = $3 } $1 == "lane_bits_simulated" { b = $3 }
         END { if (c != "" && b != "") printf "cpu_s_per_bit = %.2f\n", c / b; else print "cpu_s_per_bit = unknown" }' "$run/figures.txt"
  fi
  [ "$status" = 0 ] || { echo "# failed, last lines of the progress log:"; tail -5 "$run/progress.log" | sed 's/^/# /'; }
} > "$out"
cat "$out"
