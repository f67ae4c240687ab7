#!/usr/bin/env bash
# Input checks of the eye-margin lane script, which stop before any lane deck
set -uo pipefail
cd "$(dirname "$0")/.."
failed=0

# expect: name, exit status wanted (0 or 1), record
expect() {
  local name=$1 want=$2 record=$3 status
  echo "monitor-lane-check: $name"
  MONITOR_LANE_DRY=1 bash tools/monitor_lane.sh tt "$record" > /dev/null 2> build/monitor_lane_check.log
  status=$?
  if [ "$status" -ne "$want" ]; then
    echo "monitor-lane-check: $name exited $status, not $want" >&2; sed 's/^/  /' build/monitor_lane_check.log >&2
    failed=$((failed + 1))
  else
    tail -1 build/monitor_lane_check.log
  fi
}

mkdir -p build
expect "a scan record is read" 0 tests/cases/margin_record.txt
expect "a missing scan record fails" 1 tests/cases/margin_record_missing.txt
expect "a record without the lower edge fails" 1 tests/cases/margin_record_garbled.txt
MONITOR_LANE_RUNS="upper_in outside" expect "an unknown run name fails" 1 tests/cases/margin_record.txt

if [ $failed -eq 0 ]; then echo "monitor-lane-check: pass"; else echo "monitor-lane-check: FAIL ($failed)"; fi
exit $((failed > 0))
