#!/usr/bin/env bash
# Clock load table reader on good and bad tables
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/loads-check}
cases=tests/cases
rm -rf "$out"
mkdir -p "$out"
failed=0
source bench/clock/loads.sh

# Read the good table at every corner it holds
echo "loads-check: good table"
expected="27.24 2.0207 1.1857 2.0151 1.1859 0.7754"
got=$(clock_loads "$cases/loads_good.txt" tt 2> "$out/good.log")
[ "$got" = "$expected" ] || { echo "loads-check: good table gave '$got' at tt, not '$expected'" >&2; failed=$((failed + 1)); }
for corner in ss_hot ss_cold ff_cold; do
  clock_loads "$cases/loads_good.txt" "$corner" > /dev/null 2>> "$out/good.log" \
    || { echo "loads-check: good table refused $corner" >&2; failed=$((failed + 1)); }
done

# Expect the reader and the clock bench to stop on a table and to say why
# The bench must stop before it writes a deck, so its run folder stays empty.
expect_fail() {
  local name=$1 table=$2 pattern=$3
  echo "loads-check: $name"
  if clock_loads "$table" tt > "$out/$name.log" 2>&1; then
    echo "loads-check: the reader accepted $name" >&2; failed=$((failed + 1)); return
  fi
  grep -q -- "$pattern" "$out/$name.log" \
    || { echo "loads-check: the reader did not say '$pattern' on $name" >&2; failed=$((failed + 1)); }
  mkdir -p "$out/$name.run"
  if SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_DIR="$out/$name.run" SIGNOFF_HEADER=/dev/null SIGNOFF_NETLIST=/dev/null \
       CLOCK_LOADS=table CLOCK_LOAD_TABLE="$table" bash bench/clock/clock.sh > "$out/$name.bench.log" 2>&1; then
    echo "loads-check: the clock bench ran on $name" >&2; failed=$((failed + 1)); return
  fi
  grep -q -- "$pattern" "$out/$name.bench.log" \
    || { echo "loads-check: the clock bench did not say '$pattern' on $name, see $out/$name.bench.log" >&2; failed=$((failed + 1)); }
  [ -z "$(ls -A "$out/$name.run")" ] \
    || { echo "loads-check: the clock bench wrote into its run folder on $name" >&2; failed=$((failed + 1)); }
}

expect_fail missing_file "$cases/loads_absent.txt" "loads_absent.txt is missing"
expect_fail no_corner "$cases/loads_no_corner.txt" "no single line for corner tt"
expect_fail commented_corner "$cases/loads_commented_corner.txt" "no single line for corner tt"
expect_fail repeated_corner "$cases/loads_repeated_corner.txt" "no single line for corner tt"
expect_fail short_line "$cases/loads_short_line.txt" "has 5 values for tt, not 6"
expect_fail extra_value "$cases/loads_extra_value.txt" "has 7 values for tt, not 6"
expect_fail not_number "$cases/loads_not_number.txt" "'1.18x57' for tt, which is not a plain number"
expect_fail negative "$cases/loads_negative.txt" "'-0.7754' for tt, which is not a plain number"
expect_fail exponent "$cases/loads_exponent.txt" "'2.0207e-15' for tt, which is not a plain number"

if [ $failed -eq 0 ]; then echo "loads-check: pass"; else echo "loads-check: FAIL ($failed)"; fi
exit $((failed > 0))
