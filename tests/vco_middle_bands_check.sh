#!/usr/bin/env bash
# Band choice for the middle fine code on good and bad tables
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/vco-middle-bands-check}
rm -rf "$out"
mkdir -p "$out"
failed=0

# Check one choice against its known answer
expect() {
  local name=$1 wanted=$2
  shift 2
  echo "vco-middle-bands-check: $name"
  local got
  got=$(bash bench/vco/middle_bands.sh "$@" 2> "$out/$name.log") \
    || { echo "vco-middle-bands-check: $name refused a good table" >&2; sed 's/^/  /' "$out/$name.log" >&2; failed=$((failed + 1)); return; }
  [ "$got" = "$wanted" ] || { echo "vco-middle-bands-check: $name gave '$got', not '$wanted'" >&2; failed=$((failed + 1)); }
}

# Expect a refusal that says why
expect_fail() {
  local name=$1 pattern=$2
  shift 2
  echo "vco-middle-bands-check: $name"
  if bash bench/vco/middle_bands.sh "$@" > "$out/$name.log" 2>&1; then
    echo "vco-middle-bands-check: $name was accepted" >&2; failed=$((failed + 1)); return
  fi
  grep -q -- "$pattern" "$out/$name.log" || { echo "vco-middle-bands-check: $name failed without '$pattern'" >&2; failed=$((failed + 1)); }
}

# Band centres 3.8, 4.1, 4.39 and 4.6 GHz, and the same ends without the middle code
table=tests/cases/vco_table.txt
grep -v '^[0-9]* 128 ' "$table" > "$out/ends.txt"
expect nearest_4ghz "0 2" "$table" 1
expect nearest_4_3ghz "1 3" "$table" 1 4.3e9
expect ends_only "0 2" "$out/ends.txt" 1
expect reach_two "0 4" "$table" 2 4.4e9
expect clipped_low "0 0" "$table" 0 3.5e9

# Missing, empty and garbled tables, and a bad reach
: > "$out/empty.txt"
printf '0 0 3.6e9\n0 255 4.0e9\n' > "$out/headless.txt"
printf '# ends\nfine_codes 0 128 255\n0 0 3.6e9\n0 255 x\n' > "$out/garbled.txt"
printf 'fine_codes 0 128 255\n0 128 3.8e9\n' > "$out/middle_only.txt"
expect_fail missing "missing or empty" "$out/absent.txt" 1
expect_fail empty "missing or empty" "$out/empty.txt" 1
expect_fail headless "no fine_codes line" "$out/headless.txt" 1
expect_fail garbled "line 4 is not band fine frequency" "$out/garbled.txt" 1
expect_fail middle_only "no band holds both end codes" "$out/middle_only.txt" 1
expect_fail bad_reach "usage" "$table" one

[ "$failed" = 0 ] || { echo "vco-middle-bands-check: $failed failed" >&2; exit 1; }
echo "vco-middle-bands-check: pass"
