#!/usr/bin/env bash
# Band table deck writer on good and bad inputs
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/band-table-check}
rm -rf "$out"
mkdir -p "$out"
failed=0

# Write the deck at tt and check its steps and band bits
echo "band-table-check: deck at tt"
mkdir -p "$out/good"
if bash bench/model/band_table.sh "$out/good" tt 0.7 > "$out/good.log" 2>&1; then
  # Band 0 holds 0.1 ns and 1.3 periods of 0.42 ns from 1.3 ns, and band 31 follows 0.35 ns later
  expected="1.300000e-09 1.946000e-09 0
2.296000e-09 2.682000e-09 31"
  [ "$(cat "$out/good/steps.txt")" = "$expected" ] \
    || { echo "band-table-check: steps differ from the plan" >&2; failed=$((failed + 1)); }
  for bit in 0 1 2 3 4; do
    grep -q "^Vb$bit b$bit 0 PWL(0 0\$" "$out/good/codes.spice" \
      && grep -A1 "^Vb$bit " "$out/good/codes.spice" | grep -q '^+ 1.946000e-09 0 1.956000e-09 {vdd})$' \
      || { echo "band-table-check: band bit $bit does not rise at the second step" >&2; failed=$((failed + 1)); }
  done
  [ "$(grep -c '^tran ' "$out/good/band_table.sp")" = 3 ] \
    || { echo "band-table-check: the deck does not hold one transient a fine code" >&2; failed=$((failed + 1)); }
  grep -q '^alter vc7 dc = 0.7$' "$out/good/band_table.sp" && grep -q '^alter vc0 dc = 0.7$' "$out/good/band_table.sp" \
    || { echo "band-table-check: the deck never sets fine bits 0 and 7" >&2; failed=$((failed + 1)); }
  grep -q '^tran 1p 2.6820e-09 0 3e-12$' "$out/good/band_table.sp" \
    || { echo "band-table-check: the deck does not run at the 3 ps ring step" >&2; failed=$((failed + 1)); }
else
  echo "band-table-check: the writer refused good inputs" >&2; sed 's/^/  /' "$out/good.log" >&2; failed=$((failed + 1))
fi

# Expect the writer to stop on a bad input and say why
expect_fail() {
  local name=$1 pattern=$2
  shift 2
  echo "band-table-check: $name"
  if bash bench/model/band_table.sh "$@" > "$out/$name.log" 2>&1; then
    echo "band-table-check: the writer accepted $name" >&2; failed=$((failed + 1)); return
  fi
  grep -q -- "$pattern" "$out/$name.log" \
    || { echo "band-table-check: the writer did not say '$pattern' on $name" >&2; failed=$((failed + 1)); }
}

expect_fail no_arguments "usage"
expect_fail missing_folder "is not a folder" "$out/absent" tt 0.7
expect_fail unknown_process "no period plan for process nokit" "$out/good" nokit 0.7
expect_fail garbled_supply "supply '0.7V' is not a number" "$out/good" tt 0.7V

# Take the ring step from LANE_MAX_STEP, and refuse one that is not a step in ps
echo "band-table-check: ring step 3.5p"
mkdir -p "$out/step"
if LANE_MAX_STEP=3.5p bash bench/model/band_table.sh "$out/step" tt 0.7 > "$out/step.log" 2>&1; then
  [ "$(grep -c '^tran 1p 2.6820e-09 0 3.5e-12$' "$out/step/band_table.sp")" = 3 ] \
    || { echo "band-table-check: LANE_MAX_STEP=3.5p did not reach every transient" >&2; failed=$((failed + 1)); }
else
  echo "band-table-check: the writer refused LANE_MAX_STEP=3.5p" >&2; failed=$((failed + 1))
fi
for step in 3 3ps 0p -1p abc; do
  LANE_MAX_STEP=$step expect_fail "ring_step_$step" "LANE_MAX_STEP '$step' is not a step in ps" "$out/good" tt 0.7
done

if [ $failed -eq 0 ]; then echo "band-table-check: pass"; else echo "band-table-check: FAIL ($failed)"; fi
exit $((failed > 0))
