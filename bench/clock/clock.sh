#!/usr/bin/env bash
# Clock-path bench: the real clock path into the demux, with the lane's clock loads
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
vdd=${SIGNOFF_VDD:?}
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
meas=$root/build/meas
codes_file=${CLOCK_CODES:-$root/bench/clock/codes.txt}
loads=${CLOCK_LOADS:-table}
# The full deck collapsed at 4 ps (tt) and at 3 ps (ff_cold), with singular matrices in the
# generator, demux and phase detector flops. The table deck holds at 3 ps.
default_step=2p
[ "$loads" = table ] && default_step=3p
max_step=${CLOCK_MAX_STEP:-$default_step}
[[ $max_step =~ ^[0-9]+(\.[0-9]+)?p$ ]] || { echo "clock: CLOCK_MAX_STEP '$max_step' is not a step such as 2p" >&2; exit 1; }
load_file=${CLOCK_LOAD_TABLE:-$root/bench/clock/loads.txt}
[[ $loads =~ ^(table|full|measure)$ ]] || { echo "clock: CLOCK_LOADS '$loads' is not table, full or measure" >&2; exit 1; }

# word plan
# The error stream carries one bit a word, and the second word holds the first bit of its
# generator's state at en, so it is checked from that bit against the sequence of the state.
# The XSPICE error generator starts at 1010101, which gives 2 isolated zeros and 2 isolated ones
# in 6 words. The transistor generators all start at 1001100, whose first isolated bits follow
# the state, so the full and measuring decks keep 12 words.
if [ "$loads" = table ]; then
  default_words=6
  error_seed=1010101
else
  default_words=12
  error_seed=1001100
fi
words=${CLOCK_WORDS:-$default_words}
startup_words=1
min_isolated=2
[[ $words =~ ^[0-9]+$ ]] && [ "$words" -ge 3 ] || { echo "clock: CLOCK_WORDS '$words' must be a count of 3 or more" >&2; exit 1; }

command -v ngspice > /dev/null || { echo "clock: ngspice is not on the path" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "clock: PDK_ROOT is not set" >&2; exit 1; }
for tool in clock_skew demux_check; do
  [ -x "$meas/$tool" ] || { echo "clock: $meas/$tool is missing, run make first" >&2; exit 1; }
done

# VCO codes of this corner
[ -f "$codes_file" ] || { echo "clock: codes file $codes_file is missing" >&2; exit 1; }
read -r band fine < <(awk -v c="$corner" '$1 == c { print $2, $3; found++ } END { if (found != 1) exit 1 }' "$codes_file") \
  || { echo "clock: $codes_file has no single line for corner $corner" >&2; exit 1; }
[[ $band =~ ^[0-9]+$ ]] && [ "$band" -le 31 ] && [[ $fine =~ ^[0-9]+$ ]] && [ "$fine" -le 255 ] \
  || { echo "clock: codes '$band $fine' for $corner are not a band of 0 to 31 and a fine code of 0 to 255" >&2; exit 1; }

# measured loads and launch delay of this corner
if [ "$loads" = table ]; then
  source "$root/bench/clock/loads.sh"
  load_line=$(clock_loads "$load_file" "$corner") || { echo "clock: no loads for $corner" >&2; exit 1; }
  read -r q_delay load_ck0 load_ck90 load_ck180 load_ck270 load_ck_err <<< "$load_line"
fi
cd "$run"
echo "clock: corner $corner, band $band, fine $fine, $words checked words, maximum step $max_step, $loads loads" >&2
echo "clock_band = $band"
echo "clock_fine = $fine"

# times
# clk1g rises once at about 0.19 ns, as en releases the divider, and then every 4 ck0
# periods from about 1.15 ns. The last word is read 0.5 ns after its edge, which is
# 6.64 ns for 6 checked words at tt, and the 0.11 ns left cover a ring 1.5% slow. The
# trained codes put every corner within 0.3% of 4 GHz.
t_stop=$(awk -v w="$words" 'BEGIN { printf "%.4e", (w + 0.75) * 1e-9 }')
# The load measurement needs only a few settled clock periods
[ "$loads" = measure ] && t_stop=6.0000e-09
t_clock=1.5e-9
half=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

