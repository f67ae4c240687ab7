#!/usr/bin/env bash
# Lane bench readers on good and bad inputs
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/lane-check}
cases=tests/cases/lane
rm -rf "$out"
mkdir -p "$out"
failed=0
source bench/lane/readers.sh

# Expect a command to exit non-zero and to say why
expect_fail() {
  local name=$1 pattern=$2
  shift 2
  echo "lane-check: $name"
  if "$@" > "$out/$name.log" 2>&1; then
    echo "lane-check: $name exited 0" >&2; failed=$((failed + 1)); return
  fi
  grep -q -- "$pattern" "$out/$name.log" || { echo "lane-check: $name did not say '$pattern'" >&2; failed=$((failed + 1)); }
}

# Expect a command to print exactly the given text
expect_output() {
  local name=$1 expected=$2
  shift 2
  echo "lane-check: $name"
  if ! "$@" > "$out/$name.log" 2> "$out/$name.err"; then
    echo "lane-check: $name failed: $(cat "$out/$name.err")" >&2; failed=$((failed + 1)); return
  fi
  [ "$(cat "$out/$name.log")" = "$expected" ] \
    || { echo "lane-check: $name printed '$(cat "$out/$name.log")', expected '$expected'" >&2; failed=$((failed + 1)); }
}

# error threshold of the eye-margin check, refused before any deck runs
for value in 64 2.5 abc; do
  expect_fail "err_threshold_$value" "LANE_ERR_THRESHOLD '$value' is not a code from -63 to 63" \
    env LANE_ERR_THRESHOLD=$value SIGNOFF_CORNER=tt SIGNOFF_VDD=0.7 SIGNOFF_DIR="$out" bash bench/lane/lane.sh
done

# probe phase reader
expect_output probe_good "-0.1583202334" probe_phase "$cases/probe_good.txt"
expect_fail probe_missing "is missing" probe_phase "$out/no_such_probe.txt"
expect_fail probe_no_phase "holds 0 lines of phase_settled_ui" probe_phase "$cases/probe_no_phase.txt"
expect_fail probe_garbled "is '-0.15.8', not a number" probe_phase "$cases/probe_garbled.txt"
expect_fail probe_repeated "holds 2 lines of phase_settled_ui" probe_phase "$cases/probe_repeated.txt"
expect_fail probe_out_of_range "outside -0.5 to 0.5 UI" probe_phase "$cases/probe_out_of_range.txt"

# clock load table of the model's clock decks
expect_output loads_good "$(printf '%s\n' '* clock loads of the lane at tt' 'Cld_ck0 ck0 0 9.0007f' 'Cld_ck90 ck90 0 1.7657f' \
  'Cld_ck180 ck180 0 7.0451f' 'Cld_ck270 ck270 0 1.6559f' 'Cld_ck_err ck_err 0 0.7754f')" \
  bash bench/model/clock_loads.sh tt "$cases/loads_good.txt"
expect_output loads_scaled "$(printf '%s\n' '* clock loads of the lane at ss_hot' 'Cld_ck0 ck0 0 8.0194f' 'Cld_ck90 ck90 0 1.5700f' \
  'Cld_ck180 ck180 0 6.2952f' 'Cld_ck270 ck270 0 1.4721f' 'Cld_ck_err ck_err 0 0.6928f')" \
  bash bench/model/clock_loads.sh ss_hot "$cases/loads_good.txt"
expect_fail loads_missing "load table $out/no_such_table.txt is missing" bash bench/model/clock_loads.sh tt "$out/no_such_table.txt"
expect_fail loads_no_corner "has no single line for corner ss_cold" bash bench/model/clock_loads.sh ss_cold "$cases/loads_good.txt"
expect_fail loads_no_typical "has no single line for corner tt" bash bench/model/clock_loads.sh ss_hot "$cases/loads_no_typical.txt"
expect_fail loads_not_number "has '2.0l51' for tt, which is not a plain number" bash bench/model/clock_loads.sh tt "$cases/loads_not_number.txt"
expect_fail loads_short "values for tt, not 6" bash bench/model/clock_loads.sh tt "$cases/loads_short.txt"

# ck_err skew of the model against the lane's
printf 'ck_err_skew_ps = 2.5\n' > "$out/model_figures.txt"
printf 'err_skew_ps = -1.25\n' > "$out/clock_figures.txt"
expect_output skew_good "$(printf 'model_ck_err_skew_ps = 2.5\nck_err_skew_diff_ps = 3.750')" \
  skew_difference "$out/model_figures.txt" "$out/clock_figures.txt"
expect_fail skew_no_lane "holds 0 lines of err_skew_ps" skew_difference "$out/model_figures.txt" "$out/model_figures.txt"

# decisions of the lane and the model, by sent bit
decisions() { awk -v first="$1" -v last="$2" -v flip="${3:--1}" 'BEGIN {
  print "# sent_bit decision"; for (k = first; k <= last; k++) print k, (int(k * 7 / 3) % 2 != (k == flip)) }'; }
decisions 29 164 > "$out/lane.txt"
decisions 32 167 > "$out/model.txt"
decisions 32 167 100 > "$out/model_flipped.txt"
decisions 60 195 > "$out/model_late.txt"
awk 'NR == 50 { $2 = "x" } { print }' "$out/model.txt" > "$out/model_garbled.txt"
awk 'NR != 50' "$out/model.txt" > "$out/model_gap.txt"
expect_output decisions_equal "$(printf 'decision_bits_compared = 133\ndecision_first_bit = 32\ndecision_last_bit = 164\ndecision_disagreements = 0')" \
  compare_decisions "$out/lane.txt" "$out/model.txt"
expect_output decisions_one_flipped "$(printf 'decision_bits_compared = 133\ndecision_first_bit = 32\ndecision_last_bit = 164\ndecision_disagreements = 1')" \
  compare_decisions "$out/lane.txt" "$out/model_flipped.txt"
expect_fail decisions_short_overlap "share 105 sent bits" compare_decisions "$out/lane.txt" "$out/model_late.txt"
expect_fail decisions_garbled "line 50: 80 x" compare_decisions "$out/lane.txt" "$out/model_garbled.txt"
expect_fail decisions_gap "does not follow bit" compare_decisions "$out/lane.txt" "$out/model_gap.txt"
expect_fail decisions_missing "is missing or empty" compare_decisions "$out/lane.txt" "$out/no_such_decisions.txt"

if [ $failed -eq 0 ]; then echo "lane-check: pass"; else echo "lane-check: FAIL ($failed)"; fi
exit $((failed > 0))
