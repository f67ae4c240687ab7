#!/usr/bin/env bash
# Recorded model runs at tt, outside CI
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
run=$root/build/recorded/model
out=doc/runs/model_open_loop.txt
model=$root/build/model/link_model
rm -rf "$run"
mkdir -p "$run" doc/runs
[ -x "$model" ] || { echo "recorded: $model is missing, run make model first" >&2; exit 1; }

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

# characterize
echo "recorded: characterizing at tt in $run"
SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_DIR=$run SIGNOFF_HEADER=$run/header.spice SIGNOFF_NETLIST=$run/cells.spice \
  bash bench/model/characterize.sh > "$run/characterize.txt" 2> "$run/characterize.log"
status=$?

# lane figures to compare with
lane_figure() { awk -v key="$2" '$1 == key { print $3 }' "doc/runs/$1"; }
lane_eye=$(lane_figure lane_cpu.txt eye_height_mv)
lane_width=$(lane_figure lane_cpu.txt eye_width_ui)
lane_no_taps_eye=$(lane_figure lane_no_taps.txt eye_height_mv)
lane_no_taps_width=$(lane_figure lane_no_taps.txt eye_width_ui)
awk '$1 == "dt_weight" || $1 == "iir_weight" { print $1, 0; next } { print }' bench/lane/codes_tt.txt > "$run/codes_no_taps.txt"

# run open loop
model_run() {
  local name=$1
  shift
  echo "recorded: $name"
  "$model" --params "$run/model_params" "$@" > "$run/$name.txt" 2> "$run/$name.log" || {
    echo "# $name failed:"; tail -3 "$run/$name.log" | sed 's/^/# /'; }
}
if [ "$status" = 0 ]; then
  model_run codes_tt --codes bench/lane/codes_tt.txt --reference-eye-mv "$lane_eye"
  model_run no_taps --codes "$run/codes_no_taps.txt" --reference-eye-mv "$lane_no_taps_eye"
  model_run long --codes bench/lane/codes_tt.txt --compared 100000
  model_run noise --codes bench/lane/codes_tt.txt --compared 100000 --noise-mv 1.0 --rj-ui 0.01
  model_run short_codes_tt --codes bench/lane/codes_tt.txt --channel 6
  model_run short_no_taps --codes "$run/codes_no_taps.txt" --channel 6
fi

# record what the runs printed, failures too
pick() { awk -v key="$2" '$1 == key { print $3 }' "$run/$1.txt" 2>/dev/null; }
{
  echo "# bash bench/model/recorded.sh: model at tt, commit $(git rev-parse --short HEAD 2>/dev/null || echo none)"
  echo "# parameters from bench/model/characterize.sh on the schematic at tt"
  echo "characterize_exit_status = $status"
  grep -E ' = ' "$run/characterize.txt" || echo "# no characterization figures"
  for name in codes_tt no_taps long noise short_codes_tt short_no_taps; do
    [ -f "$run/$name.txt" ] || continue
    echo "# run $name"
    grep -E '^(slicer_|random_|sinusoidal_|model_|errors|bits|eye_|votes_|bits_per|vco_ghz|cp_step)' "$run/$name.txt" |
      sed "s/^/${name}_/"
  done
  echo "# transistor lane, schematic, doc/runs/lane_cpu.txt and lane_no_taps.txt"
  echo "lane_eye_height_mv = $lane_eye"
  echo "lane_eye_width_ui = $lane_width"
  echo "lane_no_taps_eye_height_mv = $lane_no_taps_eye"
  echo "lane_no_taps_eye_width_ui = $lane_no_taps_width"
  echo "lane_cpu_s_per_bit = $(lane_figure lane_cpu.txt cpu_s_per_bit)"
  if [ -f "$run/long.txt" ]; then
    awk -v lane="$(lane_figure lane_cpu.txt cpu_s_per_bit)" '$1 == "bits_per_cpu_s" {
      printf "speed_over_lane = %.0f\n", $3 * lane }' "$run/long.txt"
  fi
} > "$out"
cat "$out"
