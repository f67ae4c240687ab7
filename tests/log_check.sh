#!/usr/bin/env bash
# Characterisation log check against logs of known shape
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
source "$root/bench/model/log_check.sh"
cases=$root/tests/cases/characterize

passed=0
failed=0
for log in "$cases"/good_*.log "$cases"/bad_*.log; do
  name=$(basename "$log" .log)
  reason=$(log_failure "$log")
  case $name in
    good_*)
      if [ -z "$reason" ]; then
        echo "log_check: $name accepted"; passed=$((passed + 1))
      else
        echo "log_check: FAIL $name must be accepted, was rejected: $reason"; failed=$((failed + 1))
      fi ;;
    bad_*)
      if [ -n "$reason" ]; then
        echo "log_check: $name rejected: $reason"; passed=$((passed + 1))
      else
        echo "log_check: FAIL $name must be rejected, was accepted"; failed=$((failed + 1))
      fi ;;
  esac
done

# a missing log is a failure, never a pass
if [ -n "$(log_failure "$cases/no_such.log")" ]; then
  echo "log_check: missing log rejected"; passed=$((passed + 1))
else
  echo "log_check: FAIL a missing log was accepted"; failed=$((failed + 1))
fi

# clock deck windows: a good log, a window into the next state, a missing and a garbled state
check_windows() {
  local name=$1 expected=$2 reason
  reason=$(clock_window_failure "$cases/$name.log" 2)
  if [ -z "$expected" ] && [ -z "$reason" ]; then
    echo "log_check: $name accepted"; passed=$((passed + 1))
  elif [ -n "$expected" ] && [[ $reason == *"$expected"* ]]; then
    echo "log_check: $name rejected: $reason"; passed=$((passed + 1))
  else
    echo "log_check: FAIL $name gave '$reason', expected '${expected:-acceptance}'"; failed=$((failed + 1))
  fi
}
check_windows clock_windows_good ""
check_windows clock_windows_overrun "state 1 ran 21.5 ps into the next state"
check_windows clock_windows_missing "state 1 printed no frequency"
check_windows clock_windows_garbled "state 1 printed a garbled frequency"
check_windows no_such "no log"

echo "log_check: $passed passed, $failed failed"
[ "$passed" -ge 15 ] && [ "$failed" = 0 ]
