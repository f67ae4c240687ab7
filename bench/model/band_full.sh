#!/usr/bin/env bash
# Band table over every band, against the model's two-band table
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim}
run=${SIGNOFF_DIR:?}
process=${SIGNOFF_PROCESS:?}
vdd=${SIGNOFF_VDD:?}
source "$root/bench/wire.sh"
source "$root/bench/model/log_check.sh"
for tool in build/meas/vco_bands build/model/band_check; do
  [ -x "$root/$tool" ] || { echo "band_full: $tool is missing, run make first" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "band_full: PDK_ROOT is not set" >&2; exit 1; }

# Write the deck of every band as the characterisation writes its own
folder=$run/band_full
rm -rf "$folder"
mkdir -p "$folder"
printf '.include %s\n.param wfb=%s\n' "$SIGNOFF_HEADER" "$wire_mult" > "$folder/header.spice"
echo ".include $SIGNOFF_NETLIST" > "$folder/cells.spice"
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$folder/.spiceinit"
bash "$root/bench/model/clock_loads.sh" "$corner" > "$folder/loads.spice"
bash "$root/bench/model/band_table.sh" "$folder" "$process" "$vdd" all

# Simulate and check the log
echo "band_full: 32 bands at fine 0, 128 and 255 at $corner" >&2
(cd "$folder" && TIMEFORMAT='%U %S' && { time ngspice -b band_table.sp > ngspice.log 2>&1; } 2> cpu.txt) \
  || { echo "band_full: ngspice stopped" >&2; tail -5 "$folder/ngspice.log" >&2; exit 1; }
reason=$(log_failure "$folder/ngspice.log")
[ -z "$reason" ] || { echo "band_full: $reason" >&2; exit 1; }

# Measure every band, then the two-band table against it
"$root/build/meas/vco_bands" --wave "$folder/band_f0.txt,$folder/band_f128.txt,$folder/band_f255.txt" \
  --clocks 'v(ck0),v(ck90),v(ck180),v(ck270)' --threshold "$(awk -v v="$vdd" 'BEGIN { print v / 2 }')" \
  --steps "$folder/steps_f0.txt,$folder/steps_f128.txt,$folder/steps_f255.txt" --settle 0.1e-9 --fine-codes 0,128,255 \
  --table-out "$folder/table.txt" --figures yes
"$root/build/model/band_check" --table "$folder/table.txt" --kept 0,31
echo "band_full_cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' "$folder/cpu.txt")"
