#!/usr/bin/env bash
# Channel losses and pulse check
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=${1:-$root/build/channel}
mkdir -p "$run"
cd "$run"
printf 'set num_threads=1\n' > .spiceinit

# Run one deck and read its log, because an aborted run can exit 0
simulate() {
  echo "channel: running $1.sp"
  ngspice -b "$root/bench/channel/$1.sp" > "$1.log" 2>&1 || { tail -20 "$1.log" >&2; exit 1; }
  if grep -q -i -E "error|abort|too small|singular|failed" "$1.log"; then
    echo "channel: $1.sp did not finish cleanly, see $run/$1.log" >&2
    grep -i -E "error|abort|too small|singular|failed" "$1.log" | head >&2
    exit 1
  fi
}

simulate s21
simulate pulse

# Hold the losses at 4 GHz to their design values
status=0
for item in "loss6_db 6.0 0.3" "loss18_db 18.0 0.5"; do
  read -r name target spread <<< "$item"
  value=$(awk -v name="$name" '$1 == name && $2 == "=" { print $3 }' s21.log)
  if [ -z "$value" ]; then
    echo "channel: $name missing from s21.log" >&2
    exit 1
  fi
  verdict=$(awk -v v="$value" -v t="$target" -v d="$spread" 'BEGIN { print (v >= t - d && v <= t + d) ? "pass" : "FAIL" }')
  printf '%s = %.3f (%s, %s +- %s)\n' "$name" "$value" "$verdict" "$target" "$spread"
  [ "$verdict" = pass ] || status=1
done

# Build the checks unless they are given
meas=${MEAS_DIR:-$root/build/meas}
check=${CHANNEL_CHECK:-$meas/channel_check}
ladder=$meas/ladder_check
if [ ! -x "$check" ] || [ ! -x "$ladder" ]; then
  echo "channel: building the measurement tools"
  make -C "$root/meas" BUILD="$(dirname "$meas")" > /dev/null
  check=${CHANNEL_CHECK:-$meas/channel_check}
fi

for trace in trace6 trace18; do
  echo "channel: $trace"
  "$check" --s21 "s21_$trace.txt" --pulse "pulse_$trace.txt" | sed "s/^/${trace}_/" || status=1
done

# Hold each ladder to a distributed line with the same Z and Y up to 12 GHz
for item in "trace6 40" "trace18 120"; do
  read -r trace sections <<< "$item"
  echo "channel: $trace ladder against its line"
  "$ladder" --deck "$root/bench/channel/$trace.sp" --section "${trace}_section" --sections "$sections" \
    --up-to 12e9 --max-db 1 --max-deg 15 | sed "s/^/${trace}_/" || status=1
done

if [ $status -eq 0 ]; then echo "channel: pass"; else echo "channel: FAIL"; fi
exit $status
