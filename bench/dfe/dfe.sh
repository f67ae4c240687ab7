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

# clock loads that the decks hold as capacitors (fF)
# Each is the charge that the real blocks draw from their clock over a rise, divided by the
# supply, with the blocks driven at tt (bench/blocks/clock_loads.sp, schematic). They are gate
# charge, so they stay fixed over the corners and do not follow cscale.
declare -A load_other=([ck0]=4.45 [ck180]=4.30 [ck90]=0.83 [ck270]=0.83)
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
Ven en 0 PWL(0 0 50p 0 65p {vdd})
SUP
}

cat > .spiceinit <<INIT
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
INIT

# Clock deck
# It finds the edges that the other decks place their input steps by. Both of them measure
# their own edges again, which move by well under a picosecond with the slicers as transistors.
cat > clock.sp <<DECK
* Slicer clocks from the ring at ${corner}
.include $header
.include $netlist

$(supplies)

$(clocks ck0=0 ck180=0)

.options klu method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
tran 1p 0.95n 0 1p
let vmid = v(vdd)[0]/2
meas tran tedge when v(ck0)=vmid rise=$even_rise
let t_look = tedge - 200e-12
meas tran todd_before when v(ck180)=vmid rise=1 td=t_look
echo "clock_edge_s = \$&tedge"
echo "clock_odd_before_s = \$&todd_before"
.endc
.end
DECK

