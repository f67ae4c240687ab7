#!/usr/bin/env bash
# Model bench: parameters from transistor decks, then the closed loop with the Verilated logic
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
run=${SIGNOFF_DIR:?}
loop=$root/build/model/link_loop
params=$root/build/meas/mismatch_params
seed=${MODEL_SEED:-alder}

[ -x "$loop" ] || { echo "model: $loop is missing, run make first" >&2; exit 1; }
[ -x "$params" ] || { echo "model: $params is missing, run make first" >&2; exit 1; }

# characterize
bash "$root/bench/model/characterize.sh"

# read the slicer offsets of the seed
# The trim and threshold steps are the 2 mV of the slicer bench at tt, at every corner.
echo "model: slicer offsets of mismatch seed $seed" >&2
"$params" --table "$root/bench/mismatch/offsets.txt" --seed "$seed" --instances xse,xso,xsx,xsy,xerr \
  > "$run/mismatch.param"
awk -v out="$run/offsets.txt" '
  BEGIN { key["xse"] = "even_mv"; key["xso"] = "odd_mv"; key["xsx"] = "edge90_mv"; key["xsy"] = "edge270_mv"; key["xerr"] = "error_mv" }
  /^\.param dvt_/ {
    split($2, pair, "="); name = substr(pair[1], 5)
    if (!(name in key)) { print "model: unknown instance " name > "/dev/stderr"; exit 1 }
    printf "%s %.4f\n", key[name], pair[2] * 1e3 > out; found++
  }
  END {
    if (found != 5) { print "model: expected 5 slicer offsets, read " found > "/dev/stderr"; exit 1 }
    print "trim_step_mv 2" > out; print "threshold_step_mv 2" > out
  }
' "$run/mismatch.param"
cat "$run/offsets.txt" >&2

# run the closed loop
echo "model: closed loop at $corner" >&2
"$loop" --params "$run/model_params" --offsets "$run/offsets.txt" --corner "$corner" \
  --codes-out "$run/codes_$corner.txt"
