# Clock load table reader
# Source this file, then call clock_loads FILE CORNER. It prints the corner's slicer clock to q
# in ps and the loads of ck0, ck90, ck180, ck270 and ck_err in fF on one line, or says what is
# wrong with the table on stderr and returns 1.
clock_loads() {
  local file=$1 corner=$2 line value
  local -a values

  # find exactly one line of the corner
  [ -f "$file" ] || { echo "clock load table $file is missing, run make clock-loads" >&2; return 1; }
  line=$(awk -v c="$corner" '{ sub(/#.*/, "") } $1 == c { print; found++ } END { exit found != 1 }' "$file") \
    || { echo "clock load table $file has no single line for corner $corner" >&2; return 1; }

  # check the six values
  read -r -a values <<< "$line"
  values=("${values[@]:1}")
  [ ${#values[@]} -eq 6 ] \
    || { echo "clock load table $file has ${#values[@]} values for $corner, not 6" >&2; return 1; }
  for value in "${values[@]}"; do
    [[ $value =~ ^[0-9]+(\.[0-9]+)?$ ]] \
      || { echo "clock load table $file has '$value' for $corner, which is not a plain number" >&2; return 1; }
  done
  echo "${values[*]}"
}
