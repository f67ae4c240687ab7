# Maximum time step of every deck that runs the ring
# The ring's simulated frequency moves with the maximum step, so the lane deck, its probe and
# the model's clock and band decks must all run at this one step. LANE_MAX_STEP overrides it.
ring_max_step=${LANE_MAX_STEP:-3p}
if ! [[ $ring_max_step =~ ^[0-9]+(\.[0-9]+)?p$ ]] || ! awk -v s="${ring_max_step%p}" 'BEGIN { exit !(s > 0) }'; then
  echo "LANE_MAX_STEP '$ring_max_step' is not a step in ps such as 3p" >&2
  exit 1
fi
ring_max_step_s=$(awk -v s="${ring_max_step%p}" 'BEGIN { printf "%ge-12", s }')
