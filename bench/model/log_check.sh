# ngspice log checks of the characterisation decks

# A singular matrix or a failed stepping is resolved by a gmin or source stepping that
# completes after it and before the analysis writes its results
unresolved_singular() {
  ! awk 'tolower($0) ~ /singular matrix|stepping failed/ { open = 1 }
         tolower($0) ~ /(gmin|source) stepping completed/ { open = 0 }
         /No\. of Data Rows/ && open { exit 1 } END { if (open) exit 1 }' "$1"
}

# Print why a deck's log fails, and nothing for a good one
log_failure() {
  local log=$1 line
  [ -f "$log" ] || { echo "no log $log"; return; }
  line=$(grep -v -i -E '(gmin|source) stepping (failed|completed)' "$log" \
    | grep -i -E "aborted|timestep too small|error|failed" | head -1)
  if [ -n "$line" ]; then
    echo "ngspice reported: $line"
  elif unresolved_singular "$log"; then
    echo "a singular matrix or failed stepping that no completed gmin or source stepping resolved"
  fi
}
