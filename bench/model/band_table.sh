#!/usr/bin/env bash
# Band table deck of the link model
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
folder=${1:-}
process=${2:-}
vdd=${3:-}
span=${4:-ends}
[ -n "$folder" ] && [ -n "$process" ] && [ -n "$vdd" ] || { echo "band_table: usage: band_table.sh FOLDER PROCESS VDD [ends|all]" >&2; exit 2; }
[ -d "$folder" ] || { echo "band_table: $folder is not a folder" >&2; exit 1; }
[[ $vdd =~ ^[0-9]*\.?[0-9]+$ ]] || { echo "band_table: supply '$vdd' is not a number" >&2; exit 1; }
source "$root/bench/ring_step.sh"

# code plan
# Bands 0 and 31 run at the fine DAC's ends and middle, one transient a fine code, because a
# fine code step disturbs the DAC for nanoseconds while a band step settles in 0.45 ns. The
# model interpolates the period between them along the band code, which a table of all 32
# bands at tt put within 0.6% of every band (doc/model.md). The first step waits 1.3 ns for
# the ring's start-up after en. Span all runs every band, to check that interpolation.
bands=(0 31)
case $span in
  ends) ;;
  all) bands=($(seq 0 31)) ;;
  *) echo "band_table: the span is ends or all, not $span" >&2; exit 1 ;;
esac
fine_codes=(0 128 255)
lead=1.3e-9
settle=0.1e-9
edge=10e-12
# slowest period of band 0 and band 31 at fine 0 over the process's temperatures and supplies
case $process in
  ss) slow_band0=0.52e-9; slow_band31=0.28e-9 ;;
  tt) slow_band0=0.42e-9; slow_band31=0.22e-9 ;;
  ff) slow_band0=0.34e-9; slow_band31=0.20e-9 ;;
  *) echo "band_table: no period plan for process $process" >&2; exit 1 ;;
esac

# Band steps, the same for every fine code
# A step holds the settling time and 1.3 periods of the plan, so one of the four clock phases
# has a whole period in it. The band bits change at the start of the wait before each step.
awk -v l=$lead -v settle=$settle -v p0=$slow_band0 -v p31=$slow_band31 -v list="${bands[*]}" -v changes="$folder/changes.txt" '
  BEGIN {
    t = l
    n = split(list, band, " ")
    for (k = 1; k <= n; k++) {
      b = band[k]
      extra = 0
      if (k > 1 && int(b / 8) != int(band[k - 1] / 8))
        extra = 0.35e-9
      else if (k > 1 && int(b / 4) != int(band[k - 1] / 4))
        extra = 0.1e-9
      length_s = settle + 1.3 * (p0 + (p31 - p0) * b / 31)
      printf "%.6e %d\n", t, b > changes
      printf "%.6e %.6e %d\n", t + extra, t + extra + length_s, b
      t += extra + length_s
    }
  }' > "$folder/steps.txt"
for code in "${fine_codes[@]}"; do
  awk -v code=$code '{ printf "%s %s %s %d\n", $1, $2, $3, code }' "$folder/steps.txt" > "$folder/steps_f$code.txt"
done

# Step the band bits with 10 ps edges, and hold the fine bits for the runs to set
awk -v edge=$edge '
  function level(code, bit) { return int(code / 2 ^ bit) % 2 }
  { start[NR] = $1; band[NR] = $2; n = NR }
  END {
    for (bit = 0; bit < 5; bit++) {
      old = level(band[1], bit)
      line = sprintf("Vb%d b%d 0 PWL(0 %s", bit, bit, old ? "{vdd}" : "0")
      for (k = 2; k <= n; k++) {
        value = level(band[k], bit)
        if (value != old) {
          line = line sprintf("\n+ %.6e %s %.6e %s", start[k], old ? "{vdd}" : "0", start[k] + edge, value ? "{vdd}" : "0")
          old = value
        }
      }
      print line ")"
    }
    for (bit = 0; bit < 8; bit++) printf "Vc%d c%d 0 0\n", bit, bit
  }' "$folder/changes.txt" > "$folder/codes.spice"
stop=$(awk 'END { printf "%.4e", $2 }' "$folder/steps.txt")

# one transient a fine code, each from t = 0
awk -v fines="${fine_codes[*]}" -v vdd="$vdd" -v stop="$stop" -v step="$ring_max_step_s" 'BEGIN {
  print "set wr_singlescale"
  print "set wr_vecnames"
  n = split(fines, code, " ")
  for (s = 1; s <= n; s++) {
    for (bit = 0; bit < 8; bit++) printf "alter vc%d dc = %s\n", bit, (int(code[s] / 2 ^ bit) % 2) ? vdd : 0
    printf "tran 1p %s 0 %s\n", stop, step
    printf "wrdata band_f%d.txt v(ck0) v(ck90) v(ck180) v(ck270)\n", code[s]
    printf "echo \"progress: band table at fine %d done\"\n", code[s]
  }
}' > "$folder/runs.txt"
sed -e "/^@RUNS@$/r $folder/runs.txt" -e "/^@RUNS@$/d" "$root/bench/model/band.sp" > "$folder/band_table.sp"
echo "band_table: bands ${bands[*]} at fine ${fine_codes[*]}, $stop s a transient at a $ring_max_step maximum step" >&2
