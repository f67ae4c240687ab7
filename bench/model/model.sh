#!/usr/bin/env bash
# Model bench: parameters from transistor decks, then the open-loop link
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
run=${SIGNOFF_DIR:?}
model=$root/build/model/link_model
channel=${MODEL_CHANNEL:-18}

[ -x "$model" ] || { echo "model: $model is missing, run make first" >&2; exit 1; }
codes=${MODEL_CODES:-$root/bench/lane/codes_$corner.txt}

# characterize
bash "$root/bench/model/characterize.sh"

# The corner still fails without codes, because only the logic on the model can train them.
if [ ! -f "$codes" ]; then
  echo "model: no codes for corner $corner ($codes), so the open-loop run cannot start" >&2
  exit 1
fi

# Slicer trip points come from the mismatch bench when it exists, and are zero until then.
offsets=()
if [ -n "${MODEL_OFFSETS:-}" ]; then
  [ -f "$MODEL_OFFSETS" ] || { echo "model: $MODEL_OFFSETS is missing" >&2; exit 1; }
  offsets=(--offsets "$MODEL_OFFSETS")
fi

# run open loop
echo "model: open loop through the $channel dB channel with $(basename "$codes")" >&2
"$model" --params "$run/model_params" --codes "$codes" --channel "$channel" "${offsets[@]}" \
  ${MODEL_REFERENCE_EYE_MV:+--reference-eye-mv "$MODEL_REFERENCE_EYE_MV"}
