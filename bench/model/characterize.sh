#!/usr/bin/env bash
# Link-model parameters from transistor decks
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim, signoff run or bench/model/model.sh}
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
out=${MODEL_PARAMS:-$run/model_params}
seed=${MODEL_SEED:-alder}
decks=$root/bench/model
source "$root/bench/wire.sh"
source "$root/bench/ring_step.sh"
source "$root/bench/model/log_check.sh"
source "$root/bench/model/deck_cells.sh"

command -v ngspice > /dev/null || { echo "characterize: ngspice is not on the path" >&2; exit 1; }
command -v flock > /dev/null || { echo "characterize: flock is not on the path" >&2; exit 1; }
for tool in prbs_pwl mismatch_params vco_bands; do
  [ -x "$root/build/meas/$tool" ] || { echo "characterize: build/meas/$tool is missing, run make first" >&2; exit 1; }
done
[ -n "${PDK_ROOT:-}" ] || { echo "characterize: PDK_ROOT is not set" >&2; exit 1; }
for file in "$header" "$netlist"; do
  [ -f "$file" ] || { echo "characterize: $file is missing" >&2; exit 1; }
done
rm -rf "$out"
mkdir -p "$out"
echo "characterize: corner $corner into $out" >&2

# one folder a deck
prepare() {
  local folder=$run/characterize/$1
  rm -rf "$folder"
  mkdir -p "$folder"
  printf '.include %s\n.param wfb=%s\n' "$header" "$wire_mult" > "$folder/header.spice"
  echo ".include $netlist" > "$folder/cells.spice"
  printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$folder/.spiceinit"
  echo "$folder"
}

