#!/usr/bin/env bash
# Model bench: parameters from transistor decks, then the closed loop with the Verilated logic
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
run=${SIGNOFF_DIR:?}
loop=$root/build/model/link_loop
seed=${MODEL_SEED:-alder}
source "$root/bench/ring_step.sh"

# The lane bench asks for its codes only: one bring-up from band 0 on the channel in
# MODEL_CODES_CHANNEL, which CHARACTERIZE_CHANNELS must hold
runs=${1:-all}
codes_channel=${MODEL_CODES_CHANNEL:-18}
case $runs in
  all) ;;
  codes) export CHARACTERIZE_CHANNELS=${CHARACTERIZE_CHANNELS:-18} ;;
  *) echo "model: the runs are all or codes, not $runs" >&2; exit 1 ;;
esac
case $codes_channel in
  18 | 6) ;;
  *) echo "model: MODEL_CODES_CHANNEL '$codes_channel' is not 18 or 6" >&2; exit 1 ;;
esac
if [ "$runs" = codes ]; then
  case " $CHARACTERIZE_CHANNELS " in
    *" $codes_channel "*) ;;
    *) echo "model: codes on the $codes_channel dB channel need it in CHARACTERIZE_CHANNELS ($CHARACTERIZE_CHANNELS)" >&2; exit 1 ;;
  esac
fi

[ -x "$loop" ] || { echo "model: $loop is missing, run make first" >&2; exit 1; }

# characterize
MODEL_SEED=$seed bash "$root/bench/model/characterize.sh"

# slicer offsets at the summer output
# Each trip point at zero code is taken less the summer's own offset with cal high, both from
# the lane netlist of this corner and seed, so an offset is the summer signal at which that
# slicer turns. The trim step is the even slicer's (code +31 against 0) and the threshold
# step the error slicer's (code +63 against 0).
echo "model: slicer offsets of the lane netlist at $corner, mismatch seed $seed" >&2
awk -v out="$run/offsets.txt" '
  BEGIN {
    key["trip_even_mv"] = "even_mv"; key["trip_odd_mv"] = "odd_mv"; key["trip_edge90_mv"] = "edge90_mv"
    key["trip_edge270_mv"] = "edge270_mv"; key["trip_err_mv"] = "error_mv"
    step["trim_step_mv"] = 1; step["threshold_step_mv"] = 1
  }
  $2 != "=" || $3 !~ /^[-+0-9.eE]+$/ { next }
  $1 == "trips_summer_offset_mv" { offset = $3; have_offset = 1 }
  $1 in key { trip[key[$1]] = $3; trips++ }
  $1 in step { value[$1] = $3; steps++ }
  END {
    if (!have_offset || trips != 5 || steps != 2) { print "model: the characterisation measured no slicer trip points" > "/dev/stderr"; exit 1 }
    if (value["trim_step_mv"] <= 0 || value["threshold_step_mv"] <= 0) { print "model: a measured step is not positive" > "/dev/stderr"; exit 1 }
    printf "# slicer trip points less the summer offset (%.4f mV), lane netlist with cal high\n", offset > out
    n = split("even_mv odd_mv edge90_mv edge270_mv error_mv", order, " ")
    for (i = 1; i <= n; i++) printf "%s %.4f\n", order[i], trip[order[i]] - offset > out
    printf "trim_step_mv %.4f\nthreshold_step_mv %.4f\n", value["trim_step_mv"], value["threshold_step_mv"] > out
  }
' "$run/model_params/figures.txt"
cat "$run/offsets.txt" >&2
awk '!/^#/ { printf "model_slicer_%s = %s\n", $1, $2 }' "$run/offsets.txt"

# where each parameter comes from, as text lines that signoff reads as no figure
{
  echo "parameter source: front-end pulse, frontend.sp: rx_term, ctle and summer with both taps at zero, PRBS31 transient"
  echo "parameter source: tap responses, taps.sp: summer and both taps, DT and IIR weight 63 transients"
  echo "parameter source: clock to d delay, decision.sp: both data slicers and dfe_sel, 100 mVppd transient"
  echo "parameter source: band table, band.sp: vco, idac, cp, clkbuf and bias, bands 0 and 31 at fine 0, 128 and 255, one transient a fine code"
  echo "parameter source: charge-pump steps, ck_err skew, clock.sp: vco, idac, cp, clkbuf and bias, one transient"
  echo "parameter source: summer offset, trips.sp: lane netlist, cal high, seed $seed, operating point"
  echo "parameter source: slicer offsets, trips.sp: lane netlist, cal high, seed $seed, decision search at code 0 less the summer offset"
  echo "parameter source: trim step, trips.sp: even slicer, decision search at trim codes 0 and +31"
  echo "parameter source: threshold step, trips.sp: error slicer, decision search at threshold codes 0 and +63"
} | tee "$run/param_sources.txt"