code_sources() {
  for bit in 0 1 2 3 4; do
    echo "Vb$bit b$bit 0 $(( (band >> bit) & 1 ? 1 : 0 ))" | sed 's/ 1$/ {vdd}/'
  done
  for bit in 0 1 2 3 4 5 6 7; do
    echo "Vf$bit f$bit 0 $(( (fine >> bit) & 1 ? 1 : 0 ))" | sed 's/ 1$/ {vdd}/'
  done
}

# deck parts of the chosen loads
ld=""
[ "$loads" = measure ] && ld="_ld"
clocks="ck0 ck90 ck180 ck270 ck_err"
waves="v(ck0) v(ck90) v(ck180) v(ck270) v(ck_err) v(clk1g) v(errq)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
+ v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15)
+ v(p0) v(p2) v(p4) v(p6) v(xbuf.b0) v(xbuf.b4) v(xbuf.b2) v(xbuf.b6)
+ v(qe) v(qx) v(qo) v(qy) v(qerr)"
[ "$loads" = table ] || waves="$waves v(sqe) v(sqx) v(sqo) v(sqy)"
probes=""
[ "$loads" = measure ] && probes=$(for clock in $clocks; do printf ' i(vld_%s)' "$clock"; done)

transistor_streams() {
  cat <<GEN
* PRBS7 generator, x^7 + x^6 + 1, on one clock
* The flops are the demux's static flop, q = 1 while en is low, with the complement clock made
* locally. Flops 1, 2, 5 and 6 store the complement of their bit, so the state at en is
* 1001100 (oldest first) and the stream opens with 1010101, isolated bits for the one-bit-a-word
* error stream within its first words. The stream leaves q7, which stores its bit true.
.subckt gen_flop d ck ckb q qb en enb vdd vss
Nmtn d ckb m vss nmos_lvt l=20n nfin=1                 $ master passes while ck is low
Nmtp d ck m vdd pmos_lvt l=20n nfin=1
Nmin mb m vss vss nmos_lvt l=20n nfin=1
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1
Nmrn mr mb mrx vss nmos_lvt l=20n nfin=1               $ master keeper is a NAND with en, m = 1 while en is low
Nmrne mrx en vss vss nmos_lvt l=20n nfin=1
Nmrp mr mb vdd vdd pmos_lvt l=20n nfin=1
Nmrpe mr en vdd vdd pmos_lvt l=20n nfin=1
Nmfn mr ck m vss nmos_lvt l=20n nfin=1                 $ master holds while ck is high
Nmfp mr ckb m vdd pmos_lvt l=20n nfin=1
Nstn mb ck s vss nmos_lvt l=20n nfin=1                 $ slave passes while ck is high
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1
Nqn q s vss vss nmos_lvt l=20n nfin=2                  $ 2 fins drive the demux, bbpd and wire
Nqp q s vdd vdd pmos_lvt l=20n nfin=2
Nqbn qb q vss vss nmos_lvt l=20n nfin=1                $ slave keeper is a NOR with enb, q = 1 while en is low
Nqbne qb enb vss vss nmos_lvt l=20n nfin=1
Nqbp qb q qbx vdd pmos_lvt l=20n nfin=1
Nqbpe qbx enb vdd vdd pmos_lvt l=20n nfin=1
Nsfn qb ckb s vss nmos_lvt l=20n nfin=1                $ slave holds while ck is low
Nsfp qb ck s vdd pmos_lvt l=20n nfin=1
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mr mr vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_mrx mrx vss {0.15f*cscale}
Cw_qbx qbx vss {0.15f*cscale}
.ends gen_flop

.subckt prbs_gen ck out en vdd vss
* make both clock polarities locally
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=2             $ 2 fins for 14 one-fin gates
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=2
Nckln ckl ckb vss vss nmos_lvt l=20n nfin=2            $ matches ckb, so the pair is one inverter apart
Ncklp ckl ckb vdd vdd pmos_lvt l=20n nfin=2
Nenbn enb en vss vss nmos_lvt l=20n nfin=1             $ static
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=1

* shift, taking the true or complement output as the next flop's polarity needs
X1 fb ckl ckb q1 qb1 en enb vdd vss gen_flop
X2 q1 ckl ckb q2 qb2 en enb vdd vss gen_flop
X3 qb2 ckl ckb q3 qb3 en enb vdd vss gen_flop
X4 q3 ckl ckb q4 qb4 en enb vdd vss gen_flop
X5 qb4 ckl ckb q5 qb5 en enb vdd vss gen_flop
X6 q5 ckl ckb q6 qb6 en enb vdd vss gen_flop
X7 qb6 ckl ckb out qb7 en enb vdd vss gen_flop

* feed back bit 6 xor bit 7, which is q6 xor q7 on the stored levels
Nxp1 xa q6 vdd vdd pmos_lvt l=20n nfin=1               $ one period to settle, minimum size
Nxp2 fb qb7 xa vdd pmos_lvt l=20n nfin=1
Nxp3 xb qb6 vdd vdd pmos_lvt l=20n nfin=1
Nxp4 fb out xb vdd pmos_lvt l=20n nfin=1
Nxn1 fb q6 xc vss nmos_lvt l=20n nfin=1
Nxn2 xc out vss vss nmos_lvt l=20n nfin=1
Nxn3 fb qb6 xd vss nmos_lvt l=20n nfin=1
Nxn4 xd qb7 vss vss nmos_lvt l=20n nfin=1

* wire load
Cw_ckb ckb vss {0.15f*cscale}
Cw_ckl ckl vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}
Cw_fb fb vss {0.15f*cscale}
Cw_xa xa vss {0.15f*cscale}
Cw_xb xb vss {0.15f*cscale}
Cw_xc xc vss {0.15f*cscale}
Cw_xd xd vss {0.15f*cscale}
$(for k in 1 2 3 4 5 6; do echo "Cw_q$k q$k vss {0.15f*cscale}"; done)
$(for k in 1 2 3 4 5 6 7; do echo "Cw_qb$k qb$k vss {0.15f*cscale}"; done)
.ends prbs_gen
GEN
  cat <<STREAMS
