#!/usr/bin/env bash
# Lane bench: codes from the closed loop, then PRBS7 through the channel into the transistor lane
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
vdd=${SIGNOFF_VDD:?}
run=${SIGNOFF_DIR:?}
meas=$root/build/meas
channel=${LANE_CHANNEL:-18}
case $channel in
  18 | 6) ;;
  *) echo "lane: LANE_CHANNEL '$channel' is not 18 or 6" >&2; exit 1 ;;
esac
LANE_SAVE=${LANE_SAVE:-}
seed=${LANE_SEED:-alder}
source "$root/bench/wire.sh"
source "$root/bench/ring_step.sh"
source "$root/bench/lane/readers.sh"

# bit plan
# The lane starts at the phase that the probe below finds, and the phase settled by bit 12 at
# every corner, the first bit that a mean of four transitions can judge. That bit reaches the
# summer 5 UI after it is sent, so 20 bits on the 18 dB channel end the acquisition gear three
# bits after it. The 6 dB channel keeps 64 bits, because there the acquisition gear dithers by
# about the 0.05 UI tolerance.
ui=125e-12
default_preamble=20
[ "$channel" = 18 ] || default_preamble=64
preamble=${LANE_PREAMBLE:-$default_preamble}
[[ $preamble =~ ^[0-9]+$ ]] && [ "$preamble" -ge 16 ] || { echo "lane: LANE_PREAMBLE '$preamble' is not a bit count of 16 or more" >&2; exit 1; }
compared=136
total=$((preamble + compared + 16))
if [ -n "${LANE_ERR_THRESHOLD:-}" ]; then
  [[ $LANE_ERR_THRESHOLD =~ ^-?[0-9]+$ ]] && [ "$LANE_ERR_THRESHOLD" -ge -63 ] && [ "$LANE_ERR_THRESHOLD" -le 63 ] \
    || { echo "lane: LANE_ERR_THRESHOLD '$LANE_ERR_THRESHOLD' is not a code from -63 to 63" >&2; exit 1; }
  [ -x "$meas/err_hits" ] || { echo "lane: $meas/err_hits is missing, run make first" >&2; exit 1; }
fi
# The ring is enabled at 0.05 ns and the source starts 0.18 ns later, so that little time is
# simulated before the ring runs.
start=0.23e-9

for tool in lane_codes prbs_pwl bit_check eye energy wave_stats votes mismatch_params phase_settle; do
  [ -x "$meas/$tool" ] || { echo "lane: $meas/$tool is missing, run make first" >&2; exit 1; }
done
model=$root/build/model/link_model
[ -x "$model" ] || { echo "lane: $model is missing, run make first" >&2; exit 1; }

# Train the codes on the model of this corner and channel; a codes file given in LANE_CODES overrides them
# The model always reads the 18 dB front end, so the 6 dB one is characterised beside it.
echo "lane: training the codes on the model at $corner, ${channel} dB channel" >&2
channels=18
[ "$channel" = 18 ] || channels="18 $channel"
CHARACTERIZE_CHANNELS=$channels MODEL_CODES_CHANNEL=$channel MODEL_SEED=$seed bash "$root/bench/model/model.sh" codes > "$run/model.txt" \
  || { echo "lane: the closed loop found no codes" >&2; exit 1; }
cat "$run/model.txt"
if [ -n "${LANE_CODES:-}" ]; then
  codes=$LANE_CODES
  [ -f "$codes" ] || { echo "lane: codes file $codes is missing" >&2; exit 1; }
  echo "lane: codes from $codes, not from the closed loop" >&2
  echo "lane_codes_from_model = 0"
else
  codes=$run/codes_$corner.txt
  [ -f "$codes" ] || { echo "lane: the closed loop wrote no codes" >&2; exit 1; }
  grep -q "^# Found by the logic on the link model, ${channel} dB channel" "$codes" \
    || { echo "lane: the codes in $codes were not trained on the ${channel} dB channel" >&2; exit 1; }
  echo "lane_codes_from_model = 1"
