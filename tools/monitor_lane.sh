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

# Port codes: the edge itself is the last code without a hit in the model's sweep, one further
# out the first with one, and one further in a second point inside
declare -A codes=(
  [upper_in]=$((upper + zero))
  [upper_out]=$((upper + zero + 1))
  [lower_in]=$((lower + zero))
  [lower_out]=$((lower + zero - 1))
  [upper_in2]=$((upper + zero - 1))
  [lower_in2]=$((lower + zero + 1))
)
order=(upper_in upper_out lower_in lower_out upper_in2 lower_in2)
read -r -a runs <<< "${MONITOR_LANE_RUNS:-${order[*]}}"
for label in "${runs[@]}"; do
  [ -n "${codes[$label]:-}" ] || { echo "monitor_lane: no run called '$label' (${order[*]})" >&2; exit 1; }
done
echo "monitor_lane: edges $upper and $lower from the zero $zero, port codes $(for label in "${order[@]}"; do printf '%s %s, ' "$label" "${codes[$label]}"; done)" >&2
for label in "${!codes[@]}"; do
  [ "${codes[$label]}" -ge -63 ] && [ "${codes[$label]}" -le 63 ] \
    || { echo "monitor_lane: port code ${codes[$label]} of $label is outside -63 to 63" >&2; exit 1; }
done
[ -z "${MONITOR_LANE_DRY:-}" ] || exit 0

# two lane decks at a time
status=0
for ((index = 0; index < ${#runs[@]}; index += 2)); do
  pids=
  for label in "${runs[@]:index:2}"; do
    LANE_ERR_THRESHOLD=${codes[$label]} LANE_SAVE='v(errq)' bash tools/record.sh lane "$corner" "margin_$label" &
    pids="$pids $!"
  done
  for pid in $pids; do wait "$pid" || status=1; done
done

# summary of the hits of each level in the lane
printf '%-10s %5s %6s %12s %12s\n' run code status upper_hits lower_hits
for label in "${order[@]}"; do
  record=doc/runs/lane_${corner}_margin_$label.txt
  [ -f "$record" ] || continue
  awk -v label="$label" -v code="${codes[$label]}" '
    $2 == "=" { value[$1] = $3 }
    END {
      printf "%-10s %5d %6s %12s %12s\n", label, code, value["exit_status"], value["err_upper_hits"] "/" value["err_ones"],
        value["err_lower_hits"] "/" value["err_zeros"]
    }' "$record" || status=1
done
exit $status
