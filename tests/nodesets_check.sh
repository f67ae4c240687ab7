#!/usr/bin/env bash
# Nodesets from printed operating points of known shape
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/nodesets-check}
cases=tests/cases/characterize
rm -rf "$out"
mkdir -p "$out"
source bench/model/nodesets.sh
passed=0
failed=0

pass() { echo "nodesets-check: $1"; passed=$((passed + 1)); }
fail() { echo "nodesets-check: FAIL $1" >&2; failed=$((failed + 1)); }

# four nodes, no branch current and no device node
echo "nodesets-check: reading op_good.txt"
if op_nodesets "$cases/op_good.txt" > "$out/good.txt" 2> "$out/good.err"; then
  expected='.nodeset v(cal)=7.000000e-01
.nodeset v(in_p)=5.031200e-01
.nodeset v(xsum.tail)=1.5e-01
.nodeset v(sum_n)=.4986'
  [ "$(cat "$out/good.txt")" = "$expected" ] && pass "op_good.txt gives four nodesets" \
    || fail "op_good.txt gave: $(tr '\n' ' ' < "$out/good.txt")"
else
  fail "op_good.txt rejected: $(cat "$out/good.err")"
fi

# Expect a failure that names its reason
expect_fail() {
  local name=$1 pattern=$2
  if op_nodesets "$cases/op_$name.txt" > "$out/$name.log" 2>&1; then
    fail "op_$name.txt was accepted"
  elif grep -q -- "$pattern" "$out/$name.log"; then
    pass "op_$name.txt rejected ($pattern)"
  else
    fail "op_$name.txt did not say '$pattern': $(cat "$out/$name.log")"
  fi
}
expect_fail no_equals "is not name = value"
expect_fail not_number "not a number"
expect_fail repeated "printed twice"
expect_fail no_node "holds no node voltage"
expect_fail absent "is missing"

echo "nodesets-check: $passed passed, $failed failed"
[ "$passed" = 6 ] && [ "$failed" = 0 ]