# one DFE loop: summer, both taps, both data slicers and dfe_sel, nets named with a suffix
loop_copy() {
  local x=$1 weight=$2
  cat <<COPY
Rcp$x ctle_cp ctle_p$x 680
Rcn$x ctle_cn ctle_n$x 680
Vdw$x dw$x 0 $weight
Xsum$x ctle_p$x ctle_n$x sum_p$x sum_n$x vbn vdd 0 summer wfb={wfb}
Xdt$x d$x db$x dw$x dw$x dw$x dw$x dw$x dw$x dsgn sum_p$x sum_n$x vbn vdd 0 dt_tap wfb={wfb}
Xiir$x d$x db$x low low low low low low low low low low low sum_p$x sum_n$x vbn vdd 0 iir_tap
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
  local t_edge=$1 t_step=$2 t_stop=$3
  cat <<DECK
* DFE loop: summer, both taps, both data slicers and dfe_sel at ${corner}
.include $header
.include $netlist
.param wfb=$wire_mult

$(supplies)

$(clocks ck0=2 ck180=2)

* CTLE output stand-in, 0.53 V behind its 680 ohm load, at -70 and +70 mV a side
* The step starts 10 ps after the odd edge before the even edge that the bench times.
Vcp ctle_cp 0 PULSE(0.46 0.60 $t_step 20p 20p 10n 20n)
Vcn ctle_cn 0 PULSE(0.60 0.46 $t_step 20p 20p 10n 20n)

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
tran 1p $t_stop 0 1p
let vmid_v = v(vdd)[0]/2
set vmid_s = "\$&vmid_v"
linearize v(sum_p) v(sum_n) v(sum_p0) v(sum_n0) v(ck0) v(ck180) v(d) v(d0) v(rze_p)
let vmid = \$vmid_s
let t_look = $t_edge - 40e-12
let t_input = $t_step
meas tran tedge when v(ck0)=vmid rise=1 td=t_look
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
let t_from = tedge + 430e-12
let t_to = tedge + 630e-12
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
let edge_offset_ps = (tedge - $t_edge)*1e12
let period_change_pct = ((tnext2 - tnext)/(tnext - tedge) - 1)*100
let half_rate_change_ps = (todd2 - tnext)*1e12 - half_rate_ps
let t90_ps = (t90abs - tedge)*1e12
let t98_ps = (t98abs - tedge)*1e12
let step_mv = (vfinal - v0)*1e3
echo "dfe_half_rate_ps = \$&half_rate_ps"
echo "dfe_half_period_ps = \$&half_period_ps"
echo "dfe_ck0_duty_pct = \$&duty_pct"
echo "dfe_ck_overlap_ps = \$&overlap_ps"
echo "dfe_edge_offset_ps = \$&edge_offset_ps"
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
setup_deck() {
  local t_edge=$1 t_stop=$2
  cat <<DECK
* Data slicer set-up time at ${corner}
.include $header
.include $netlist
.param wfb=$wire_mult

$(supplies)

$(clocks ck0=1)

* input behind the summer's 135 ohm load, -50 to +50 mVd in 5 ps, 0.5 V common mode
* The control block moves the step's time.
Vip ip 0 PULSE(0.475 0.525 10n 5p 5p 10n 20n)
Vin in 0 PULSE(0.525 0.475 10n 5p 5p 10n 20n)
Rsp ip sum_p 135
Rsn in sum_n 135

* the odd slicer's place is held, so dfe_sel follows the even slicer alone
Xse sum_p sum_n ck0 rze_p rze_n qe qeb low low low low low low en vdd 0 slicer
Xsel rze_p rze_n low low d db en vdd 0 dfe_sel
Cd d 0 {4f*cscale}
Cdb db 0 {4f*cscale}
Cqe qe 0 {2f*cscale}
Cqeb qeb 0 {2f*cscale}
$(for n in sum_p sum_n d db rze_p rze_n; do echo "Cw_$n $n 0 {0.15f*cscale*wfb}"; done)

.options klu method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1

* settled input: the step 60 ps before the edge
let tin = $t_edge - 60e-12
alter @vip[pulse] = [ 0.475 0.525 \$&tin 5p 5p 10n 20n ]
alter @vin[pulse] = [ 0.525 0.475 \$&tin 5p 5p 10n 20n ]
tran 1p $t_stop 0 1p
let vmid = v(vdd)/2
let vmid_v = vmid[0]
set vmid_s = "\$&vmid_v"
meas tran tedge when v(ck0)=\$vmid_s rise=1 td=$(awk -v t="$t_edge" 'BEGIN { printf "%.4e", t - 40e-12 }')
meas tran trz_ref when v(rze_p)=\$vmid_s rise=1 td=tedge
let ref_ps = (trz_ref - tedge)*1e12
set tedge_s = "\$&tedge"
set ref_s = "\$&ref_ps"
echo "setup_reference_clock_to_rz_ps = \$&ref_ps"
* a run need not go past the latest delay that still counts
let t_end = tedge + 1.1*ref_ps*1e-12 + 10e-12
set stop_s = "\$&t_end"
destroy all

* Bisect the latest start at which the slicer decides the new value with its clock-to-rz delay
* within 10% of the settled one, between 30 and -20 ps before the edge in whole picoseconds.
* Either end is run only when the bisection reaches it: a miss at 30 ps or a pass at -20 ps
* leaves no set-up time in the range.
let pass = 30
let miss = -20
let pass_known = 0
let miss_known = 0
let setup = 99
let runs = 0
while runs lt 12
  if pass - miss gt 1
    let lead = floor((pass + miss)/2)
  else
    if pass_known eq 0
      let lead = pass
    else
      if miss_known eq 0
        let lead = miss
      else
        let setup = pass
        break
      end
    end
  end
  let tin = \$tedge_s - lead*1e-12
  alter @vip[pulse] = [ 0.475 0.525 \$&tin 5p 5p 10n 20n ]
  alter @vin[pulse] = [ 0.525 0.475 \$&tin 5p 5p 10n 20n ]
  tran 1p \$stop_s 0 1p
  let rzmax = maximum(v(rze_p))
  set ok_s = 0
  let dly = 0
  if rzmax gt \$vmid_s
    meas tran trz when v(rze_p)=\$vmid_s rise=1 td=\$tedge_s
    let dly = (trz - \$tedge_s)*1e12
    if dly le 1.1*\$ref_s
      set ok_s = 1
    end
  end
  echo "setup bisection: step \$&lead ps before the edge, within 10% \$ok_s, clock to rz \$&dly ps"
  * the vectors of the run go, the loop's own live in the constant plot
  destroy all
  let runs = runs + 1
  if \$ok_s eq 1
    if lead eq miss
      let setup = miss
      break
    end
    let pass = lead
    let pass_known = 1
  else
    if lead eq pass
      let setup = 99
      break
    end
    let miss = lead
    let miss_known = 1
  end
end
echo "setup_transients = \$&runs"
echo "setup_ps = \$&setup"
.endc
.end
DECK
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

# run the clock deck
echo "dfe: finding the clock edges" >&2
status_clock=0
ngspice -b clock.sp > clock.log 2>&1 || status_clock=$?
check clock.log "$status_clock" clock_edge_s clock_odd_before_s
t_edge=$(value clock_edge_s clock.log)
t_odd=$(value clock_odd_before_s clock.log)

# write and run the loop and set-up decks, one thread each
t_step=$(awk -v t="$t_odd" 'BEGIN { printf "%.4e", t + 10e-12 }')
loop_deck "$t_edge" "$t_step" "$(awk -v t="$t_edge" 'BEGIN { printf "%.4e", t + 630e-12 }')" > loop.sp
setup_deck "$t_edge" "$(awk -v t="$t_edge" 'BEGIN { printf "%.4e", t + 90e-12 }')" > setup.sp
echo "dfe: timing the loop and bisecting the set-up time" >&2
status_loop=0
status_setup=0
{ ngspice -b loop.sp > loop.log 2>&1 || status_loop=$?; echo "$status_loop" > loop.status; } &
loop_job=$!
ngspice -b setup.sp > setup.log 2>&1 || status_setup=$?
wait $loop_job || true
status_loop=$(cat loop.status 2> /dev/null || echo "no status")
times > times_after.txt

check loop.log "$status_loop" dfe_t90_ps dfe_t98_ps dfe_clock_to_rz_ps dfe_clock_to_d_ps dfe_clock_to_d_zero_ps \
  dfe_half_rate_ps dfe_half_period_ps dfe_ck0_duty_pct dfe_ck_overlap_ps dfe_edge_offset_ps dfe_period_change_pct \
  dfe_half_rate_change_ps dfe_step_mv dfe_first_input_mv
check setup.log "$status_setup" setup_reference_clock_to_rz_ps setup_transients setup_ps
for file in loop_full.txt loop_step.txt; do
  [ -s "$file" ] || { echo "dfe: $file is missing" >&2; exit 1; }
done

# report and judge the figures
grep -E "^(dfe_[a-z0-9_]+|setup_[a-z_]+) = " loop.log setup.log -h
setup=$(value setup_ps setup.log)
# A set-up of 99 means that the slicer missed even 30 ps ahead, -20 that it never missed.
awk -v s="$setup" 'BEGIN { exit !(s < 40 && s > -20) }' || { echo "dfe: no set-up time found between -20 and 30 ps (setup_ps = $setup)" >&2; exit 1; }
t90=$(value dfe_t90_ps loop.log)
t98=$(value dfe_t98_ps loop.log)
d_ps=$(value dfe_clock_to_d_ps loop.log)
d_zero=$(value dfe_clock_to_d_zero_ps loop.log)
half_rate=$(value dfe_half_rate_ps loop.log)
offset=$(value dfe_edge_offset_ps loop.log)
awk -v o="$offset" 'BEGIN { exit !(o > -2 && o < 2) }' \
  || { echo "dfe: the loop deck's even edge is $offset ps from the clock deck's" >&2; exit 1; }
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
cpu=$(awk 'function seconds(text, parts) { split(text, parts, "m"); return parts[1] * 60 + parts[2] }
           FNR == 2 { total = seconds($1) + seconds($2); if (FILENAME ~ /after/) after = total; else before = total }
           END { printf "%.1f", after - before }' times_before.txt times_after.txt)
echo "dfe_cpu_s = $cpu"
