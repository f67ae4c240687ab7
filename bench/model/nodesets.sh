# Nodesets from a printed operating point

# Print a .nodeset line for every node voltage in the output of ngspice's "print all"
# after an op, one "name = value" line each. Branch currents and the internal nodes of
# devices (names with #) take no nodeset. A line of another shape, a value that is not a
# number, a repeated node or a file with no node fails.
op_nodesets() {
  local file=$1
  [ -f "$file" ] || { echo "op_nodesets: operating point $file is missing" >&2; return 1; }
  awk '
    function fail(message) { print "op_nodesets: " message > "/dev/stderr"; bad = 1; exit 1 }
    /^[ \t]*$/ { next }
    NF != 3 || $2 != "=" { fail("line " FNR " is not name = value: " $0) }
    $3 !~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/ { fail("line " FNR " holds " $3 ", not a number") }
    $1 ~ /#/ { next }
    $1 in seen { fail("node " $1 " is printed twice") }
    { seen[$1] = 1; nodes++; printf ".nodeset v(%s)=%s\n", $1, $3 }
    END {
      if (bad) exit 1
      if (nodes == 0) { print "op_nodesets: " FILENAME " holds no node voltage" > "/dev/stderr"; exit 1 }
    }' "$file"
}