* one generator a stream, on that stream's clock
Xge ck0${ld} qe en vdd 0 prbs_gen
Xgx ck90${ld} qx en vdd 0 prbs_gen
Xgo ck180${ld} qo en vdd 0 prbs_gen
Xgy ck270${ld} qy en vdd 0 prbs_gen
Xgr ck_err${ld} qerr en vdd 0 prbs_gen
STREAMS
}

# The streams launch the slicer's measured clock to q after their own clock crosses VDD/2. The
# flop delay leaves out half the output ramp and the 3 ps that the bridges were seen to add at a
# 2 ps step, 0.5 ps more at 3 ps. The bench prints the launch delay it got as stream_q_ps.
digital_streams() {
  local ramp=20
  local flop_delay
  flop_delay=$(awk -v q="$q_delay" -v r="$ramp" 'BEGIN { printf "%.2f", q - r / 2 - 3 }')
  cat <<STREAMS
* PRBS7 stream, x^7 + x^6 + 1, of XSPICE flops on one clock
* The data and edge streams start at 1001100 (q7 to q1, oldest first), as the transistor
* generator does, and open with 1010101. The error stream starts at ${error_seed}.
.model stream_clock adc_bridge(in_low=$half in_high=$half rise_delay=1e-15 fall_delay=1e-15)
.model stream_out dac_bridge(out_low=0 out_high=1 t_rise=${ramp}p t_fall=${ramp}p)
.model stream_xor d_xor(rise_delay=1e-15 fall_delay=1e-15)
.model stream_flop0 d_dff(clk_delay=${flop_delay}p set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=0)
.model stream_flop1 d_dff(clk_delay=${flop_delay}p set_delay=1e-15 reset_delay=1e-15 rise_delay=1e-15 fall_delay=1e-15 ic=1)
$(stream_subckt stream_gen 1001100)

$(stream_subckt stream_gen_err "$error_seed")

* one stream on each clock
Xge ck0 qe vdd stream_gen
Xgx ck90 qx vdd stream_gen
Xgo ck180 qo vdd stream_gen
Xgy ck270 qy vdd stream_gen
Xgr ck_err qerr vdd stream_gen_err
STREAMS
}

