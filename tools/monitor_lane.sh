#!/usr/bin/env bash
# Eye-margin check on the transistor lane: error thresholds just inside and outside the monitor's edges
set -uo pipefail
cd "$(dirname "$0")/.."

corner=${1:-tt}
scan=${2:-doc/runs/margin_$corner.txt}
[ -f "$scan" ] || { echo "monitor_lane: $scan is missing, run make margin-scan first" >&2; exit 1; }

# read the monitor's edges and the zero from the scan record
figure() {
  awk -v key="$1" '$1 == key && $2 == "=" && $3 ~ /^-?[0-9]+$/ { print $3; found = 1 } END { if (!found) exit 1 }' "$scan" \
    || { echo "monitor_lane: $scan holds no $1" >&2; exit 1; }
}
upper=$(figure monitor_upper_code) || exit 1
lower=$(figure monitor_lower_code) || exit 1
zero=$(figure error_zero) || exit 1

# Port codes: the edge itself is the last code without a hit in the model's sweep, one further the first with
declare -A codes=(
  [upper_in]=$((upper + zero))
  [upper_out]=$((upper + zero + 1))
  [lower_in]=$((lower + zero))
  [lower_out]=$((lower + zero - 1))
)
echo "monitor_lane: edges $upper and $lower from the zero $zero, port codes ${codes[upper_in]}, ${codes[upper_out]}, ${codes[lower_in]}, ${codes[lower_out]}" >&2
for label in "${!codes[@]}"; do
  [ "${codes[$label]}" -ge -63 ] && [ "${codes[$label]}" -le 63 ] \
    || { echo "monitor_lane: port code ${codes[$label]} of $label is outside -63 to 63" >&2; exit 1; }
done
[ -z "${MONITOR_LANE_DRY:-}" ] || exit 0

# two lane decks at a time
status=0
for pair in "upper_in upper_out" "lower_in lower_out"; do
  pids=
  for label in $pair; do
    LANE_ERR_THRESHOLD=${codes[$label]} LANE_SAVE='v(errq)' bash tools/record.sh lane "$corner" "margin_$label" &
    pids="$pids $!"
  done
  for pid in $pids; do wait "$pid" || status=1; done
done

# summary of the hits, lane against model on the same bits
printf '%-10s %5s %12s %12s %12s %12s\n' run code lane_upper model_upper lane_lower model_lower
for label in upper_in upper_out lower_in lower_out; do
  record=doc/runs/lane_${corner}_margin_$label.txt
  awk -v label="$label" -v code="${codes[$label]}" '
    $2 == "=" { value[$1] = $3 }
    END {
      printf "%-10s %5d %12s %12s %12s %12s\n", label, code, value["err_upper_hits"] "/" value["err_ones"],
        value["model_err_upper_hits"] "/" value["model_err_ones"], value["err_lower_hits"] "/" value["err_zeros"],
        value["model_err_lower_hits"] "/" value["model_err_zeros"]
    }' "$record" || status=1
done
exit $status
