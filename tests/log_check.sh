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

echo "log_check: $passed passed, $failed failed"
[ "$passed" -ge 10 ] && [ "$failed" = 0 ]
