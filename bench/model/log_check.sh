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

# Print why the clock deck's frequency windows fail, and nothing when each state printed a
# frequency and a window that ended inside its state
clock_window_failure() {
  local log=$1 states=$2
  [ -f "$log" ] || { echo "no log $log"; return; }
  awk -v states="$states" '
    $2 == "=" && $1 ~ /^state_(ghz|spare_ps)_[0-9]+$/ { value[$1] = $3 }
    END {
      for (s = 0; s < states; s++) {
        ghz = "state_ghz_" s; spare = "state_spare_ps_" s
        if (!(ghz in value) || !(spare in value)) { print "state " s " printed no frequency or spare time"; exit }
        if (value[ghz] !~ /^[0-9.]+([eE][-+]?[0-9]+)?$/ || value[spare] !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) {
          print "state " s " printed a garbled frequency or spare time"; exit
        }
        if (value[spare] + 0 < 0) { print "the window of state " s " ran " (-value[spare]) " ps into the next state"; exit }
      }
    }' "$log"
}
