# Wire-load multiplier of the summer and DT feedback nets, for the benches that source it
# The product netlist carries twice 0.15 fF on those nets (wfb = 2 in analog/rx_lane.sp).
# WIRE_MULT scans the estimate at 1 or 3 times; a bench passes it to its decks as wfb.
wire_mult=${WIRE_MULT:-2}
if ! [[ $wire_mult =~ ^[0-9]+(\.[0-9]+)?$ ]] || ! awk -v w="$wire_mult" 'BEGIN { exit !(w > 0) }'; then
  echo "WIRE_MULT '$wire_mult' is not a positive number" >&2
  exit 1
fi
