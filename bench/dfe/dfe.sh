#!/usr/bin/env bash
# DFE loop bench: the DT tap's step at the summer against the half-rate budget
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
codes_file=$root/bench/dfe/clock_codes.txt
source "$root/bench/wire.sh"

command -v ngspice > /dev/null || { echo "dfe: ngspice is not on the path" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "dfe: PDK_ROOT is not set" >&2; exit 1; }

# read the ring codes of the corner
[ -f "$codes_file" ] || { echo "dfe: $codes_file is missing" >&2; exit 1; }
codes=$(awk -v c="$corner" '$1 == c { print $2, $3 }' "$codes_file")
read -r band fine <<< "$codes" || true
[[ ${band:-} =~ ^[0-9]+$ && ${fine:-} =~ ^[0-9]+$ ]] && [ "$band" -le 31 ] && [ "$fine" -le 255 ] \
  || { echo "dfe: $codes_file has no band of 0 to 31 and fine code of 0 to 255 for corner $corner" >&2; exit 1; }

cd "$run"
echo "dfe: corner $corner, band $band, fine $fine, wire-load multiplier $wire_mult on the summer and DT feedback nets" >&2
echo "wire_mult = $wire_mult"
echo "dfe_band = $band"
echo "dfe_fine = $fine"
times > times_before.txt

# The bench times the fourth ck0 rise after en. The ring has then run about 0.75 ns, and at
# tt the spacing to ck180 and the duty are within 0.1 ps and 0.01% of their final values.
even_rise=4

# set-up search: slicers under test in each round, besides the settled one, and the first
# round's leads (ps)
# The first round sits on the set-up times found so far (-1 to 2 ps over the corners), so
# that a set-up time from -1 to 3 ps takes two rounds. Any other in the range takes up to four.
setup_tests=3
setup_first_leads=(-2 1 4)

# clock loads that the decks hold as capacitors (fF)
# Each is the charge that the real blocks draw from their clock over a rise, divided by the
# supply, with the blocks driven at tt (bench/blocks/clock_loads.sp, schematic). They are gate
# charge, so they stay fixed over the corners and do not follow cscale.
declare -A load_other=([ck0]=8.15 [ck180]=6.31 [ck90]=0.98 [ck270]=0.91)
load_slicer=0.54
load_err=0.54

# code bits as levels
level() { if (( ($1 >> $2) & 1 )); then echo "{vdd}"; else echo 0; fi; }

