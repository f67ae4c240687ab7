#!/usr/bin/env bash
# Lane clock loads for the model's clock decks
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${1:-}
table=${2:-$root/bench/clock/loads.txt}
[ -n "$corner" ] || { echo "clock_loads: usage: clock_loads.sh CORNER [TABLE]" >&2; exit 2; }

# Read one corner's loads of ck0, ck90, ck180, ck270 and ck_err with the clock bench's reader
source "$root/bench/clock/loads.sh"
read_line() {
  local values
  values=$(clock_loads "$table" "$1") || return 1
  echo "${values#* }"
}
typical=$(read_line tt)
loads=$(read_line "$corner")

# The table holds the slicers, err_slicer and bbpd (with the clock bench's stream generators).
# The demux and clkdiv loads were measured at tt alone (bench/blocks/clock_loads.sp), so each
# follows its clock's change in the table from tt. Both are gate charge of the same devices,
# and held at the tt values they put the model's ck_err skew 1.6 ps from the lane's at ss_hot.
awk -v c="$corner" -v typical="$typical" -v loads="$loads" 'BEGIN {
  split(typical, t, " "); split(loads, l, " ")
  split("ck0 ck90 ck180 ck270 ck_err", name, " ")
  split("6.98 0.58 5.03 0.47 0", other, " ")
  printf "* clock loads of the lane at %s\n", c
  for (k = 1; k <= 5; k++) printf "Cld_%s %s 0 %.4ff\n", name[k], name[k], l[k] + other[k] * l[k] / t[k]
}'
