#!/usr/bin/env bash
# Crossed-corner sweep of the block testbenches
set -uo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
config=bench/crossed/crossed.toml
records=doc/runs/crossed
jobs=${CROSSED_JOBS:-3}
corner_jobs=${CROSSED_CORNER_JOBS:-1}

# List benches and corners of the configuration
section_names() {
  awk -v section="$1" '/^\[\[/ { on = ($0 == section) } on && $1 == "name" { gsub(/"/, "", $3); print $3 }' "$config"
}
corners=$(section_names '[[corner]]')
benches=${CROSSED_BENCHES:-$(section_names '[[bench]]')}
[ -n "$corners" ] && [ -n "$benches" ] || { echo "crossed: no corners or benches in $config" >&2; exit 1; }
mkdir -p "$records" build/crossed

# One bench at every corner, in one sim, since each sim empties the
# bench's folder
run_bench() {
  local bench=$1 corner out status cpu commit figures
  local record=$records/$bench.txt keep=build/crossed/$bench
  rm -rf "$keep"
  mkdir -p "$keep"
  commit=$(git rev-parse --short HEAD)
  [ -z "$(git status --porcelain --untracked-files=no -- analog bench meas)" ] || commit="$commit with uncommitted changes"
  echo "crossed: $bench at every corner, $corner_jobs at once, commit $commit" >&2
  out=$keep/sim.out
  /usr/bin/time -f "%U %S" -o "$keep/sim.time" \
    signoff sim "$config" "$bench" -j "$corner_jobs" > "$out" 2>&1
  status=$?
  cpu=$(awk 'END { printf "%.1f", $1 + $2 }' "$keep/sim.time")
  cp -r "build/signoff/crossed.sim.$bench/spec" "$keep/spec" 2>/dev/null
  {
    echo "# make crossed: bench $bench, schematic, commit $commit"
    echo "# finished $(date -u -r "$keep/sim.time" +%Y-%m-%dT%H:%MZ)"
    echo "command = signoff sim $config $bench -j $corner_jobs"
    echo "exit_status = $status"
    echo "cpu_s = $cpu"
    grep -E '^row ' "$out"
    for corner in $corners; do
      echo
      echo "## $corner: $(awk -v c="$corner" '/^\[\[/ { on = 0 } /^\[\[corner\]\]/ { on = 1 } on && $1 == "name" { hit = ($3 == "\"" c "\"") } on && hit && $1 != "name" && $2 == "=" { key = $1; sub(/^[a-z]+ = /, ""); gsub(/[\"{}]/, ""); printf "%s%s %s", sep, key, $0; sep = ", " }' "$config")"
      figures=$keep/spec/$bench/$corner/command.log
      if grep -q -E "^$bench $corner: the command .* exited" "$out" || [ ! -f "$figures" ] \
        || ! grep -q -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$figures"; then
        echo "corner_status = failed"
        grep -E "^$bench $corner: " "$out" | sed 's/^/# /'
        [ -f "$figures" ] && tail -4 "$figures" | sed 's/^/# /'
      else
        echo "corner_status = ran"
      fi
      [ -f "$figures" ] && grep -E '^[A-Za-z_][A-Za-z0-9_]* = ' "$figures"
    done
    [ "$status" = 0 ] || { echo; echo "# sim output, last lines:"; tail -4 "$out" | sed 's/^/# /'; }
  } > "$record"
  echo "crossed: $bench done, exit $status" >&2
}
export -f run_bench
export config records corners corner_jobs

# Run at most $jobs benches, so at most $jobs ngspice processes, at once
begin=$(date +%s)
printf '%s\n' $benches | xargs -P "$jobs" -I{} bash -c 'run_bench {}'
echo "crossed: sweep took $(( $(date +%s) - begin )) s wall" >&2
awk '$1 == "cpu_s" { total += $3 } END { printf "crossed: %.0f CPU s over every record\n", total }' "$records"/*.txt >&2