# Measure a band's fine curve around a fine code and add it to the VCO table
refine_band() {
  local band=$1 fine=$2 folder=$run/characterize/band_$1
  local fines
  : "${SIGNOFF_VDD:?}"
  fines=$(awk -v f="$fine" 'BEGIN { for (d = -24; d <= 24; d += 24) { c = f + d; if (c < 0) c = 0; if (c > 255) c = 255; if (!(c in seen)) { seen[c] = 1; printf "%d ", c } } }')
  rm -rf "$folder"
  mkdir -p "$folder"
  echo ".include $SIGNOFF_HEADER" > "$folder/header.spice"
  echo ".include $SIGNOFF_NETLIST" > "$folder/cells.spice"
  bash "$root/bench/model/clock_loads.sh" "$corner" > "$folder/loads.spice"
  printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > "$folder/.spiceinit"
  awk -v band="$band" 'BEGIN {
    for (bit = 0; bit < 5; bit++) printf "Vb%d b%d 0 %s\n", bit, bit, (int(band / 2 ^ bit) % 2) ? "{vdd}" : "0"
    for (bit = 0; bit < 8; bit++) printf "Vc%d c%d 0 0\n", bit, bit
  }' > "$folder/codes.spice"
  # one transient a fine code, each measured over four ck0 periods from 1.8 ns
  awk -v fines="$fines" -v vdd="$SIGNOFF_VDD" -v step="$ring_max_step_s" 'BEGIN {
    n = split(fines, code, " ")
    for (s = 1; s <= n; s++) {
      for (bit = 0; bit < 8; bit++) printf "alter vc%d dc = %s\n", bit, (int(code[s] / 2 ^ bit) % 2) ? vdd : 0
      printf "tran 1p 3.2n 0 %s\n", step
      print "let vmid = v(vdd)/2"
      print "meas tran ta when v(ck0)=vmid rise=1 td=1.8n"
      print "meas tran tb when v(ck0)=vmid rise=5 td=1.8n"
      print "let ghz = 4/(tb - ta)/1e9"
      printf "echo \"state_ghz_%d = $&ghz\"\n", s - 1
    }
  }' > "$folder/runs.txt"
  sed -e "/^@RUNS@$/r $folder/runs.txt" -e "/^@RUNS@$/d" "$root/bench/model/band.sp" > "$folder/band.sp"
  echo "model: measuring band $band at fine $fines" >&2
  (cd "$folder" && TIMEFORMAT='%U %S' && { time ngspice -b band.sp > ngspice.log 2>&1; } 2> cpu.txt) ||
    { echo "model: ngspice stopped on the band deck" >&2; tail -5 "$folder/ngspice.log" >&2; exit 1; }
  # A gmin stepping that fails is only a note when source stepping then completes the
  # operating point, as it does for the band deck at ff_cold with the cross-coupled clkbuf stage.
  if grep -v -i -E '(gmin|source) stepping (failed|completed)' "$folder/ngspice.log" \
       | grep -q -i -E "aborted|timestep too small|singular matrix|error|failed" \
     || ! awk 'tolower($0) ~ /stepping failed/ { open = 1 } tolower($0) ~ /stepping completed/ { open = 0 }
               /No\. of Data Rows/ && open { exit 1 } END { if (open) exit 1 }' "$folder/ngspice.log"; then
    echo "model: the band deck failed" >&2; grep -i -E "aborted|too small|singular|error|failed" "$folder/ngspice.log" | head -5 >&2; exit 1
  fi
  local index=0 code ghz
  for code in $fines; do
    ghz=$(awk -v key="state_ghz_$index" '$1 == key && $2 == "=" { print $3 }' "$folder/ngspice.log")
    [[ $ghz =~ ^[0-9.eE+-]+$ ]] || { echo "model: the band deck printed no state_ghz_$index" >&2; exit 1; }
    awk -v b="$band" -v c="$code" -v g="$ghz" 'BEGIN { printf "%d %d %.6e\n", b, c, g * 1e9 }' >> "$run/model_params/vco_table.txt"
    echo "vco_band_${band}_fine_${code}_ghz = $ghz"
    index=$((index + 1))
  done
  echo "model: band $band measured in $(awk '{ printf "%.0f", $1 + $2 }' "$folder/cpu.txt") CPU s" >&2
}

# run the closed loop
# The model honours the logic's IIR hold only where these port lists carry it.
netlist=$SIGNOFF_NETLIST,$root/analog/rx_lane.sp
echo "model: closed loop at $corner" >&2
if [ "$runs" = all ]; then
  "$loop" --params "$run/model_params" --offsets "$run/offsets.txt" --corner "$corner" --runs all --netlist "$netlist" \
    --codes-out "$run/codes_$corner.txt" --trace-out "$run/training_trace.txt"
  exit 0
fi

# For the lane, the band the logic chose is measured and the logic runs again, because
# between the clock deck's bands the table is interpolated, which is 0.3% off at tt and
# the lane's tracking gear holds only about 0.1%.
refined=" "
for pass in 1 2 3; do
  echo "model: pass $pass, bring-up on the $codes_channel dB channel" >&2
  "$loop" --params "$run/model_params" --offsets "$run/offsets.txt" --corner "$corner" --runs codes --netlist "$netlist" \
    --codes-channel "$codes_channel" --codes-out "$run/codes_pass$pass.txt" > "$run/loop_pass$pass.txt"
  band=$(awk '$1 == "band" { print $2 }' "$run/codes_pass$pass.txt")
  fine=$(awk '$1 == "fine" { print $2 }' "$run/codes_pass$pass.txt")
  [[ $band =~ ^[0-9]+$ && $fine =~ ^[0-9]+$ ]] || { echo "model: pass $pass wrote no band and fine code" >&2; exit 1; }
  echo "model: pass $pass found band $band, fine $fine" >&2
  if [[ $refined == *" $band "* ]]; then
    cat "$run/loop_pass$pass.txt"
    cp "$run/codes_pass$pass.txt" "$run/codes_$corner.txt"
    echo "model_passes = $pass"
    exit 0
  fi
  refine_band "$band" "$fine"
  refined="$refined$band "
done
echo "model: the logic chose a band not yet measured in each of 3 passes" >&2
exit 1