# Key a deck by everything it reads, with the run folder's paths taken out
# The netlist enters by the cells that the deck reaches, so a change to a cell that a deck
# never instantiates (a planted fault in one block, say) keeps that deck's key.
deck_key() {
  local folder=$1 deck=$2 file cells
  cells=$(deck_cells "$netlist" "$deck" "$folder"/*.spice) || return 1
  {
    cat "$deck"
    for file in "$folder"/*.spice "$folder/.spiceinit"; do
      echo "== $(basename "$file")"
      sed -e "s|$header|HEADER|g" -e "s|$netlist|NETLIST|g" "$file"
    done
    echo "== header"; cat "$header"
    echo "== netlist cells"; printf '%s\n' "$cells"
    echo "== channel"; cat "$root/bench/channel/link.sp"
  } | sha256sum | cut -c1-24
}

# The lane bench and the model bench characterise the same corner with the same decks, so
# the first to start a deck runs it and the other waits on its lock and copies the results.
# Only a deck that ngspice ended with status 0 is shared, and its log is checked again here.
shared=$root/build/characterize_shared
mkdir -p "$shared"
started=()
jobs_started=()
start_deck() {
  local folder=$1 deck=$2 key
  key=$(deck_key "$folder" "$deck") || { echo "characterize: no key for $(basename "$folder")" >&2; exit 1; }
  (
    cd "$folder"
    exec 9> "$shared/$key.lock"
    flock 9
    if [ -f "$shared/$key/status.txt" ]; then
      cp -n -r "$shared/$key/." .
      echo "0 0" > cpu.txt
      echo "$key" > shared.txt
      exit 0
    fi
    TIMEFORMAT='%U %S'
    status=0
    { time ngspice -b "$deck" > ngspice.log 2>&1 || status=$?; } 2> cpu.txt
    if [ "$status" = 0 ]; then
      rm -rf "$shared/$key.part"
      cp -r . "$shared/$key.part"
      echo "$status" > "$shared/$key.part/status.txt"
      mv "$shared/$key.part" "$shared/$key"
    fi
    echo "$status" > status.txt
  ) &
  jobs_started+=("$!")
  started+=("$folder")
}

# stop the decks still running once one has failed
# A failed deck (the clock deck at ff_cold collapses its step early) would otherwise leave
# the queue running the other decks for minutes, whose results are thrown away.
stop_on_failure() {
  local folder job
  for folder in "${started[@]}"; do
    [ -f "$folder/status.txt" ] || continue
    if [ "$(cat "$folder/status.txt")" != 0 ] || [ -n "$(log_failure "$folder/ngspice.log")" ]; then
      for job in "${jobs_started[@]}"; do
        pkill -TERM -P "$job" 2> /dev/null || true
        kill "$job" 2> /dev/null || true
      done
      wait || true
      echo "characterize: $(basename "$folder") failed, the other decks were stopped" >&2
      check_deck "$folder" "$(basename "$folder")"
      exit 1
    fi
  done
}

# fail on an aborted run, an ngspice error or a failed measure
check_deck() {
  local folder=$1 name=$2 reason
  shift 2
  if [ "$(cat "$folder/status.txt" 2> /dev/null)" != 0 ]; then
    echo "characterize: ngspice stopped on $name (exit $(cat "$folder/status.txt" 2> /dev/null || echo unknown))" >&2
    tail -5 "$folder/ngspice.log" >&2
    exit 1
  fi
  # A singular first Newton step or a failed gmin stepping passes once a gmin or source
  # stepping completes the operating point after it (bench/model/log_check.sh)
  reason=$(log_failure "$folder/ngspice.log")
  if [ -n "$reason" ]; then
    echo "characterize: $name failed, $reason" >&2
    exit 1
  fi
  for figure in "$@"; do
    grep -q -E "^$figure = " "$folder/ngspice.log" || { echo "characterize: $name printed no $figure" >&2; exit 1; }
  done
  if [ -f "$folder/shared.txt" ]; then
    echo "characterize: $name taken from the run of the same deck in build/characterize_shared/$(cat "$folder/shared.txt")" >&2
  else
    echo "characterize: $name done in $(awk '{ printf "%.0f", $1 + $2 }' "$folder/cpu.txt") CPU s" >&2
  fi
}

# front-end channel, maximum step and PRBS31 excitation, with a fixed seed
# The 18 dB channel takes the lane's 3 ps step. The 6 dB channel keeps 2 ps, because its
# edges hold the step down anyway and 3 ps moved its response 2.5 mV rms from 1 ps at tt.
channel() {
  local step=2e-12
  [ "$1" = 18 ] && step=3e-12
  printf '.include %s\n.subckt channel src_p src_n pad_p pad_n\nXlink src_p src_n pad_p pad_n link%s\n.ends\n.csparam front_end_max_step=%s\n' \
    "$root/bench/channel/link.sp" "$1" "$step" > "$2/channel.spice"
  "$root/build/meas/prbs_pwl" --pattern prbs31 --seed 1234567 --bits 80 --rate 8e9 --edge 25e-12 --swing 0.8 \
    --delay 100e-12 --names vtx_p,vtx_n --nodes tx_p,tx_n --out "$2/source.spice" --bits-out "$2/bits.txt" \
    > "$2/prbs_pwl.log" 2>&1 || { cat "$2/prbs_pwl.log" >&2; exit 1; }
}

# Lane cells of the slicer deck, taken from analog/rx_lane.sp with the wire load of their
# nets, and the lane's pair offsets of the mismatch seed
trips_inputs() {
  "$root/build/meas/mismatch_params" --table "$root/bench/mismatch/offsets.txt" --seed "$seed" \
    --instances xctle,xsum,xdt,xiir,xse,xso,xsx,xsy,xerr > "$1/mismatch.spice" 2> "$1/mismatch.log" \
    || { cat "$1/mismatch.log" >&2; exit 1; }
  [ "$(grep -c '^\.param dvt_' "$1/mismatch.spice")" = 9 ] || { echo "characterize: expected 9 offsets of seed $seed" >&2; exit 1; }
  awk -v keep="xbias xterm xctle xsum xdt xiir xse xsx xso xsy xerr xsel" '
    BEGIN { n = split(keep, names, " "); for (i = 1; i <= n; i++) wanted[names[i]] = 1 }
    tolower($1) == ".subckt" && $2 == "rx_lane" { inside = 1; next }
    tolower($1) ~ /^\.ends/ { inside = 0 }
    !inside { next }
    $1 == "+" { if (taking) { print; for (i = 2; i <= NF; i++) if ($i !~ /=/) used[$i] = 1 } next }
    { taking = 0 }
    tolower($1) in wanted { taking = 1; found++; print; for (i = 2; i <= NF; i++) if ($i !~ /=/) used[$i] = 1; next }
    $1 ~ /^Cw_/ { wires++; wire[wires] = $0; net[wires] = $2 }
    END {
      if (found != 12) { print "characterize: found " found " of the 12 lane cells in rx_lane.sp" > "/dev/stderr"; exit 1 }
      print "* wire load"
      for (i = 1; i <= wires; i++) if (net[i] in used) print wire[i]
    }' "$root/analog/rx_lane.sp" > "$1/lane.spice"
}

# choose the front-end channels
channels=${CHARACTERIZE_CHANNELS:-18 6}
for loss in $channels; do
  case $loss in
    18 | 6) ;;
    *) echo "characterize: CHARACTERIZE_CHANNELS holds $loss, expected 18 and 6 or 18 alone" >&2; exit 1 ;;
  esac
done
case " $channels " in
  *" 18 "*) ;;
  *) echo "characterize: CHARACTERIZE_CHANNELS must hold 18, which the model always reads" >&2; exit 1 ;;
esac
if [ -n "$(printf '%s\n' $channels | sort | uniq -d)" ]; then
  echo "characterize: CHARACTERIZE_CHANNELS names a channel twice" >&2; exit 1
fi
echo "characterize: front end on $(echo $channels | sed 's/ / and /g') dB" >&2

# prepare one folder a deck, longest first
decks_to_run=()
clock=$(prepare clock)
bash "$decks/clock_loads.sh" "$corner" > "$clock/loads.spice"
echo ".csparam ring_max_step=$ring_max_step_s" > "$clock/step.spice"
decks_to_run+=("$clock clock.sp")
taps=$(prepare taps)
decks_to_run+=("$taps taps.sp")
trips=$(prepare trips)
trips_inputs "$trips"
decks_to_run+=("$trips trips.sp")
band=$(prepare band)
bash "$decks/clock_loads.sh" "$corner" > "$band/loads.spice"
bash "$decks/band_table.sh" "$band" "${SIGNOFF_PROCESS:?}" "${SIGNOFF_VDD:?}"
decks_to_run+=("$band $band/band_table.sp")
for loss in $channels; do
  folder=$(prepare "frontend_$loss")
  channel "$loss" "$folder"
  decks_to_run+=("$folder frontend.sp")
done
decision=$(prepare decision)
decks_to_run+=("$decision decision.sp")

# simulate in the background, two decks at a time
running=0
for entry in "${decks_to_run[@]}"; do
  if [ "$running" -ge 2 ]; then
    wait -n || true
    running=$((running - 1))
    stop_on_failure
  fi
  deck=${entry##* }
  [[ $deck == /* ]] || deck=$decks/$deck
  start_deck "${entry%% *}" "$deck"
  running=$((running + 1))
done
while [ "$running" -gt 0 ]; do
  wait -n || true
  running=$((running - 1))
  stop_on_failure
done

# check every deck
check_deck "$clock" "clock path" ck_err_skew_ps
reason=$(clock_window_failure "$clock/ngspice.log" 6)
[ -z "$reason" ] || { echo "characterize: clock path failed, $reason" >&2; exit 1; }
check_deck "$taps" "tap responses" tap_baseline_s d_edge_s dt_full_mv $(for code in $(seq 0 15); do echo "iir_full_mv_t$code"; done)
for loss in $channels; do
  check_deck "$run/characterize/frontend_$loss" "front end on the $loss dB channel" first_bit_s ui_s rest_mv swing_mvpp
done
check_deck "$band" "band table"
check_deck "$decision" "decision delay" clock_to_d_rise_odd_ps clock_to_d_rise_even_ps \
  clock_to_d_fall_even_ps clock_to_d_fall_odd_ps
check_deck "$trips" "slicer trip points" trips_summer_offset_mv trip_even_mv trip_odd_mv trip_edge90_mv \
  trip_edge270_mv trip_err_mv trim_step_mv threshold_step_mv trips_decisions trips_missed_searches
# A search that left its window, or ran no decision, printed a trip point it did not find
awk '$1 == "trips_missed_searches" && $3 != 0 { bad = 1 } $1 == "trips_decisions" && $3 < 7 { bad = 1 } END { exit bad }' \
  "$trips/ngspice.log" || { echo "characterize: the slicer trip-point searches did not all end on a trip point" >&2; exit 1; }

# gather responses and figures
figures() { grep -E '^[a-z0-9_]+ = [-+0-9.eE]+$' "$1/ngspice.log"; }
long=$run/characterize/frontend_18
for loss in $channels; do
  cp "$run/characterize/frontend_$loss/response.txt" "$out/frontend_$loss.txt"
done
cp "$long/bits.txt" "$out/frontend_bits.txt"
cp "$taps/zero.txt" "$taps/dt.txt" "$taps"/iir_t*.txt "$out/"
{
  for loss in $channels; do
    figures "$run/characterize/frontend_$loss" | grep -v -E '^(first_bit_s|ui_s)' | sed "s/^/frontend_${loss}_/"
  done
  figures "$long" | grep -E '^(first_bit_s|ui_s)'
  figures "$taps" | sed 's/^rest_mv/taps_rest_mv/'
  figures "$decision"
  figures "$trips"
  figures "$clock" | grep -v -E '^state_(ghz|spare_ps)_'
} > "$out/figures.txt"

# Band table from the band deck, and charge-pump steps from the clock states
"$root/build/meas/vco_bands" --wave "$band/band_f0.txt,$band/band_f128.txt,$band/band_f255.txt" \
  --clocks 'v(ck0),v(ck90),v(ck180),v(ck270)' --threshold "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
  --steps "$band/steps_f0.txt,$band/steps_f128.txt,$band/steps_f255.txt" --settle 0.1e-9 --fine-codes 0,128,255 \
  --table-out "$out/band_table.txt" --figures no 2> "$band/vco_bands.log" \
  || { cat "$band/vco_bands.log" >&2; echo "characterize: the band table was not measured" >&2; exit 1; }
awk '$1 ~ /^[0-9]+$/ { printf "band_table_%d_%d_ghz = %.6f\n", $1, $2, $3 / 1e9 }' "$out/band_table.txt" >> "$out/figures.txt"
figures "$clock" | awk '
  $1 ~ /^state_ghz_/ { split($1, part, "_"); ghz[part[3]] = $3 }
  END {
    printf "cp_acquisition_up_hz = %.6e\n", (ghz[1] - ghz[0]) * 1e9
    printf "cp_acquisition_down_hz = %.6e\n", (ghz[2] - ghz[0]) * 1e9
    printf "cp_tracking_up_hz = %.6e\n", (ghz[3] - ghz[5]) * 1e9
    printf "cp_tracking_down_hz = %.6e\n", (ghz[4] - ghz[5]) * 1e9
    printf "vco_gear_base_shift_hz = %.6e\n", (ghz[0] - ghz[5]) * 1e9
  }' >> "$out/figures.txt"

# report
cpu=$(cat "$run"/characterize/*/cpu.txt | awk '{ total += $1 + $2 } END { printf "%.1f", total }')
echo "characterize: parameters written, $cpu CPU s in all" >&2
grep -E '^(frontend_(18|6)_swing_mvpp|dt_full_mv|d_edge_s|ck_err_skew_ps|cp_[a-z_]+_hz|band_table_[0-9_]+_ghz|trips_summer_(offset|cm)_mv|trip_[a-z0-9_]+_mv|(trim|threshold)_step_mv|trips_(decisions|unsettled)) = ' \
  "$out/figures.txt"
echo "model_characterize_cpu_s = $cpu"
echo "model_trips_cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' "$trips/cpu.txt")"
echo "model_band_table_cpu_s = $(awk '{ printf "%.1f", $1 + $2 }' "$band/cpu.txt")"
echo "model_characterize_shared_decks = $(find "$run/characterize" -mindepth 2 -maxdepth 2 -name shared.txt | wc -l)"
