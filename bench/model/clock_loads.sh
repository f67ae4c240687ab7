#!/usr/bin/env bash
# Lane clock loads for the model's clock decks
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:-}
table=${2:-$root/bench/clock/loads.txt}
[ -n "$corner" ] || { echo "clock_loads: usage: clock_loads.sh CORNER [TABLE]" >&2; exit 2; }

# read the corner's line of the load table
[ -f "$table" ] || { echo "clock_loads: load table $table is missing, run make clock-loads" >&2; exit 1; }
line=$(awk -v c="$corner" '$1 == c { print; found++ } END { if (found != 1) exit 1 }' "$table") \
  || { echo "clock_loads: $table has no single line for corner $corner" >&2; exit 1; }
read -r _ q_delay ck0 ck90 ck180 ck270 ck_err rest <<< "$line"
for value in "$q_delay" "$ck0" "$ck90" "$ck180" "$ck270" "$ck_err"; do
  [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] \
    || { echo "clock_loads: '$value' in the $corner line of $table is not a plain number" >&2; exit 1; }
done
[ -z "$rest" ] || [[ $rest == \#* ]] \
  || { echo "clock_loads: the $corner line of $table has more than six values" >&2; exit 1; }

# The table holds the slicers, err_slicer and bbpd (with the clock bench's stream generators).
# The demux and clkdiv loads are those of bench/blocks/clock_loads.sp at tt, which the dfe
# bench also holds at every corner, because they are gate charge.
awk -v c="$corner" -v a="$ck0" -v b="$ck90" -v d="$ck180" -v e="$ck270" -v f="$ck_err" 'BEGIN {
  printf "* clock loads of the lane at %s\n", c
  printf "Cld_ck0 ck0 0 %.4ff\n", a + 6.80 + 0.18
  printf "Cld_ck90 ck90 0 %.4ff\n", b + 0.58
  printf "Cld_ck180 ck180 0 %.4ff\n", d + 5.03
  printf "Cld_ck270 ck270 0 %.4ff\n", e + 0.47
  printf "Cld_ck_err ck_err 0 %.4ff\n", f
}'