# write one generator subcircuit, its state at en given as q7 to q1
stream_subckt() {
  local name=$1 state=$2 k
  echo ".subckt $name ck out vdd"
  echo "Aclock [ck] [ckd] stream_clock"
  for k in 1 2 3 4 5 6 7; do
    echo "A$k $([ "$k" = 1 ] && echo fb || echo "q$((k - 1))") ckd null null q$k q${k}b stream_flop${state:$((7 - k)):1}"
  done
  cat <<GEN
Axor [q6 q7] fb stream_xor
Aout [q7] [level] stream_out

* scale the output by the supply
* Source stepping ramps vdd but not a bridge's output level, and the operating point failed with
* the bridge driving the demux at the full supply.
Bout out 0 V=v(level)*v(vdd)
.ends $name
GEN
}

full_loads() {
  cat <<LOADS
* summer stand-in, 100 mVppd toggling every 1 ns through the summer load impedance
Vsp sps 0 PULSE(0.55 0.45 0.6n 25p 25p 975p 2n)
Vsn sns 0 PULSE(0.45 0.55 0.6n 25p 25p 975p 2n)
Rsp sps sum_p 135
Rsn sns sum_n 135

* every block that the lane hangs on the clocks, slicer outputs left on wire load
Xse sum_p sum_n ck0${ld} rze_p rze_n sqe sqeb tz tz tz tz tz tz en vdd 0 slicer
Xsx sum_p sum_n ck90${ld} rzx_p rzx_n sqx sqxb tz tz tz tz tz tz en vdd 0 slicer
Xso sum_p sum_n ck180${ld} rzo_p rzo_n sqo sqob tz tz tz tz tz tz en vdd 0 slicer
Xsy sum_p sum_n ck270${ld} rzy_p rzy_n sqy sqyb tz tz tz tz tz tz en vdd 0 slicer
Xerr sum_p sum_n ck_err${ld} sqerr tz tz tz tz tz tz tz en vdd 0 err_slicer
Xsel rze_p rze_n rzo_p rzo_n d db en vdd 0 dfe_sel
Xpd qe qx qo qy ck0${ld} ck90${ld} ck180${ld} ck270${ld} up0 dn0 up1 dn1 en vdd 0 bbpd
Xcp up0 dn0 up1 dn1 gear vbc iprop vdd 0 cp
$(for n in sum_p sum_n d db rze_p rze_n rzo_p rzo_n rzx_p rzx_n rzy_p rzy_n \
           sqe sqeb sqx sqxb sqo sqob sqy sqyb sqerr up0 dn0 up1 dn1; do
  echo "Cw_$n $n 0 {0.15f*cscale}"
done)
LOADS
  [ "$loads" = measure ] || return 0
  echo
  echo "* current probes into every load of each clock"
  for clock in $clocks; do echo "Vld_$clock $clock ${clock}_ld 0"; done
}

table_loads() {
  cat <<LOADS
* clock loads of the slicers, err_slicer, bbpd and stream generators, measured at $corner
Cld_ck0 ck0 0 ${load_ck0}f
Cld_ck90 ck90 0 ${load_ck90}f
Cld_ck180 ck180 0 ${load_ck180}f
Cld_ck270 ck270 0 ${load_ck270}f
Cld_ck_err ck_err 0 ${load_ck_err}f

* The charge pump stays for its bias current into the VCO. Its votes are held idle, because the
* phase detector is replaced by its clock load.
Xcp 0 0 0 0 gear vbc iprop vdd 0 cp
LOADS
}

