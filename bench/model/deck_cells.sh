# Netlist cells that a characterisation deck reaches

# Print the part of a netlist that a deck can read: every line outside a subcircuit that
# is not a comment, and every subcircuit that the deck's files or a subcircuit already
# taken name, in netlist order. A name counts wherever it stands as a whole token, case
# folded, so a node that shares a cell's name takes that cell in too and the key only
# errs towards a rerun. Nested subcircuits, an unclosed one and a netlist with none fail.
deck_cells() {
  local netlist=$1 file
  shift
  [ -f "$netlist" ] || { echo "deck_cells: netlist $netlist is missing" >&2; return 1; }
  [ $# -gt 0 ] || { echo "deck_cells: no deck files given" >&2; return 1; }
  for file in "$@"; do
    [ -f "$file" ] || { echo "deck_cells: deck file $file is missing" >&2; return 1; }
  done
  awk '
    function take_tokens(line, into,   count, i, part) {
      line = tolower(line)
      sub(/[ \t][$;].*$/, "", line)
      gsub(/[=(){},"\047]/, " ", line)
      count = split(line, part, /[ \t]+/)
      for (i = 1; i <= count; i++) if (part[i] != "") into[part[i]] = 1
    }
    function fail(message) {
      print "deck_cells: " message > "/dev/stderr"
      bad = 1
      exit 1
    }
    FNR == 1 { file++ }

    # netlist: subcircuits by name, and the lines outside them
    file == 1 {
      word = tolower($1)
      if (word == ".subckt") {
        if (inside != "") fail("subcircuit " $2 " opens inside " inside " at line " FNR)
        if (NF < 2) fail("a .subckt line without a name at line " FNR)
        inside = tolower($2)
        if (inside in text) fail("subcircuit " $2 " is defined twice")
        cells++
        order[cells] = inside
        text[inside] = $0 "\n"
        lines[inside] = 0
        next
      }
      if (word ~ /^\.ends/) {
        if (inside == "") fail(".ends without a subcircuit at line " FNR)
        text[inside] = text[inside] $0 "\n"
        inside = ""
        next
      }
      if (inside != "") {
        text[inside] = text[inside] $0 "\n"
        if ($0 !~ /^[ \t]*\*/) body[inside, ++lines[inside]] = $0
        next
      }
      if ($0 ~ /^[ \t]*(\*|$)/) next
      outside = outside $0 "\n"
      next
    }

    # deck and its input files
    $0 ~ /^[ \t]*\*/ { next }
    { take_tokens($0, named) }

    END {
      if (bad) exit 1
      if (inside != "") fail("subcircuit " inside " has no .ends")
      if (cells == 0) fail("the netlist holds no subcircuit")
      do {
        grew = 0
        for (i = 1; i <= cells; i++) {
          cell = order[i]
          if ((cell in named) && !(cell in taken)) {
            taken[cell] = 1
            grew = 1
            for (k = 1; k <= lines[cell]; k++) take_tokens(body[cell, k], named)
          }
        }
      } while (grew)
      printf "%s", outside
      for (i = 1; i <= cells; i++) if (order[i] in taken) printf "%s", text[order[i]]
    }' "$netlist" "$@"
}
