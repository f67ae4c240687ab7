#!/usr/bin/env bash
# Recorded demux runs at two clock duties and the locked corners
set -uo pipefail
cd "$(dirname "$0")/../.."

label=${1:-}
[[ $label =~ ^[A-Za-z0-9_]*$ ]] || { echo "demux: label '$label' is not a plain name" >&2; exit 2; }
config=bench/demux/demux.toml
duties=${DEMUX_DUTIES:-50 67.5}
corners=${DEMUX_CORNERS:-tt ss_hot ss_cold ff_cold}
jobs=${DEMUX_JOBS:-2}

# Note the commit before any run
commit=$(git rev-parse --short=12 HEAD 2> /dev/null || echo none)
if [ -n "$(git status --porcelain --untracked-files=no -- . ':!doc/runs' 2> /dev/null)" ]; then
  commit="$commit with uncommitted changes"
fi
export config label commit
mkdir -p build/demux doc/runs

# One recorded run of one duty and corner
run_one() {
  local duty=$1 corner=$2 name out record status cpu log
  name=demux_${corner}_duty${duty/./p}${label:+_$label}
  out=build/demux/$name
  record=doc/runs/$name.txt
  rm -rf "$out"
  mkdir -p "$out"
  echo "demux: $corner at $duty% duty into $out"
  times > "$out.before"
  DEMUX_DUTY=$duty signoff sim "$config" demux --corner "$corner" --out "$out" > "$out.signoff" 2>&1
  status=$?
  times > "$out.after"

  # Children's user plus system time of this run alone
  cpu=$(awk 'function seconds(text, parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
             FNR == 2 { total = seconds($1) + seconds($2); if (FILENAME ~ /after$/) after = total; else before = total }
             END { printf "%.1f", after - before }' "$out.before" "$out.after")

  log=$out/spec/demux/$corner/command.log
  {
    echo "# demux at $corner, $duty% clock duty, on the schematic, recorded by bench/demux/sweep.sh"
    echo "commit = $commit"
    [ -n "$label" ] && echo "label = $label"
    echo "command = DEMUX_DUTY=$duty signoff sim $config demux --corner $corner --out $out"
    echo "exit_status = $status"
    echo "cpu_s = $cpu"
    if [ -f "$log" ] && grep -q -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$log"; then
      grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$log"
    else
      echo "# no figures printed"
    fi
    echo "# signoff sim output"
    sed 's/^/# /' "$out.signoff"
    if [ -f "$log" ] && [ "$status" != 0 ]; then
      echo "# last lines of the bench log"
      grep -v -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$log" | tail -8 | sed 's/^/# /'
    fi
  } | sed "s|$PWD/||g" > "$record"
  echo "demux: wrote $record (exit status $status, $cpu CPU s)"
}
export -f run_one

# Run every duty and corner, at most $jobs at once
for duty in $duties; do
  for corner in $corners; do
    echo "$duty $corner"
  done
done | xargs -P "$jobs" -L 1 bash -c 'run_one "$0" "$1"'

# Fail unless every run exited 0
failed=0
for duty in $duties; do
  for corner in $corners; do
    record=doc/runs/demux_${corner}_duty${duty/./p}${label:+_$label}.txt
    grep -q '^exit_status = 0$' "$record" 2> /dev/null || { echo "demux: $record did not pass"; failed=1; }
  done
done
exit $failed