cat > clock.sp <<DECK
* Clock path into the demux at ${corner}, band ${band}, fine ${fine}, ${loads} loads
.include $header
.include $netlist

$(if [ "$loads" = table ]; then digital_streams; else transistor_streams; fi)

* supplies and bias, as in the lane
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Xbias iref vbn vbc vdd 0 bias

* en released before the ring starts, as in clk_path.sp
Ven en 0 PWL(0 0 50p 0 65p {vdd})
Vz tz 0 0
Vgear gear 0 0

* VCO codes of the corner
$(code_sources)

* clock path
Xvco en b0 b1 b2 b3 b4 ifine iprop p0 p1 p2 p3 p4 p5 p6 p7 vbc vdd 0 vco
Xdac f0 f1 f2 f3 f4 f5 f6 f7 vbc ifine vdd 0 idac
Xbuf p0 p1 p2 p3 p4 p5 p6 p7 en_err ck0 ck90 ck180 ck270 ck_err en vdd 0 clkbuf
Xdiv ck0 clk1g clk500 en_err en vdd 0 clkdiv

$(if [ "$loads" = table ]; then table_loads; else full_loads; fi)

Xdmx qe qx qo qy qerr ck0 ck90 ck180 ck270 clk1g
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq en vdd 0 demux

* next-stage load on every output, as in the lane bench
$(for i in $(seq 0 15); do echo "Cld$i dout$i 0 1f"; done)
Clderr errq 0 1f
Cldclk1g clk1g 0 2f
Cldclk500 clk500 0 2f

* wire load on every joining net
$(for n in vbn vbc ifine iprop p0 p1 p2 p3 p4 p5 p6 p7 en_err ck0 ck90 ck180 ck270 ck_err clk1g \
           qe qx qo qy qerr; do
  echo "Cw_$n $n 0 {0.15f*cscale}"
done)

* Skip gmin stepping, as the lane does; 1 Gohm on every node keeps off stacks from floating.
.options klu method=gear reltol=1e-3 gminsteps=0 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save $waves$probes
$([ "$loads" = table ] && printf '%s\n' "* keep the analog deck's trtol of 7, which XSPICE devices would cut to 1" "set xtrtol=7")
tran 1p ${t_stop} 0 ${max_step}
wrdata clock.txt $waves$probes
echo "progress: transient done"
.endc
.end
DECK

# simulate
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
echo "clock: simulating to $t_stop s" >&2
times > times_before.txt

# A transient that finds no operating point starts again from nodesets that an op alone has
# found, first with the deck's own options and then with gmin stepping. At ss_cold the full
# deck's transient fails where the op with gmin stepping converges, and the deck with XSPICE
# streams fails in the transient where its op converges without gmin stepping.
op_alone() {
  rm -f op_nodes.txt
  awk -v gmin="$1" '/^\.control$/ { skip = 1; print ".control\nset num_threads=1\nop\nwrnodev op_nodes.txt\n.endc" }
       !skip { if (gmin) sub(/ gminsteps=0/, ""); print }
       /^\.endc$/ { skip = 0 }' clock.sp > op.sp
  ngspice -b op.sp > op.log 2>&1 && [ -s op_nodes.txt ] \
    && ! grep -q -i -E "aborted|timestep too small|source stepping failed|error" op.log
}
# Solve the table deck's op alone at once
# Its transient has found no operating point of its own at any corner, and the try cost about
# 4 CPU s. The other decks try the transient first.
ngspice_status=0
nodesets=no
if [ "$loads" = table ]; then
  echo "clock: solving the operating point alone for nodesets" >&2
  nodesets=yes
else
  ngspice -b clock.sp > ngspice.log 2>&1 || ngspice_status=$?
  if grep -q "Transient op failed" ngspice.log; then
    echo "clock: the transient found no operating point, solving it alone for nodesets" >&2
    mv ngspice.log ngspice_first.log
    nodesets=yes
  fi
