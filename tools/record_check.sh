#!/usr/bin/env bash
# Recorded check run
set -uo pipefail
cd "$(dirname "$0")/.."

name=${1:-}
if [ -z "$name" ] || [ $# -lt 2 ]; then
  echo "usage: tools/record_check.sh NAME COMMAND [ARGUMENT...]" >&2; exit 2
fi
shift
[[ $name =~ ^[A-Za-z0-9_.-]+$ ]] || { echo "record: '$name' is not a plain file name" >&2; exit 2; }
out=build/records/$name
record=doc/runs/$name.txt

# Note the commit before the run
commit=$(git rev-parse --short=12 HEAD 2> /dev/null || echo none)
if [ -n "$(git status --porcelain --untracked-files=no -- . ':!doc/runs' 2> /dev/null)" ]; then
  commit="$commit with uncommitted changes"
fi

mkdir -p build/records doc/runs
echo "record: $* into $out.log"
times > "$out.before"
"$@" > "$out.log" 2>&1
status=$?
times > "$out.after"

# Children's user plus system time of this run alone
cpu=$(awk 'function seconds(text, parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
           FNR == 2 { total = seconds($1) + seconds($2); if (FILENAME ~ /after$/) after = total; else before = total }
           END { printf "%.1f", after - before }' "$out.before" "$out.after")

{
  echo "# $name, recorded by tools/record_check.sh"
  echo "commit = $commit"
  echo "command = $*"
  echo "exit_status = $status"
  echo "cpu_s = $cpu"
  grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$out.log" || echo "# no figures printed"
  echo "# log, without the figures"
  grep -v -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$out.log" | tail -200 | sed 's/^/# /'
} | sed "s|$PWD/||g" > "$record"
echo "record: wrote $record (exit status $status, $cpu CPU s)"
exit $status
