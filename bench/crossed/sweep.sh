#!/usr/bin/env bash
# Crossed-corner sweep of the block testbenches
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
config=bench/crossed/crossed.toml
records=doc/runs/crossed
jobs=${CROSSED_JOBS:-3}

# List benches and corners of the configuration
section_names() {
  awk -v section="$1" '/^\[\[/ { on = ($0 == section) } on && $1 == "name" { gsub(/"/, "", $3); print $3 }' "$config"
}
corners=$(section_names '[[corner]]')
benches=${CROSSED_BENCHES:-$(section_names '[[bench]]')}
[ -n "$corners" ] && [ -n "$benches" ] || { echo "crossed: no corners or benches in $config" >&2; exit 1; }
mkdir -p "$records" build/crossed

# One bench at every corner in turn, since each sim empties its own folder
run_bench() {
  local bench=$1 corner out status cpu
  local record=$records/$bench.txt keep=build/crossed/$bench
  rm -rf "$keep"
  mkdir -p "$keep"
  {
    echo "# make crossed: bench $bench, schematic"
    echo "# started $(date -u +%Y-%m-%dT%H:%MZ)"
  } > "$record.part"
  for corner in $corners; do
    echo "crossed: $bench at $corner" >&2
    commit=$(git rev-parse --short HEAD)
    [ -z "$(git status --porcelain -- analog bench meas)" ] || commit="$commit with uncommitted changes"
    out=$keep/$corner.out
    /usr/bin/time -f "%U %S" -o "$keep/$corner.time" \
      signoff sim "$config" "$bench" --corner "$corner" -j 1 > "$out" 2>&1
    status=$?
    cpu=$(awk 'END { printf "%.1f", $1 + $2 }' "$keep/$corner.time")
    cp -r "build/signoff/crossed.sim.$bench/spec" "$keep/$corner.spec" 2>/dev/null
    {
      echo
      echo "## $corner: $(awk -v c="$corner" '/^\[\[/ { on = 0 } /^\[\[corner\]\]/ { on = 1 } on && $1 == "name" { hit = ($3 == "\"" c "\"") } on && hit && $1 != "name" && $2 == "=" { key = $1; sub(/^[a-z]+ = /, ""); gsub(/[\"{}]/, ""); printf "%s%s %s", sep, key, $0; sep = ", " }' "$config")"
      echo "commit = $commit"
      echo "command = signoff sim $config $bench --corner $corner -j 1"
      echo "exit_status = $status"
      echo "cpu_s = $cpu"
      if [ -f "$keep/$corner.spec/$bench/$corner/command.log" ]; then
        grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$keep/$corner.spec/$bench/$corner/command.log" || echo "no figures printed"
      else
        echo "no command log"
      fi
      grep -E '^row ' "$out"
      [ "$status" = 0 ] || { echo "# failed, last lines:"; tail -4 "$out" | sed 's/^/# /'; }
    } >> "$record.part"
  done
  mv "$record.part" "$record"
  echo "crossed: $bench done" >&2
}
export -f run_bench
export config records corners

# Run at most $jobs benches, so at most $jobs ngspice processes, at once
begin=$(date +%s)
printf '%s\n' $benches | xargs -P "$jobs" -I{} bash -c 'run_bench {}'
echo "crossed: sweep took $(( $(date +%s) - begin )) s wall" >&2
awk '$1 == "cpu_s" { total += $3 } END { printf "crossed: %.0f CPU s over every record\n", total }' "$records"/*.txt >&2
