#!/usr/bin/env bash
# Wire-load multiplier and table inputs on bad cases
set -uo pipefail
cd "$(dirname "$0")/.."
python=${1:-/usr/bin/python3}
out=${2:-build/wire-check}
rm -rf "$out"
mkdir -p "$out/runs"
failed=0

# Expect a command to exit non-zero and to say why
expect_fail() {
  local name=$1 pattern=$2
  shift 2
  echo "wire-check: $name"
  if "$@" > "$out/$name.log" 2>&1; then
    echo "wire-check: $name exited 0" >&2; failed=$((failed + 1)); return
  fi
  grep -q -- "$pattern" "$out/$name.log" || { echo "wire-check: $name did not say '$pattern'" >&2; failed=$((failed + 1)); }
}

# Reject a multiplier that is not a positive number
for value in abc 0 -1 2x; do
  expect_fail "multiplier_$value" "is not a positive number" env WIRE_MULT="$value" bash -c 'source bench/wire.sh'
done
echo "wire-check: multiplier 2"
WIRE_MULT=2 bash -c 'source bench/wire.sh && [ "$wire_mult" = 2 ]' || { echo "wire-check: WIRE_MULT=2 was refused" >&2; failed=$((failed + 1)); }

# List missing records and a record at the wrong multiplier, and exit 1
expect_fail table_no_records "dfe_tt_before_wire1.txt is missing" \
  "$python" tools/wireload_table.py --runs "$out/runs" --out "$out/table.md" --plot "$out/table.png"
printf 'commit = 0\nexit_status = 0\nwire_mult = 3\nmargin98_ps = 60\n' > "$out/runs/dfe_tt_before_wire1.txt"
expect_fail table_wrong_multiplier "ran at wire_mult 3, not 1" \
  "$python" tools/wireload_table.py --runs "$out/runs" --out "$out/table.md" --plot "$out/table.png"

if [ $failed -eq 0 ]; then echo "wire-check: pass"; else echo "wire-check: FAIL ($failed)"; fi
exit $((failed > 0))
