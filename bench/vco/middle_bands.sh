#!/usr/bin/env bash
# Bands for the middle fine code
set -euo pipefail

# Print FIRST LAST: the band whose lowest and highest codes centre nearest TARGET, and REACH
# bands either side, from a band table of vco_bands.
table=${1:-} reach=${2:-} target=${3:-4e9}
[ -n "$table" ] && [[ $reach =~ ^[0-9]+$ ]] || { echo "middle_bands: usage: middle_bands.sh TABLE REACH [TARGET]" >&2; exit 2; }
[ -s "$table" ] || { echo "middle_bands: band table $table is missing or empty" >&2; exit 1; }

awk -v reach="$reach" -v target="$target" '
  /^[ \t]*(#|$)/ { next }

  # header names the fine codes
  low == "" {
    if ($1 != "fine_codes" || NF != 4) { print "middle_bands: " FILENAME " has no fine_codes line" > "/dev/stderr"; bad = 1; exit }
    low = $2; high = $4
    next
  }
  {
    if (NF != 3 || $1 !~ /^[0-9]+$/ || $3 + 0 <= 0) { print "middle_bands: " FILENAME " line " NR " is not band fine frequency" > "/dev/stderr"; bad = 1; exit }
    if ($2 == low) bottom[$1] = $3
    if ($2 == high) top[$1] = $3
  }
  END {
    if (bad) exit 1
    for (b in bottom) {
      if (!(b in top)) continue
      gap = (bottom[b] + top[b]) / 2 - target
      if (gap < 0) gap = -gap
      if (best == "" || gap < best_gap) { best = b; best_gap = gap }
    }
    if (best == "") { print "middle_bands: no band holds both end codes" > "/dev/stderr"; exit 1 }
    print (best - reach < 0 ? 0 : best - reach), (best + reach > 31 ? 31 : best + reach)
  }' "$table"
