#!/usr/bin/env bash
# Recorded bench run
set -uo pipefail
cd "$(dirname "$0")/.."

# A configuration other than signoff/rx_lane.toml runs a bench outside CI
config=signoff/rx_lane.toml
if [ "${1:-}" = --config ]; then
  config=${2:-}
  [ -f "$config" ] || { echo "record: configuration '$config' is missing" >&2; exit 2; }
  shift 2
fi
bench=${1:-}
corner=${2:-}
label=${3:-}
if [ -z "$bench" ] || [ -z "$corner" ] || [ $# -gt 3 ]; then
  echo "usage: tools/record.sh [--config FILE] BENCH CORNER [LABEL]" >&2; exit 2
fi
name=${bench}_${corner}${label:+_$label}
[[ $name =~ ^[A-Za-z0-9_.-]+$ ]] || { echo "record: '$name' is not a plain file name" >&2; exit 2; }
out=build/records/$name
record=doc/runs/$name.txt
command=(signoff sim "$config" "$bench" --corner "$corner")

# Note the commit before the run, because later commits must not be credited with it
commit=$(git rev-parse --short=12 HEAD 2> /dev/null || echo none)
if [ -n "$(git status --porcelain --untracked-files=no -- . ':!doc/runs' 2> /dev/null)" ]; then
  commit="$commit with uncommitted changes"
fi
settings=$(env | grep -E '^(LANE_[A-Z_]+|CLOCK_[A-Z_]+|WIRE_MULT|MODEL_SEED)=' | grep -v '^LANE_CODES=' | sort | tr '\n' ' ' || true)
codes=${LANE_CODES:+$(basename "$LANE_CODES")}

mkdir -p "$out" doc/runs
echo "record: ${command[*]} into $out"
times > "$out.before"
"${command[@]}" --out "$out" > "$out.signoff" 2>&1
status=$?
times > "$out.after"

# Children's user plus system time of this run alone
cpu=$(awk 'function seconds(text, parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
           FNR == 2 { total = seconds($1) + seconds($2); if (FILENAME ~ /after$/) after = total; else before = total }
           END { printf "%.1f", after - before }' "$out.before" "$out.after")

log=$out/spec/$bench/$corner/command.log
{
  echo "# $bench at $corner on the schematic, recorded by tools/record.sh"
  echo "commit = $commit"
  echo "command = ${command[*]} --out $out"
  [ -n "$settings" ] && echo "settings = ${settings% }"
  [ -n "$codes" ] && echo "codes = $codes"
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
echo "record: wrote $record (exit status $status, $cpu CPU s)"
exit $status
