#!/usr/bin/env bash
# Netlist cells of a deck against small netlists of known shape
set -uo pipefail
cd "$(dirname "$0")/.."
out=${1:-build/deck-cells-check}
cases=tests/cases/characterize
rm -rf "$out"
mkdir -p "$out"
source bench/model/deck_cells.sh
passed=0
failed=0

pass() { echo "deck-cells-check: $1"; passed=$((passed + 1)); }
fail() { echo "deck-cells-check: FAIL $1" >&2; failed=$((failed + 1)); }

# reach buf and inv through it, never amp
echo "deck-cells-check: reading the good netlist"
if deck_cells "$cases/cells_good.sp" "$cases/cells_deck.sp" > "$out/good.txt" 2> "$out/good.err"; then
  cells=$(awk '$1 == ".subckt" { printf "%s ", $2 }' "$out/good.txt")
  [ "$cells" = "inv buf " ] && pass "good netlist gives inv and buf" || fail "good netlist gave '$cells', expected 'inv buf '"
  grep -q '^\.param wide=2$' "$out/good.txt" && pass "the line outside the cells is kept" || fail "the .param line is missing"
  grep -q '^\*' "$out/good.txt" && fail "a comment outside the cells was kept" || pass "comments outside the cells are dropped"
else
  fail "good netlist rejected: $(cat "$out/good.err")"
fi

# a change to a cell out of reach keeps the text, one in reach changes it
deck_cells "$cases/cells_amp_changed.sp" "$cases/cells_deck.sp" > "$out/amp.txt" 2>&1
cmp -s "$out/good.txt" "$out/amp.txt" && pass "a change to amp keeps the text" || fail "a change to amp changed the text"
deck_cells "$cases/cells_inv_changed.sp" "$cases/cells_deck.sp" > "$out/inv.txt" 2>&1
cmp -s "$out/good.txt" "$out/inv.txt" && fail "a change to inv kept the text" || pass "a change to inv changes the text"

# a deck with no instance reaches no cell
deck_cells "$cases/cells_good.sp" "$cases/cells_deck_none.sp" > "$out/none.txt" 2>&1
[ -z "$(grep '^\.subckt' "$out/none.txt")" ] && pass "a deck without instances reaches no cell" || fail "a deck without instances reached a cell"

# Expect a failure that names its reason
expect_fail() {
  local name=$1 pattern=$2
  shift 2
  if deck_cells "$@" > "$out/$name.log" 2>&1; then
    fail "$name was accepted"
  elif grep -q -- "$pattern" "$out/$name.log"; then
    pass "$name rejected ($pattern)"
  else
    fail "$name did not say '$pattern': $(cat "$out/$name.log")"
  fi
}
expect_fail nested "opens inside outer" "$cases/cells_nested.sp" "$cases/cells_deck.sp"
expect_fail unclosed "has no .ends" "$cases/cells_unclosed.sp" "$cases/cells_deck.sp"
expect_fail no_cells "holds no subcircuit" "$cases/cells_none.sp" "$cases/cells_deck.sp"
expect_fail missing_netlist "is missing" "$cases/cells_absent.sp" "$cases/cells_deck.sp"
expect_fail missing_deck "is missing" "$cases/cells_good.sp" "$cases/cells_deck_absent.sp"
expect_fail no_deck "no deck files" "$cases/cells_good.sp"

echo "deck-cells-check: $passed passed, $failed failed"
[ "$passed" = 12 ] && [ "$failed" = 0 ]
