#!/usr/bin/env bash
# Margin scan: the logic's eye-margin sweep on the model of one corner, with the model's own hit ratios
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim}
run=${SIGNOFF_DIR:?}
scan=$root/build/model/margin_scan
[ -x "$scan" ] || { echo "margin: $scan is missing, run make first" >&2; exit 1; }

# train on the model as the lane bench does, which leaves the parameters and offsets
echo "margin: training on the model at $corner, 18 dB channel" >&2
CHARACTERIZE_CHANNELS=18 MODEL_CODES_CHANNEL=18 bash "$root/bench/model/model.sh" codes > "$run/model.txt" \
  || { echo "margin: the model found no codes" >&2; exit 1; }
for input in model_params offsets.txt; do
  [ -e "$run/$input" ] || { echo "margin: the model left no $input" >&2; exit 1; }
done
grep -E '^model_slicer_' "$run/model.txt" || true

# sweep
echo "margin: eye-margin sweep at $corner" >&2
"$scan" --params "$run/model_params" --offsets "$run/offsets.txt" --netlist "$SIGNOFF_NETLIST,$root/analog/rx_lane.sp" \
  --channel 18 --out "$run/scan.txt"