fi
if [ $nodesets = yes ]; then
  if ! op_alone 0; then
    echo "clock: the op alone failed without gmin stepping, trying again with it" >&2
    mv op.log op_first.log
    op_alone 1 || { echo "clock: the op alone found no operating point" >&2; tail -30 op.log >&2; exit 1; }
  fi
  sed 's/^\.ic /.nodeset /' op_nodes.txt > op_nodes.sp
  awk '/^\.control$/ { print ".include op_nodes.sp" } { print }' clock.sp > clock_nodeset.sp
  ngspice_status=0
  ngspice -b clock_nodeset.sp > ngspice.log 2>&1 || ngspice_status=$?
fi
[ "$ngspice_status" -eq 0 ] || { echo "clock: ngspice failed" >&2; tail -30 ngspice.log >&2; exit 1; }
times > times_after.txt
if grep -q -i -E "aborted|timestep too small|error|no such vector" ngspice.log; then
  echo "clock: ngspice reported a failure" >&2; grep -i -E "aborted|too small|error|no such vector" ngspice.log | head >&2
  exit 1
fi
# The operating point can meet singular matrices in the flops before source stepping
# completes. A singular matrix counts only when no completed stepping follows it.
awk '/singular matrix/ { open = 1 } /stepping completed/ { open = 0 } END { exit open }' ngspice.log \
  || { echo "clock: ngspice has a singular matrix without a completed stepping after it" >&2; exit 1; }
grep -q "progress: transient done" ngspice.log || { echo "clock: the transient did not finish" >&2; exit 1; }
[ -s clock.txt ] || { echo "clock: no waveform written" >&2; exit 1; }
cpu=$(awk 'function seconds(text, parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
           FNR == 2 { total = seconds($1) + seconds($2); if (FILENAME ~ /after/) after = total; else before = total }
           END { printf "%.1f", after - before }' times_before.txt times_after.txt)
echo "clock_step_ps = ${max_step%p}"

# Mean delay from each clock's rising VDD/2 crossing to the next crossing of its output, either way
# A bridge ramp can put a time point exactly on VDD/2, so a crossing ends at or beyond it.
q_delay() {
  awk -v half="$half" -v from=1.0e-9 -v pairs="$1" '
    NR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; count = split(pairs, list, " ")
              for (k = 1; k <= count; k++) { split(list[k], pair, ":"); clock[k] = column["v(" pair[1] ")"]; out[k] = column["v(" pair[2] ")"]
                                             if (!clock[k] || !out[k]) { print "no column for " list[k] > "/dev/stderr"; exit 1 } }
              next }
    NR > 2 { for (k = 1; k <= count; k++) {
               c = clock[k]; o = out[k]
               if (last_c[k] < half && $c >= half) edge[k] = last_t + (half - last_c[k]) / ($c - last_c[k]) * ($1 - last_t)
               if ($1 > from && edge[k] > 0 && (last_o[k] < half) != ($o < half)) {
                 cross = last_t + (half - last_o[k]) / ($o - last_o[k]) * ($1 - last_t); sum += cross - edge[k]; n++ } } }
    NR > 1 { last_t = $1; for (k = 1; k <= count; k++) { last_c[k] = $(clock[k]); last_o[k] = $(out[k]) } }
    END { if (n == 0) exit 1; printf "%.2f %d\n", sum / n * 1e12, n }' clock.txt
}