fi
# A code in LANE_ERR_THRESHOLD replaces the trained error threshold, for the eye-margin check
if [ -n "${LANE_ERR_THRESHOLD:-}" ]; then
  awk -v code="$LANE_ERR_THRESHOLD" '$1 == "err_threshold" { print $1, code; found = 1; next } { print }
    END { if (!found) exit 1 }' "$codes" > "$run/codes_err_threshold.txt" \
    || { echo "lane: no err_threshold in $codes" >&2; exit 1; }
  codes=$run/codes_err_threshold.txt
  echo "lane_err_threshold = $LANE_ERR_THRESHOLD"
fi
echo "lane_channel_db = $channel"
echo "lane_preamble_bits = $preamble"
cd "$run"
echo "lane: corner $corner, channel ${channel} dB, codes $(basename "$codes"), mismatch seed $seed, maximum step $ring_max_step, wire-load multiplier $wire_mult" >&2
echo "wire_mult = $wire_mult"

# code sources, read strictly
"$meas/lane_codes" --codes "$codes" --out codes.spice > codes.txt || { echo "lane: bad code file $codes" >&2; exit 1; }
cat codes.txt

# input-pair offsets of the mismatch seed, by lane instance
"$meas/mismatch_params" --table "$root/bench/mismatch/offsets.txt" --seed "$seed" \
  --instances xctle,xsum,xdt,xiir,xse,xso,xsx,xsy,xerr > mismatch.param || { echo "lane: no offsets for seed $seed" >&2; exit 1; }
[ "$(grep -c '^\.param dvt_' mismatch.param)" = 9 ] || { echo "lane: expected 9 offsets in mismatch.param" >&2; exit 1; }
echo "lane_mismatch_seed = $(awk -v s="$seed" '$2 == s { print $1 }' "$root/bench/mismatch/offsets.txt")"

# waveforms of the full run, each read by a measurement below
vectors="v(pad_p) v(pad_n) v(xlane.sum_p) v(xlane.sum_n) v(xlane.ck0) v(xlane.ck180)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(clk1g)
+ v(xlane.up0) v(xlane.dn0) v(xlane.up1) v(xlane.dn1) i(vdd_ip) v(xlane.xctle.sp) v(xlane.xctle.sn) v(xlane.xsum.tail)
+ v(xlane.ck90) v(xlane.ck270) v(xlane.ck_err)"
probe_vectors="v(xlane.sum_p) v(xlane.sum_n) v(xlane.ck90) v(xlane.ck270)"

# Write a lane deck: file, source, stop time, waveform file, gear change time, vectors, lane netlist
write_deck() {
cat > "$1" <<DECK
* rx lane with PRBS7 through the ${channel} dB channel
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $7
.include $root/bench/channel/link.sp
.include $2
.include codes.spice
.include mismatch.param
.param wfb=$wire_mult

* supplies
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f

* next-stage load on every output, as the logic's flop inputs and wire
$(for i in $(seq 0 15); do echo "Cld$i dout$i 0 1f"; done)
Clderr errq 0 1f
Cldclk1g clk1g 0 2f
Cldclk500 clk500 0 2f

* far end
Rtx_p tx_p src_p 50
Rtx_n tx_n src_n 50
Xlink src_p src_n pad_p pad_n link${channel}

* reference clock
Vref refsrc 0 PULSE(0 {vdd} 0.5n 30p 30p 1.97n 4n)
Rref refsrc refclk 50

* sequencing levels from the bench
Vcal cal 0 0
Vchg chg 0 0
Ven en 0 PWL(0 0 0.03n 0 0.05n {vdd})
Vgear gear 0 PWL(0 {vdd} $5 {vdd} $(awk -v t=$5 'BEGIN { printf "%.4e", t + 20e-12 }') 0)

Xlane pad_p pad_n iref refclk cal chg en gear 0
+ dw0 dw1 dw2 dw3 dw4 dw5 dsgn
+ iw0 iw1 iw2 iw3 iw4 iw5 isgn it0 it1 it2 it3
+ et0 et1 et2 et3 et4 et5 ot0 ot1 ot2 ot3 ot4 ot5
+ xt0 xt1 xt2 xt3 xt4 xt5 yt0 yt1 yt2 yt3 yt4 yt5
+ h0 h1 h2 h3 h4 h5 h6
+ b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq clk1g clk500
+ vdd 0 rx_lane
+ dvt_xctle={dvt_xctle} dvt_xsum={dvt_xsum} dvt_xdt={dvt_xdt} dvt_xiir={dvt_xiir}
+ dvt_xse={dvt_xse} dvt_xso={dvt_xso} dvt_xsx={dvt_xsx} dvt_xsy={dvt_xsy} dvt_xerr={dvt_xerr} wfb={wfb}

* Skip gmin stepping, which never converges here and costs minutes before source stepping
* does. Every node also carries 1 Gohm to ground, because floating nodes inside off stacks
* collapsed the time step. KLU solves the same time points as Sparse 1.3 in less CPU.
.options method=gear reltol=1e-3 gminsteps=0 rshunt=1e9
.options klu
.control
set num_threads=1
save $6 $LANE_SAVE
tran 1p $3 0 ${ring_max_step_s}
rusage
set wr_singlescale
set wr_vecnames
wrdata $4 $6 $LANE_SAVE
.endc
.end
DECK
}

