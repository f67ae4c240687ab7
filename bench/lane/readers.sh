# Lane bench readers

number_pattern='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'

# Print the value of one "name = value" figure in a file, which must hold it exactly once
read_figure() {
  local file=$1 name=$2 count value
  [ -f "$file" ] || { echo "lane: $file is missing, so $name cannot be read" >&2; return 1; }
  count=$(awk -v n="$name" '$1 == n && $2 == "=" { count++ } END { print count + 0 }' "$file")
  [ "$count" = 1 ] || { echo "lane: $file holds $count lines of $name, expected one" >&2; return 1; }
  value=$(awk -v n="$name" '$1 == n && $2 == "=" { print $3 (NF > 3 ? " " $4 : "") }' "$file")
  [[ $value =~ $number_pattern ]] || { echo "lane: $name in $file is '$value', not a number" >&2; return 1; }
  echo "$value"
}

# Print the start phase that phase_settle gave on the probe
probe_phase() {
  local value
  value=$(read_figure "$1" phase_settled_ui) || { echo "lane: the probe measured no start phase" >&2; return 1; }
  awk -v p="$value" 'BEGIN { exit !(p >= -0.5 && p <= 0.5) }' \
    || { echo "lane: the probe phase $value UI is outside -0.5 to 0.5 UI" >&2; return 1; }
  echo "$value"
}

# Print how far the model's ck_err skew is from the lane's
skew_difference() {
  local model lane
  model=$(read_figure "$1" ck_err_skew_ps) || return 1
  lane=$(read_figure "$2" err_skew_ps) || return 1
  echo "model_ck_err_skew_ps = $model"
  awk -v m="$model" -v l="$lane" 'BEGIN { d = m - l; printf "ck_err_skew_diff_ps = %.3f\n", d < 0 ? -d : d }'
}

# Compare the lane's and the model's decisions bit by bit, by the index of the sent bit
# Both files hold "sent_bit decision" lines in order. The lane's window starts on a demux word
# and the model's at the gear change, up to 11 bits apart, so they must share at least 120 bits.
compare_decisions() {
  local lane=$1 model=$2 file problem
  for file in "$lane" "$model"; do
    [ -s "$file" ] || { echo "lane: decision file $file is missing or empty" >&2; return 1; }
    problem=$(awk '/^#/ { next }
         NF != 2 || $1 !~ /^[0-9]+$/ || $2 !~ /^[01]$/ { print "line " NR ": " $0; bad = 1; exit }
         seen && $1 != last + 1 { print "line " NR ": bit " $1 " does not follow bit " last; bad = 1; exit }
         { last = $1; seen = 1 }
         END { if (!bad && !seen) print "no decisions" }' "$file")
    [ -z "$problem" ] || { echo "lane: $file is not a list of sent-bit indices and decisions ($problem)" >&2; return 1; }
  done
  awk -v minimum=120 '
    /^#/ { next }
    FNR == NR { lane[$1] = $2; next }
    $1 in lane { compared++; if (lane[$1] != $2) { differ++; list = list " " $1 } ; if (first == "") first = $1; final = $1 }
    END {
      if (compared < minimum) {
        printf "lane: the lane and model decisions share %d sent bits, fewer than %d\n", compared, minimum > "/dev/stderr"
        exit 1
      }
      printf "decision_bits_compared = %d\ndecision_first_bit = %d\ndecision_last_bit = %d\ndecision_disagreements = %d\n", compared, first, final, differ
      if (differ) printf "lane: the lane and model decide differently at sent bits%s\n", list > "/dev/stderr"
    }' "$lane" "$model"
}