# Charge drawn through each clock's load probe per rising and falling edge. Every edge owns the
# time from halfway after the previous crossing to halfway before the next one.
edge_charges() {
  awk -v half="$half" -v vdd="$vdd" -v from="$t_clock" -v clocks="$clocks" '
    FNR == 1 { for (i = 1; i <= NF; i++) column[$i] = i; count = split(clocks, name, " ")
               for (k = 1; k <= count; k++) { v[k] = column["v(" name[k] ")"]; c[k] = column["i(vld_" name[k] ")"]
                                              if (!v[k] || !c[k]) { print "no column for " name[k] > "/dev/stderr"; exit 1 } }
               next }
    NR == FNR { if (FNR > 2) for (k = 1; k <= count; k++) {
                  x = v[k]; if ((last[k] < half) != ($x < half) && $1 > from) {
                    n[k]++; at[k, n[k]] = last_t + (half - last[k]) / ($x - last[k]) * ($1 - last_t); rise[k, n[k]] = ($x > half) } }
                last_t = $1; for (k = 1; k <= count; k++) last[k] = $(v[k]); next }
    FNR == 2 { t0 = $1; for (k = 1; k <= count; k++) { i0[k] = $(c[k]); p[k] = 2 }; next }
    FNR > 2 { for (k = 1; k <= count; k++) {
                mid = (t0 + $1) / 2; q = (i0[k] + $(c[k])) / 2 * ($1 - t0)
                while (p[k] < n[k] && mid > (at[k, p[k]] + at[k, p[k] + 1]) / 2) p[k]++
                if (p[k] < n[k] && mid > (at[k, p[k] - 1] + at[k, p[k]]) / 2) {
                  if (rise[k, p[k]]) up[k] += q; else down[k] += q; seen[k, p[k]] = 1 }
                i0[k] = $(c[k]) }
              t0 = $1 }
    END { for (k = 1; k <= count; k++) {
            rises = 0; falls = 0
            for (j = 2; j < n[k]; j++) if (rise[k, j]) rises++; else falls++
            if (rises < 2 || falls < 2) { print "too few edges of " name[k] > "/dev/stderr"; exit 1 }
            printf "%s %.4f %.4f %.4f\n", name[k], up[k] / rises * 1e15, down[k] / falls * 1e15, (up[k] / rises - down[k] / falls) / 2 / vdd * 1e15 } }' clock.txt clock.txt
}

# loads and slicer delay for the load table
if [ "$loads" = measure ]; then
  echo "clock: measuring the clock loads and the slicer clock to q" >&2
  read -r slicer_delay slicer_count < <(q_delay "ck0:sqe ck90:sqx ck180:sqo ck270:sqy") \
    || { echo "clock: no slicer output crossed VDD/2" >&2; exit 1; }
  echo "clock_slicer_q_ps = $slicer_delay"
  echo "clock_slicer_q_count = $slicer_count"
  edge_charges > charges.txt || { echo "clock: the edge charges could not be measured" >&2; exit 1; }
  while read -r clock rise_fc fall_fc load_ff; do
    echo "clock_load_${clock}_rise_fc = $rise_fc"
    echo "clock_load_${clock}_fall_fc = $fall_fc"
    echo "clock_load_${clock}_ff = $load_ff"
  done < charges.txt
  echo "clock_cpu_s = $cpu"
  exit 0
fi

# measure, printing every figure before a failed check ends the bench
status=0
# The first stage is judged on the falling edge of each b node, which its own phase makes.
# The rising edge comes from the cross-coupled load and the opposite phase.
"$meas/clock_skew" --wave clock.txt --clocks 'v(ck0),v(ck90),v(ck180),v(ck270)' --err 'v(ck_err)' \
  --threshold "$half" --from "$t_clock" --to "$t_stop" --overlap 'v(ck0),v(ck180)' \
  --stage-in 'v(p0),v(p4),v(p2),v(p6)' --stage-out 'v(xbuf.b0),v(xbuf.b4),v(xbuf.b2),v(xbuf.b6)' \
  --stage-edge fall > clock_figures.txt \
  || status=1
"$meas/demux_check" --wave clock.txt --clock 'v(clk1g)' --bus 'v(dout' --err 'v(errq)' --threshold "$half" \
  --skip "$startup_words" --min-isolated "$min_isolated" --error-seed "$error_seed" > demux_figures.txt || status=1
cat clock_figures.txt demux_figures.txt
read -r stream_delay stream_count < <(q_delay "ck0:qe ck90:qx ck180:qo ck270:qy ck_err:qerr") || { echo "clock: no stream crossed VDD/2" >&2; status=1; }
echo "stream_q_ps = ${stream_delay:-}"
echo "clock_cpu_s = $cpu"
exit $status
