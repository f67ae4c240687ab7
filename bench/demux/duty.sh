#!/usr/bin/env bash
# Demux testbench at a clock duty
set -uo pipefail
cd "$(dirname "$0")/../.."

duty=${DEMUX_DUTY:-50}
: "${SIGNOFF_DIR:?run through signoff sim}"
[[ $duty =~ ^[0-9]+(\.[0-9]+)?$ ]] || { echo "demux: DEMUX_DUTY '$duty' is not a number" >&2; exit 1; }

# Write the deck for this duty into the run folder
deck=$SIGNOFF_DIR/demux_duty.sp
echo "demux: deck at $duty% duty" >&2
python3 bench/blocks/demux_deck.py --duty "$duty" "$deck" || exit 1

# Run it as the crossed-corner testbenches run
exec bash bench/crossed/block.sh "$deck"
