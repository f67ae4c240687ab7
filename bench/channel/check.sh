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

# Build the check unless one is given
check=${CHANNEL_CHECK:-$root/build/meas/channel_check}
if [ ! -x "$check" ]; then
  echo "channel: building channel_check"
  make -C "$root/meas" BUILD="$root/build" "$root/build/meas/channel_check" > /dev/null
  check=$root/build/meas/channel_check
fi

for trace in trace6 trace18; do
  echo "channel: $trace"
  "$check" --s21 "s21_$trace.txt" --pulse "pulse_$trace.txt" || status=1
done

if [ $status -eq 0 ]; then echo "channel: pass"; else echo "channel: FAIL"; fi
exit $status
