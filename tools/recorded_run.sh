#!/usr/bin/env bash
# Recorded lane runs, outside CI
#   tools/recorded_run.sh no_taps   lane at tt with both tap weights at zero
#   tools/recorded_run.sh cpu       CPU seconds per simulated bit of the lane at tt
set -uo pipefail
cd "$(dirname "$0")/.."
kind=${1:?no_taps or cpu}
mkdir -p doc/runs build/recorded
out=doc/runs/lane_$kind.txt

case $kind in
  no_taps)
    # zero both tap weights in a copy of the tt codes
    codes=build/recorded/codes_no_taps.txt
    awk '$1 == "dt_weight" || $1 == "iir_weight" { print $1, 0; next } { print }' bench/lane/codes_tt.txt > "$codes"
    echo "recorded: lane at tt with both tap weights at zero"
    LANE_CODES=$PWD/$codes signoff sim signoff/rx_lane.toml lane --corner tt > build/recorded/no_taps.log 2>&1
    status=$?
    ;;
  cpu)
    echo "recorded: lane at tt, timed"
    begin=$(date +%s)
    signoff sim signoff/rx_lane.toml lane --corner tt > build/recorded/cpu.log 2>&1
    status=$?
    ;;
  *) echo "recorded: unknown run $kind" >&2; exit 2 ;;
esac

log=build/signoff/rx_lane.sim.lane/spec/lane/tt/command.log
{
  echo "# Recorded run: make lane-$(echo "$kind" | tr _ -), schematic, tt, $(git rev-parse --short HEAD 2>/dev/null || echo uncommitted)"
  echo "exit_status = $status"
  grep -E '^(errors|bits|eye_height_mv|eye_width_ui|energy_pj_per_bit) = ' "$log" || echo "no figures printed"
  if [ "$kind" = cpu ]; then
    cpu=$(awk '/^lane_cpu_s = / { print $3 }' "$log")
    bits=$(awk '/^lane_bits_simulated = / { print $3 }' "$log")
    echo "lane_cpu_s = ${cpu:-unknown}"
    echo "lane_bits_simulated = ${bits:-unknown}"
    [ -n "$cpu" ] && [ -n "$bits" ] && awk -v c="$cpu" -v b="$bits" 'BEGIN { printf "cpu_s_per_bit = %.2f\n", c / b }'
    echo "wall_s = $(( $(date +%s) - begin ))"
  fi
} > "$out"
cat "$out"
exit 0
