#!/usr/bin/env bash
# Block testbench under a signoff corner
set -uo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
deck=${1:?usage: block.sh DECK}
: "${SIGNOFF_DIR:?run through signoff sim}" "${SIGNOFF_HEADER:?}" "${SIGNOFF_NETLIST:?}"
case $deck in
  /*) source=$deck ;;
  *) source=$root/$deck ;;
esac
[ -f "$source" ] || { echo "block: no deck $deck" >&2; exit 1; }
name=$(basename "$deck" .sp)
run=$SIGNOFF_DIR/$name
echo "block: $name at ${SIGNOFF_CORNER:-unknown corner} in $run" >&2

# Prepare the run folder
rm -rf "$run"
mkdir -p "$run"
cd "$run"
ln -s "$SIGNOFF_HEADER" header.spice
ln -s "$SIGNOFF_NETLIST" cells.spice
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# Point project includes at the root, since the decks reach them by
# a relative path from a folder four levels down.
sed -E 's#^(\.include[[:space:]]+)(\.\./)+bench/#\1'"$root"'/bench/#I' "$source" > "$name.sp"

# Run the deck
echo "block: ngspice $name.sp" >&2
ngspice -b "$name.sp" > "$name.log" 2>&1
status=$?
times > times.txt

# Fail on any error, abort or failed measure
# Skip figure lines and every echo of the title, whose words may read
# as errors (error slicer).
title=$(head -1 "$name.sp")
bad=$(grep -v -E '^[[:space:]]*[A-Za-z_][A-Za-z0-9_]* = ' "$name.log" | grep -v -i -F "$title" \
  | grep -i -E 'error|abort|too small|fail|singular|no convergence|not found|undefined' \
  | grep -v -i -E '(gmin|source) stepping failed' | head -5)
if [ "$status" != 0 ] || [ -n "$bad" ]; then
  echo "block: $name failed (ngspice exit $status)" >&2
  [ -n "$bad" ] && echo "$bad" >&2
  tail -5 "$name.log" >&2
  exit 1
fi

# Print the figures
awk '$2 == "=" && NF == 3 && $1 ~ /^[A-Za-z_][A-Za-z0-9_]*$/ && $3 ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ { print $1, "=", $3 }' "$name.log" > figures.txt
[ -s figures.txt ] || { echo "block: $name printed no figures" >&2; exit 1; }
cat figures.txt
awk 'NR == 2 { total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "bench_cpu_s = %.1f\n", total }' times.txt