# CPU seconds of the children between two saved times
cpu_between() {
  awk 'function seconds(text, parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
       FNR == 2 { total = seconds($1) + seconds($2); if (FILENAME == ARGV[2]) after = total; else before = total }
       END { printf "%.1f", after - before }' "$1" "$2"
}

# With KLU the operating point's first Newton step can report a singular matrix that the
# source stepping after it resolves. Such a warning passes, and any other fails the run.
check_log() {
  local log=$1 wave=$2 stop
  if grep -q -i -E "aborted|timestep too small|error" "$log" ||
    ! awk '/singular matrix/ { open = 1 } tolower($0) ~ /(gmin|source) stepping completed/ { open = 0 }
           /Initial Transient Solution/ && open { exit 1 } END { if (open) exit 1 }' "$log"; then
    echo "lane: ngspice reported a failure in $log" >&2; grep -i -E "aborted|too small|singular|error" "$log" | head >&2
    # name the stop on a line of its own, since the solver's line is long
    stop=$(grep -o -E "Timestep too small; time = [0-9.eE+-]+" "$log" | head -1 | awk '{ print $NF }')
    [ -z "$stop" ] || echo "lane: the transient stopped at $stop s, $(grep -o -E 'trouble with node "[^"]*"' "$log" | head -1)" >&2
    exit 1
  fi
  [ -s "$wave" ] || { echo "lane: no waveform written to $wave" >&2; exit 1; }
}

# Probe the start phase
# The lane starts from an arbitrary phase between the ring and the data, set by the channel's
# delay and the ring's start-up (0.4 UI at ss_hot, which the acquisition gear had not pulled in
# after 200 bits). The lock itself is the closed loop's to show, so a short deck of the lane
# and the same source measures the phase of the first transitions, and the source is moved by it.
# Stop 17 bits after the window opens, which takes in the six transitions of PRBS7 bits 5 to 14.
probe_stop=$(awk -v s=$start -v u=$ui 'BEGIN { printf "%.4e", s + 0.5e-9 + 17 * u }')
"$meas/prbs_pwl" --pattern prbs7 --bits $total --rate 8e9 --edge 25e-12 --swing 0.8 \
  --delay $start --names vtx_p,vtx_n --nodes tx_p,tx_n --out probe_source.spice --bits-out probe_sent.txt > probe_pwl.log 2>&1 \
  || { cat probe_pwl.log >&2; exit 1; }

# The probe holds the demux and the divider as their loads on the clocks (bench/blocks/clock_loads.sp
# at tt, as in the model's clock deck), with the error clock off. They drive nothing that sets the
# phase between the ring and the data, and they are 1,071 of the lane's 2,658 transistors.
awk '/^X(dmx|div) / { skip = 1; removed++; next }
     skip && /^\+/ { next }
     { skip = 0 }
     /^\.ends rx_lane/ {
       print "* probe only: demux and divider clock loads, error clock held off"
       print "Vprobe_en_err en_err vss 0"
       print "Cprobe_ck0 ck0 vss 6.98f"
       print "Cprobe_ck90 ck90 vss 0.58f"
       print "Cprobe_ck180 ck180 vss 5.03f"
       print "Cprobe_ck270 ck270 vss 0.47f"
     }
     { print }
     END { if (removed != 2) exit 1 }' "$root/analog/rx_lane.sp" > probe_lane.sp \
  || { echo "lane: analog/rx_lane.sp has no single Xdmx and Xdiv to take out of the probe" >&2; exit 1; }
write_deck probe.sp probe_source.spice "$probe_stop" probe.txt "$probe_stop" "$probe_vectors" probe_lane.sp
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
echo "lane: probing the start phase to $probe_stop s" >&2
times > probe_times_before.txt
ngspice -b probe.sp > probe.log 2>&1 || { echo "lane: ngspice failed on the probe" >&2; tail -30 probe.log >&2; exit 1; }
times > probe_times_after.txt
check_log probe.log probe.txt
"$meas/phase_settle" --wave probe.txt --pos 'v(xlane.sum_p)' --neg 'v(xlane.sum_n)' --edge-clocks 'v(xlane.ck90),v(xlane.ck270)' \
  --bits probe_sent.txt --start $start --ui $ui --from "$(awk -v s=$start 'BEGIN { printf "%.4e", s + 0.5e-9 }')" --to "$probe_stop" \
  --gear "$(awk -v s=$start 'BEGIN { printf "%.4e", s + 0.501e-9 }')" --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" \
  --average 2 --tolerance 0.05 --trace-out probe_phase.txt > probe_figures.txt 2> probe_phase.log || true
probe_phase=$(probe_phase probe_figures.txt) || { cat probe_phase.log >&2; exit 1; }
echo "lane_probe_phase_ui = $probe_phase"
echo "lane_probe_transitions = $(grep -c -v '^#' probe_phase.txt)"
echo "lane_probe_cpu_s = $(cpu_between probe_times_before.txt probe_times_after.txt)"
# A positive phase is a transition later than the clock, so the source moves earlier by it
start=$(awk -v s=$start -v p=$probe_phase -v u=$ui 'BEGIN { printf "%.4e", s - p * u }')
echo "lane_source_start_s = $start"

# source pattern
"$meas/prbs_pwl" --pattern prbs7 --bits $total --rate 8e9 --edge 25e-12 --swing 0.8 \
  --delay $start --names vtx_p,vtx_n --nodes tx_p,tx_n --out source.spice --bits-out sent.txt > pwl.log 2>&1 || { cat pwl.log >&2; exit 1; }
cmp -s sent.txt probe_sent.txt || { echo "lane: the probe sent other bits than the run" >&2; exit 1; }

# times
t_gear=$(awk -v s=$start -v p=$preamble -v u=$ui 'BEGIN { printf "%.4e", s + p * u }')
t_cmp=$(awk -v s=$start -v p=$preamble -v u=$ui 'BEGIN { printf "%.4e", s + p * u + 1.5e-9 }')
t_stop=$(awk -v s=$start -v n=$((preamble + compared)) -v u=$ui 'BEGIN { printf "%.4e", s + n * u + 1.5e-9 }')
simulated=$(awk -v s=$start -v t=$t_stop -v u=$ui 'BEGIN { printf "%d", (t - s) / u + 1e-6 }')

# The eye takes the compared bits out of this window, which must hold them once. The
# summer sees a bit about 0.7 ns after the source sends it, and the demux about 2 ns
# later still, so the window opens 1 ns before the gear change.
t_eye_from=$(awk -v t=$t_gear 'BEGIN { printf "%.4e", t - 1e-9 }')
t_eye_to=$(awk -v t=$t_stop -v u=$ui 'BEGIN { printf "%.4e", t - 2 * u }')

write_deck lane.sp source.spice "$t_stop" lane.txt "$t_gear" "$vectors" "$root/analog/rx_lane.sp"

# simulate
echo "lane: simulating to $t_stop s" >&2
times > times_before.txt
ngspice -b lane.sp > ngspice.log 2>&1 || { echo "lane: ngspice failed" >&2; tail -30 ngspice.log >&2; exit 1; }
times > times_after.txt
check_log ngspice.log lane.txt
# An ngspice built without KLU ignores the option and runs Sparse 1.3, slower than the budget
if grep -q "Using KLU as Direct Linear Solver" ngspice.log; then
  echo "lane_solver_klu = 1"
else
  echo "lane: note: ngspice ran without KLU, so lane_cpu_s is not that of the budget" >&2
  echo "lane_solver_klu = 0"
fi
# ngspice's analysis time is elapsed time, so CPU time comes from the shell
analysis=$(awk '/Total analysis time/ { value = $NF } END { print value }' ngspice.log)
cpu=$(cpu_between times_before.txt times_after.txt)
echo "lane: simulated $simulated of the $total bits in the source" >&2
echo "lane_bits_simulated = $simulated"
echo "lane_cpu_s = $cpu"
[ -n "$analysis" ] && echo "lane_analysis_s = $analysis"

# measure
"$meas/bit_check" --wave lane.txt --clock 'v(clk1g)' --bus 'v(dout' --from "$t_cmp" --bits sent.txt --pattern prbs7 \
  --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" --decisions-out lane_decisions.txt > bits.txt
cat bits.txt
first_bit=$(awk '$1 == "align_offset" { print $3 }' bits.txt)
compared_bits=$(awk '$1 == "bits" { print $3 }' bits.txt)
[ -n "$first_bit" ] && [ -n "$compared_bits" ] || { echo "lane: bit_check gave no alignment" >&2; exit 1; }

# eye over the compared bits
"$meas/eye" --wave lane.txt --pos 'v(xlane.sum_p)' --neg 'v(xlane.sum_n)' --clocks 'v(xlane.ck0),v(xlane.ck180)' \
  --vth "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" --from "$t_eye_from" --to "$t_eye_to" --bits sent.txt --ui $ui \
  --pattern prbs7 --first-bit "$first_bit" --count "$compared_bits" --plot-data eye.txt > eye_figures.txt
cat eye_figures.txt
"$meas/energy" --wave lane.txt --current 'i(vdd_ip)' --vdd "$vdd" --rate 8e9 --from "$t_cmp" --to "$t_stop"
"$meas/wave_stats" --wave lane.txt --col 'v(pad_p)' --minus 'v(pad_n)' --from "$start" --to "$t_gear" --scale 1000 --name pad_diff_preamble_mv
"$meas/wave_stats" --wave lane.txt --col 'v(xlane.xctle.sp)' --from "$start" --to "$t_stop" --name ctle_tail_p_v
"$meas/wave_stats" --wave lane.txt --col 'v(xlane.xctle.sn)' --from "$start" --to "$t_stop" --name ctle_tail_n_v
"$meas/wave_stats" --wave lane.txt --col 'v(xlane.xsum.tail)' --from "$start" --to "$t_stop" --name summer_tail_v
"$meas/wave_stats" --wave lane.txt --col 'v(xlane.sum_p)' --from "$t_cmp" --to "$t_stop" --scale 1000 --name sum_p_mv > sum_p.txt
"$meas/wave_stats" --wave lane.txt --col 'v(xlane.sum_n)' --from "$t_cmp" --to "$t_stop" --scale 1000 --name sum_n_mv > sum_n.txt
awk '$1 == "sum_p_mv_mean" { p = $3 } $1 == "sum_n_mv_mean" { n = $3 } END { if (p == "" || n == "") exit 1; printf "summer_cm_mv = %.1f\n", (p + n) / 2 }' sum_p.txt sum_n.txt \
  || { echo "lane: summer common mode not measured" >&2; exit 1; }
"$meas/clock_skew" --wave lane.txt --clocks 'v(xlane.ck0),v(xlane.ck90),v(xlane.ck180),v(xlane.ck270)' --err 'v(xlane.ck_err)' \
  --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" --from "$t_cmp" --to "$t_stop" > clock_figures.txt
cat clock_figures.txt
# compare the ck_err skew of the model's clock deck, on the lane's clock loads, with the lane's
skew_difference "$run/model_params/figures.txt" clock_figures.txt
"$meas/votes" --wave lane.txt --cols 'v(xlane.up0),v(xlane.dn0),v(xlane.up1),v(xlane.dn1)' --from "$t_cmp" --to "$t_stop" --pulse 250e-12 \
  --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')"

# Phase of the edge clocks against the data over the preamble
phase_status=0
"$meas/phase_settle" --wave lane.txt --pos 'v(xlane.sum_p)' --neg 'v(xlane.sum_n)' --edge-clocks 'v(xlane.ck90),v(xlane.ck270)' \
  --bits sent.txt --start $start --ui $ui --from "$(awk -v s=$start 'BEGIN { printf "%.4e", s + 0.5e-9 }')" --to "$t_stop" \
  --gear "$t_gear" --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" --average 4 --tolerance 0.05 \
  --trace-out phase.txt > phase_figures.txt || phase_status=1
cat phase_figures.txt

# model on the same bits and codes, against the lane's eye
lane_eye=$(awk '$1 == "eye_height_mv" { print $3 }' eye_figures.txt)
[ -n "$lane_eye" ] || { echo "lane: no eye height to compare the model with" >&2; exit 1; }
"$model" --params "$run/model_params" --codes "$codes" --offsets "$run/offsets.txt" --channel "$channel" \
  --preamble $preamble --compared $compared --reference-eye-mv "$lane_eye" --decisions-out model_decisions.txt > open_loop.txt 2> open_loop.log \
  || { echo "lane: the open-loop model failed" >&2; tail -3 open_loop.log >&2; exit 1; }
awk '$1 ~ /^(errors|bits|eye_height_mv|eye_width_ui|model_bits_simulated)$/ { print "model_" $0 } $1 == "eye_model_error_pct" { print }' open_loop.txt
grep -q '^eye_model_error_pct = ' open_loop.txt || { echo "lane: the model printed no eye_model_error_pct" >&2; exit 1; }

# Error-slicer hits of each level at the threshold in use. The model's error samples fall on
# other bits of the pattern, so they are not compared here.
if [ -n "${LANE_ERR_THRESHOLD:-}" ]; then
  "$meas/err_hits" --wave lane.txt --clock 'v(clk1g)' --bus 'v(dout' --err 'v(errq)' --from "$t_cmp" \
    --threshold "$(awk -v v=$vdd 'BEGIN { print v / 2 }')" \
    || { echo "lane: err_hits failed, and LANE_SAVE must carry v(errq)" >&2; exit 1; }
fi

# Compare the lane's recovered bits with the model's decisions on the same sent bits. Each side
# aligns its own decisions with the PRBS7 it was sent, so a bit is matched by its sent index.
echo "lane: comparing the lane's decisions with the model's, bit by bit" >&2
compare_decisions lane_decisions.txt model_decisions.txt
# A phase that has not settled by the gear change is a finding, printed as a figure, and the
# compared bits still judge the lane. A measurement that gave no phase at all fails.
if [ "$phase_status" != 0 ]; then
  grep -q '^phase_settled_ui = ' phase_figures.txt || { echo "lane: phase_settle measured no phase" >&2; exit 1; }
  echo "lane: the sampling phase did not settle within 0.05 UI before the end of the $preamble-bit preamble (phase.txt)" >&2
  echo "phase_settled_in_preamble = 0"
else
  echo "phase_settled_in_preamble = 1"
fi