# clock generation as in the lane, at the corner's codes
# Each argument (ck0=2) gives the number of slicers that the deck holds on that clock as
# transistors. The lane has one on each, and every other one is a capacitor that is added or,
# for an extra slicer, taken away.
clocks() {
  local bit clock count farads
  echo "* band and fine codes"
  for bit in 0 1 2 3 4; do echo "Vb$bit b$bit 0 $(level "$band" $bit)"; done
  for bit in 0 1 2 3 4 5 6 7; do echo "Vf$bit f$bit 0 $(level "$fine" $bit)"; done
  cat <<CLK

* ring, fine DAC and clock buffer, charge pump idle in the tracking gear
* en_err is held high, so ck_err follows every ck0 edge and its load switches on each.
Vidle idle 0 0
Ven_err en_err 0 {vdd}
Xcp idle idle idle idle idle vbc iprop vdd 0 cp
Xdac f0 f1 f2 f3 f4 f5 f6 f7 vbc ifine vdd 0 idac
Xvco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vdd 0 vco
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vdd 0 clkbuf
$(for n in ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ifine iprop ck0 ck90 ck180 ck270 ck_err en_err; do
  echo "Cw_$n $n 0 {0.15f*cscale}"
done)

* demux, phase detector, divider and slicer gates on the clocks
CLK
  for clock in ck0 ck90 ck180 ck270; do
    count=0
    for argument in "$@"; do [ "${argument%%=*}" = "$clock" ] && count=${argument#*=}; done
    farads=$(awk -v other="${load_other[$clock]}" -v slicer="$load_slicer" -v n="$count" \
      'BEGIN { c = other + (1 - n) * slicer; if (c <= 0) exit 1; printf "%.3ff", c }') \
      || { echo "dfe: no room for $count slicers on $clock" >&2; exit 1; }
    echo "Cld_$clock $clock 0 $farads"
  done
  echo "Cld_ck_err ck_err 0 ${load_err}f"
}

# supplies, bias and enable, as every deck here has them
# en rises before the first clock edge, as the lane releases it.
supplies() {
  cat <<SUP
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Vlow low 0 0
Xbias iref vbn vbc vdd 0 bias
Cw_vbn vbn 0 {0.15f*cscale}
Cw_vbc vbc 0 {0.15f*cscale}
Ven en 0 PWL(0 0 10p 0 25p {vdd})
SUP
}

cat > .spiceinit <<INIT
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
INIT

# one DFE loop: summer, both taps, both data slicers and dfe_sel, nets named with a suffix
loop_copy() {
  local x=$1 weight=$2
  cat <<COPY
Rcp$x ctle_cp ctle_p$x 680
Rcn$x ctle_cn ctle_n$x 680
Vdw$x dw$x 0 $weight
Xsum$x ctle_p$x ctle_n$x sum_p$x sum_n$x vbn vdd 0 summer wfb={wfb}
Xdt$x d$x db$x dw$x dw$x dw$x dw$x dw$x dw$x dsgn sum_p$x sum_n$x vbn vdd 0 dt_tap wfb={wfb}
Xiir$x d$x db$x low low low low low low low low low low low low sum_p$x sum_n$x vbn vdd 0 iir_tap
Xse$x sum_p$x sum_n$x ck0 rze_p$x rze_n$x qe$x qeb$x low low low low low low en vdd 0 slicer
Xso$x sum_p$x sum_n$x ck180 rzo_p$x rzo_n$x qo$x qob$x low low low low low low en vdd 0 slicer
Xsel$x rze_p$x rze_n$x rzo_p$x rzo_n$x d$x db$x en vdd 0 dfe_sel
$(for s in x y r; do
  echo "Nld_p$s$x vdd sum_p$x ltl$s$x 0 nmos_lvt l=20n nfin=4"
  echo "Nld_n$s$x vdd sum_n$x ltl$s$x 0 nmos_lvt l=20n nfin=4"
  echo "Nld_t$s$x ltl$s$x 0 0 0 nmos_lvt l=20n nfin=6"
  echo "Cw_ltl$s$x ltl$s$x 0 {0.15f*cscale}"
done)
$(for n in qe qeb qo qob; do echo "C$n$x $n$x 0 {2f*cscale}"; done)
Cw_ctle_p$x ctle_p$x 0 {0.15f*cscale}
Cw_ctle_n$x ctle_n$x 0 {0.15f*cscale}
$(for n in sum_p sum_n d db rze_p rze_n rzo_p rzo_n; do echo "Cw_$n$x $n$x 0 {0.15f*cscale*wfb}"; done)
COPY
}

# Loop deck
# Two loops on the same clocks, the DT tap at its end code and at weight 0, so that one
# transient of the ring gives both responses. The second loop's slicer clock inputs take the
# place of that much capacitance on ck0 and ck180.
loop_deck() {
  local vmid
  vmid=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { printf "%.6f", v / 2 }')
  cat <<DECK
* DFE loop: summer, both taps, both data slicers and dfe_sel at ${corner}
.include $header
.include $netlist
.param wfb=$wire_mult

$(supplies)

$(clocks ck0=2 ck180=2)

* CTLE output stand-in, 0.53 V behind its 680 ohm load, at -70 and +70 mV a side
* The run moves the step to 10 ps after the odd edge before the even edge that the bench times.
Vcp ctle_cp 0 PULSE(0.46 0.60 10n 20p 20p 10n 20n)
Vcn ctle_cn 0 PULSE(0.60 0.46 10n 20p 20p 10n 20n)

* weight codes: DT every bit on one source, positive sign, so that the first 1 is decided
* on the summer's input less the tap, near the eye's inner edge; IIR at weight 0
Vdsgn dsgn 0 {vdd}

* loop with the DT tap at code 63
$(loop_copy "" "{vdd}")

* loop with the DT tap at weight 0, the same decisions
* The edge slicers and the error slicer load each summer with their input pairs held in
* reset, as in the summer bench.
$(loop_copy 0 0)

* A 1 ps maximum step: the figures are single picoseconds.
.options klu method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let vmid = $vmid

* Place the input step in the run: pause every 20 ps from 300 ps on until ck0 has risen three
* times, then every 5 ps until ck180 has risen after that, and start the step 10 ps after that
* rise. Each pause costs a restart of the time step, and a clock deck that found the edges
* first cost another start of the ring. A ck180 rise counts only from a point after the third
* ck0 rise, since ck180 can still be high then (ff_cold).
stop when time > 300e-12
tran 1p 3n 0 1p
let found = 0
let third = 0
let pauses = 0
while found = 0
  let pauses = pauses + 1
  if pauses gt 1000
    echo "placement: no ck180 rise after the third ck0 rise by 3 ns"
    quit 1
  end
  let n = length(time)
  let up = v(ck0) gt vmid
  let rise_steps = up[1,n-1] gt up[0,n-2]
  let rises = mean(rise_steps)*length(rise_steps)
  if third = 0
    if rises ge $((even_rise - 1))
      meas tran tthird when v(ck0)=vmid rise=$((even_rise - 1))
      let third = 1
    end
  end
  if third = 1
    let up_odd = v(ck180) gt vmid
    let after_third = time[0,n-2] gt tthird
    let odd_steps = (up_odd[1,n-1] gt up_odd[0,n-2]) * after_third
    if mean(odd_steps)*length(odd_steps) ge 1
      meas tran todd_before when v(ck180)=vmid rise=1 td=tthird
      let found = 1
    end
  end
  if found = 0
    let t_pause = time[n-1] + 20e-12 - 15e-12*third
    delete all
    stop when time > \$&t_pause
    resume
  end
end
let t_input = todd_before + 10e-12
if time[length(time)-1] ge t_input
  echo "placement: the run paused too late to start the input step"
  quit 1
end
alter @vcp[pulse] = [ 0.46 0.60 \$&t_input 20p 20p 10n 20n ]
alter @vcn[pulse] = [ 0.60 0.46 \$&t_input 20p 20p 10n 20n ]

* run 520 ps past the timed edge, a half period after the odd edge
* The second ck0 rise after it, which the ring check needs, comes about 500 ps after it.
let t_end = 2*todd_before - tthird + 520e-12
delete all
stop when time > \$&t_end
resume
* The measures read the simulated points, since linearize would fill its grid up to the
* 3 ns of the tran command.
let t_last = time[length(time)-1]
meas tran tedge when v(ck0)=vmid rise=1 td=todd_before
meas tran tstep when v(ctle_cp)=0.53 rise=1 td=todd_before
meas tran tfall when v(ck0)=vmid fall=1 td=tedge
meas tran tnext when v(ck0)=vmid rise=1 td=tfall
meas tran todd when v(ck180)=vmid rise=1 td=tedge
meas tran tfall2 when v(ck0)=vmid fall=1 td=tnext
meas tran tnext2 when v(ck0)=vmid rise=1 td=tfall2
meas tran todd2 when v(ck180)=vmid rise=1 td=tnext
meas tran trz when v(rze_p)=vmid rise=1 td=tedge
meas tran td when v(d)=vmid rise=1 td=t_input
meas tran td_zero when v(d0)=vmid rise=1 td=t_input
let resp_full = v(sum_p) - v(sum_n)
let resp_zero = v(sum_p0) - v(sum_n0)
let dstep = resp_full - resp_zero
meas tran first_input find resp_full at=tedge
meas tran v0 find dstep at=tedge
let t_from = tedge + 330e-12
let t_to = tedge + 500e-12
meas tran vfinal avg dstep from=t_from to=t_to
let l90 = v0 + 0.9*(vfinal - v0)
let l98 = v0 + 0.98*(vfinal - v0)
meas tran t90abs when dstep=l90 cross=LAST
meas tran t98abs when dstep=l98 cross=LAST
wrdata loop_full.txt resp_full v(d)
wrdata loop_step.txt dstep
let rz_ps = (trz - tedge)*1e12
let d_ps = (td - tedge)*1e12
let d_zero_ps = (td_zero - tedge)*1e12
let half_rate_ps = (todd - tedge)*1e12
let half_period_ps = (tnext - tedge)/2*1e12
let duty_pct = (tfall - tedge)/(tnext - tedge)*100
let overlap_ps = (tfall - todd)*1e12
let first_input_mv = first_input*1e3
let input_after_odd_ps = (tstep - todd_before)*1e12
let end_after_edge_ps = (t_last - tedge)*1e12
let period_change_pct = ((tnext2 - tnext)/(tnext - tedge) - 1)*100
let half_rate_change_ps = (todd2 - tnext)*1e12 - half_rate_ps
let t90_ps = (t90abs - tedge)*1e12
let t98_ps = (t98abs - tedge)*1e12
let step_mv = (vfinal - v0)*1e3
echo "dfe_half_rate_ps = \$&half_rate_ps"
echo "dfe_half_period_ps = \$&half_period_ps"
echo "dfe_ck0_duty_pct = \$&duty_pct"
echo "dfe_ck_overlap_ps = \$&overlap_ps"
echo "dfe_edge_s = \$&tedge"
echo "dfe_input_after_odd_ps = \$&input_after_odd_ps"
echo "dfe_end_after_edge_ps = \$&end_after_edge_ps"
echo "dfe_period_change_pct = \$&period_change_pct"
echo "dfe_half_rate_change_ps = \$&half_rate_change_ps"
echo "dfe_clock_to_rz_ps = \$&rz_ps"
echo "dfe_clock_to_d_ps = \$&d_ps"
echo "dfe_clock_to_d_zero_ps = \$&d_zero_ps"
echo "dfe_first_input_mv = \$&first_input_mv"
echo "dfe_t90_ps = \$&t90_ps"
echo "dfe_t98_ps = \$&t98_ps"
echo "dfe_step_mv = \$&step_mv"
echo "progress: loop done"
.endc
.end
DECK
}

# Set-up deck
# Slot 0 holds a data slicer whose input settles 60 ps ahead of the edge, and slots 1 and up
# hold one slicer each with its step at a lead under test. Every round of the search runs
# the same deck, so that the clock edge stays where the first round measured it.
setup_deck() {
  local t_stop=$1
  shift
  local slot=0 t_in
  cat <<DECK
* Data slicer set-up time at ${corner}
.include $header
.include $netlist
.param wfb=$wire_mult

$(supplies)

$(clocks ck0=$((setup_tests + 1)))

DECK
  for t_in in "$@"; do
    cat <<SLOT
* slot $slot, input behind the summer's 135 ohm load, -50 to +50 mVd in 5 ps from $t_in s
* The odd slicer's place is held, so dfe_sel follows the even slicer alone.
Vip$slot ip$slot 0 PULSE(0.475 0.525 $t_in 5p 5p 10n 20n)
Vin$slot in$slot 0 PULSE(0.525 0.475 $t_in 5p 5p 10n 20n)
Rsp$slot ip$slot sum_p$slot 135
Rsn$slot in$slot sum_n$slot 135
Xse$slot sum_p$slot sum_n$slot ck0 rze_p$slot rze_n$slot qe$slot qeb$slot low low low low low low en vdd 0 slicer
Xsel$slot rze_p$slot rze_n$slot low low d$slot db$slot en vdd 0 dfe_sel
Cd$slot d$slot 0 {4f*cscale}
Cdb$slot db$slot 0 {4f*cscale}
Cqe$slot qe$slot 0 {2f*cscale}
Cqeb$slot qeb$slot 0 {2f*cscale}
$(for n in sum_p sum_n d db rze_p rze_n; do echo "Cw_$n$slot $n$slot 0 {0.15f*cscale*wfb}"; done)

SLOT
    slot=$((slot + 1))
  done
  cat <<DECK
.options klu method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
tran 1p $t_stop 0 1p
let vmid_v = v(vdd)[0]/2
set vmid_s = "\$&vmid_v"
let vmid = \$vmid_s
let t_look = ${setup_edge_guess} - 40e-12
meas tran tedge when v(ck0)=vmid rise=1 td=t_look
echo "setup_edge_s = \$&tedge"
DECK
  # A slot whose rz_p never rises decided the old value, which counts as a miss.
  for ((slot = 0; slot < $#; slot++)); do
    cat <<SLOT
let rzmax$slot = maximum(v(rze_p$slot))
let delay$slot = -1
if rzmax$slot gt vmid
  meas tran trz$slot when v(rze_p$slot)=vmid rise=1 td=tedge
  let delay$slot = (trz$slot - tedge)*1e12
end
echo "setup_slot${slot}_clock_to_rz_ps = \$&delay$slot"
SLOT
  done
  cat <<DECK
echo "progress: set-up round done"
.endc
.end
DECK
}

# Set-up search
# Each round tests setup_tests leads at once and cuts the candidates lo to hi into
# setup_tests + 1 parts. hi = 31 stands for no pass up to 30 ps. Leads count from the first round's own edge. That round is placed by the
# loop deck's edge, so its leads are a fraction of a picosecond off the whole picosecond: a
# pass at lead a puts the set-up time at or below ceil(a), a miss above floor(a).
setup_search() {
  local lo=-20 hi=31 round=0 t_base=$1 t_stop=$2 n j lead t_in reference line slot
  local -a leads times
  while [ "$lo" -lt "$hi" ]; do
    round=$((round + 1))
    [ "$round" -le 6 ] || { echo "dfe: the set-up search did not close after 6 rounds" >&2; return 1; }
    n=$((hi - lo + 1))
    leads=()
    [ "$round" = 1 ] && leads=("${setup_first_leads[@]}")
    for ((j = ${#leads[@]} + 1; j <= setup_tests; j++)); do
      lead=$((lo + (j * n + setup_tests) / (setup_tests + 1) - 1))
      if [ "$j" -lt "$n" ] && [ "$lead" -lt "$hi" ]; then leads+=("$lead"); else leads+=(60); fi
    done
    times=("$(awk -v t="$t_base" 'BEGIN { printf "%.6e", t - 60e-12 }')")
    for lead in "${leads[@]}"; do
      times+=("$(awk -v t="$t_base" -v l="$lead" 'BEGIN { printf "%.6e", t - l*1e-12 }')")
    done
    setup_deck "$t_stop" "${times[@]}" > "setup$round.sp"
    echo "dfe: set-up round $round, leads ${leads[*]} ps, set-up between $lo and $hi ps" >&2
    local status=0
    ngspice -b "setup$round.sp" > "setup$round.log" 2>&1 || status=$?
    local figures=(setup_edge_s)
    for ((slot = 0; slot <= setup_tests; slot++)); do figures+=("setup_slot${slot}_clock_to_rz_ps"); done
    check "setup$round.log" "$status" "${figures[@]}" || return 1
    local edge
    edge=$(value setup_edge_s "setup$round.log")
    [ "$round" = 1 ] && t_base=$edge
    reference=$(value setup_slot0_clock_to_rz_ps "setup$round.log")
    awk -v r="$reference" 'BEGIN { exit !(r > 0) }' \
      || { echo "dfe: the settled slicer of set-up round $round did not decide the new value" >&2; return 1; }
    if [ "$round" = 1 ]; then
      echo "setup_reference_clock_to_rz_ps = $reference"
      t_stop=$(awk -v t="$edge" -v r="$reference" 'BEGIN { printf "%.6e", t + 1.1*r*1e-12 + 10e-12 }')
      reference_first=$reference
    fi
    # narrow lo and hi from every test slot
    line=$(awk -v edge="$t_base" -v own="$edge" -v r="$reference_first" -v lo="$lo" -v hi="$hi" -v list="${times[*]}" \
      -v round="$round" '
      function ceil(x) { return x == int(x) ? x : (x > 0 ? int(x) + 1 : int(x)) }
      function floor(x) { return x == int(x) ? x : (x > 0 ? int(x) : int(x) - 1) }
      { delay[substr($1, 11, index($1, "_clock") - 11)] = $3 }
      END {
        count = split(list, t, " ")
        for (slot = 1; slot < count; slot++) {
          a = sprintf("%.2f", (edge - t[slot + 1])*1e12) + 0
          if (a > 45) continue
          ok = delay[slot] > 0 && delay[slot] <= 1.1*r
          printf "setup round %d: step %.2f ps before the edge (%.3f ps before its own), within 10%% %d, clock to rz %.2f ps\n",
            round, a, (own - t[slot + 1])*1e12, ok, delay[slot] > "/dev/stderr"
          if (ok && ceil(a) < hi) hi = ceil(a)
          if (!ok && floor(a) + 1 > lo) lo = floor(a) + 1
        }
        print lo, hi
      }' <(grep -E "^setup_slot[0-9]+_clock_to_rz_ps = " "setup$round.log"))
    read -r lo hi <<< "$line"
    [ "$lo" -le "$hi" ] || { echo "dfe: set-up round $round passed at a shorter lead than it missed" >&2; return 1; }
  done
  echo "setup_transients = $round"
  echo "setup_ps = $lo"
  echo "progress: set-up search done"
}

# check a log
check() {
  local log=$1 status=$2
  shift 2
  if [ "$status" != 0 ]; then
    echo "dfe: ngspice stopped on $log (exit $status)" >&2; tail -5 "$log" >&2; exit 1
  fi
  # A failed gmin stepping is left to the check below, which needs a completed stepping after it.
  if grep -v -i "gmin stepping failed" "$log" \
      | grep -q -i -E "aborted|timestep too small|error|failed|no such vector|not found|iteration limit"; then
    echo "dfe: $log reports a failure" >&2
    grep -v -i "gmin stepping failed" "$log" \
      | grep -i -E "aborted|too small|error|failed|no such vector|not found|iteration limit" | head -5 >&2
    exit 1
  fi
  # A singular first Newton step or a failed gmin stepping counts only when gmin or source
  # stepping completes after it. With the ring held, the ss_hot decks find their operating
  # point only by source stepping.
  awk 'tolower($0) ~ /singular matrix|gmin stepping failed/ { open = 1 }
       tolower($0) ~ /(gmin|source) stepping completed/ { open = 0 }
       /No\. of Data Rows/ && open { exit 1 } END { if (open) exit 1 }' "$log" \
    || { echo "dfe: $log has a singular matrix or failed gmin stepping without a completed stepping" >&2; exit 1; }
  for figure in "$@"; do
    grep -q -E "^$figure = -?[0-9]" "$log" || { echo "dfe: $log printed no $figure" >&2; exit 1; }
  done
}
value() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' "${@:2}"; }

# CPU seconds of the children of a shell, from the output of times
cpu_seconds() {
  awk 'function seconds(text, parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
       FNR == 2 { total = seconds($1) + seconds($2); if (FILENAME ~ /before/) before = total; else after = total }
       END { printf "%.1f", after - before }' "$@"
}

# time the loop, which places its own input step and finds the edge
loop_deck > loop.sp
echo "dfe: timing the loop" >&2
status_loop=0
(ngspice -b loop.sp > loop.log 2>&1; status=$?; times > loop.times; exit $status) || status_loop=$?
check loop.log "$status_loop" dfe_edge_s dfe_input_after_odd_ps dfe_end_after_edge_ps dfe_t90_ps dfe_t98_ps \
  dfe_clock_to_rz_ps dfe_clock_to_d_ps dfe_clock_to_d_zero_ps dfe_half_rate_ps dfe_half_period_ps dfe_ck0_duty_pct \
  dfe_ck_overlap_ps dfe_period_change_pct dfe_half_rate_change_ps dfe_step_mv dfe_first_input_mv
t_edge=$(value dfe_edge_s loop.log)
setup_edge_guess=$t_edge

# search the set-up time, the first round placed by the loop's edge
echo "dfe: searching the set-up time" >&2
status_setup=0
(setup_search "$t_edge" "$(awk -v t="$t_edge" 'BEGIN { printf "%.6e", t + 90e-12 }')" > setup.txt
 status=$?; times > setup.times; exit $status) || status_setup=$?
times > times_after.txt

[ "$status_setup" = 0 ] || { echo "dfe: the set-up search stopped (exit $status_setup)" >&2; exit 1; }
for figure in setup_reference_clock_to_rz_ps setup_transients setup_ps; do
  grep -q -E "^$figure = -?[0-9]" setup.txt || { echo "dfe: the set-up search gave no $figure" >&2; exit 1; }
done
for file in loop_full.txt loop_step.txt; do
  [ -s "$file" ] || { echo "dfe: $file is missing" >&2; exit 1; }
done

# report and judge the figures
grep -E "^(dfe_[a-z0-9_]+|setup_[a-z_]+) = " loop.log setup.txt -h
setup=$(value setup_ps setup.txt)
# A set-up of 31 means that the slicer missed even 30 ps ahead, -20 that it never missed.
awk -v s="$setup" 'BEGIN { exit !(s < 31 && s > -20) }' || { echo "dfe: no set-up time found between -20 and 30 ps (setup_ps = $setup)" >&2; exit 1; }
t90=$(value dfe_t90_ps loop.log)
t98=$(value dfe_t98_ps loop.log)
d_ps=$(value dfe_clock_to_d_ps loop.log)
d_zero=$(value dfe_clock_to_d_zero_ps loop.log)
half_rate=$(value dfe_half_rate_ps loop.log)
# the input must step where the run placed it, and the run must reach past the ring check
input_after=$(value dfe_input_after_odd_ps loop.log)
end_after=$(value dfe_end_after_edge_ps loop.log)
awk -v i="$input_after" -v e="$end_after" 'BEGIN { exit !(i > 19 && i < 21 && e > 505) }' \
  || { echo "dfe: the input crossed its middle $input_after ps after the odd edge, not 20, or the run ended $end_after ps after the timed edge" >&2; exit 1; }
# the ring must have settled by the timed edge
period_change=$(value dfe_period_change_pct loop.log)
half_rate_change=$(value dfe_half_rate_change_ps loop.log)
awk -v p="$period_change" -v h="$half_rate_change" 'BEGIN { exit !(p > -0.2 && p < 0.2 && h > -0.5 && h < 0.5) }' \
  || { echo "dfe: the ring has not settled at ck0 rise $even_rise (next period $period_change %, next ck180 spacing $half_rate_change ps away)" >&2; exit 1; }
# The step must follow the decision at the even edge. At weight 0 no tap pulls against the
# input, so d may rise earlier, even at the odd edge before (ss_hot), which moves no current.
awk -v d="$d_ps" -v z="$d_zero" -v t="$t90" -v h="$half_rate" \
  'BEGIN { exit !(d > 0 && d < h && z > -h && z < h && t > d) }' \
  || { echo "dfe: d did not rise at the even edge (clock to d $d_ps ps at code 63 and $d_zero ps at weight 0, t90 $t90 ps)" >&2; exit 1; }
awk -v s="$half_rate" 'BEGIN { exit !(s > 100 && s < 150) }' \
  || { echo "dfe: ck180 rises $half_rate ps after ck0, outside 100 to 150 ps" >&2; exit 1; }
awk -v t90="$t90" -v t98="$t98" -v s="$setup" -v h="$half_rate" 'BEGIN {
  printf "margin90_ps = %.2f\nmargin98_ps = %.2f\nmargin98_at_125_ps = %.2f\n", h - s - t90, h - s - t98, 125 - s - t98 }'

# CPU of every ngspice run, from the shell
echo "dfe_cpu_loop_s = $(cpu_seconds /dev/null loop.times)"
echo "dfe_cpu_setup_s = $(cpu_seconds /dev/null setup.times)"
echo "dfe_cpu_s = $(cpu_seconds times_before.txt times_after.txt)"
