#!/usr/bin/env bash
# DFE loop bench: the DT tap's step at the summer against the half-rate budget
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
source "$root/bench/wire.sh"

command -v ngspice > /dev/null || { echo "dfe: ngspice is not on the path" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "dfe: PDK_ROOT is not set" >&2; exit 1; }
cd "$run"
echo "dfe: corner $corner, wire-load multiplier $wire_mult on the summer and DT feedback nets" >&2
echo "wire_mult = $wire_mult"

# clock sources: 4 GHz at 0 and 180 degrees, 20 ps edges, through the buffers below
clocks() {
  cat <<CLK
Vck0 ckr0 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Vck180 ckr180 0 PULSE(0 {vdd} 225p 20p 20p 105p 250p)
* two-stage buffers, the output stage as clkbuf's (6 NMOS and 8 PMOS fins)
Npa0 cka0 ckr0 vdd vdd pmos_lvt l=20n nfin=3
Nna0 cka0 ckr0 0 0 nmos_lvt l=20n nfin=2
Npb0 ck0 cka0 vdd vdd pmos_lvt l=20n nfin=8
Nnb0 ck0 cka0 0 0 nmos_lvt l=20n nfin=6
Npa180 cka180 ckr180 vdd vdd pmos_lvt l=20n nfin=3
Nna180 cka180 ckr180 0 0 nmos_lvt l=20n nfin=2
Npb180 ck180 cka180 vdd vdd pmos_lvt l=20n nfin=8
Nnb180 ck180 cka180 0 0 nmos_lvt l=20n nfin=6
* demux and phase-detector gates that the lane hangs on ck0 and ck180
Cck0 ck0 0 {4f*cscale}
Cck180 ck180 0 {4f*cscale}
Cw_ck0 ck0 0 {0.15f*cscale}
Cw_ck180 ck180 0 {0.15f*cscale}
CLK
}

cat > .spiceinit <<INIT
osdi $PDK_ROOT/asap7/models/osdi/bsimcmg.osdi
set num_threads=1
INIT

# Loop deck
cat > loop.sp <<DECK
* DFE loop: summer, both taps, both data slicers and dfe_sel at ${corner}
.include $header
.include $netlist
.param wfb=$wire_mult

* supplies and bias
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Vlow low 0 0
Vhigh high 0 {vdd}
Xbias iref vbn vbc vdd 0 bias

* enable released before the first clock edge, as the lane releases it
Ven en 0 PWL(0 0 50p 0 65p {vdd})

$(clocks)

* CTLE output stand-in, 0.53 V behind its 680 ohm load, at -70 and +70 mV a side
* The step starts 20 ps after the third ck180 edge, 95 ps before the fourth ck0 edge.
Vcp ctle_cp 0 PWL(0 0.46 745p 0.46 765p 0.60)
Vcn ctle_cn 0 PWL(0 0.60 745p 0.60 765p 0.46)
Rcp ctle_cp ctle_p 680
Rcn ctle_cn ctle_n 680

* weight codes: DT every bit on one source, positive sign, so that the first 1 is decided
* on the summer's input less the tap, near the eye's inner edge; IIR at weight 0
Vdw dw 0 0
Vdsgn dsgn 0 {vdd}

* summer and taps as in the lane
Xsum ctle_p ctle_n sum_p sum_n vbn vdd 0 summer wfb={wfb}
Xdt d db dw dw dw dw dw dw dsgn sum_p sum_n vbn vdd 0 dt_tap wfb={wfb}
Xiir d db low low low low low low low low low low low sum_p sum_n vbn vdd 0 iir_tap

* both data slicers into dfe_sel, untrimmed
Xse sum_p sum_n ck0 rze_p rze_n qe qeb low low low low low low en vdd 0 slicer
Xso sum_p sum_n ck180 rzo_p rzo_n qo qob low low low low low low en vdd 0 slicer
Xsel rze_p rze_n rzo_p rzo_n d db en vdd 0 dfe_sel

* the two edge slicers and the error slicer, input pairs held in reset, as the summer bench
$(for s in x y r; do
  echo "Nld_p$s vdd sum_p ltl$s 0 nmos_lvt l=20n nfin=4"
  echo "Nld_n$s vdd sum_n ltl$s 0 nmos_lvt l=20n nfin=4"
  echo "Nld_t$s ltl$s 0 0 0 nmos_lvt l=20n nfin=6"
  echo "Cw_ltl$s ltl$s 0 {0.15f*cscale}"
done)

* demux and phase detector on q
Cqe qe 0 {2f*cscale}
Cqeb qeb 0 {2f*cscale}
Cqo qo 0 {2f*cscale}
Cqob qob 0 {2f*cscale}

* wire load on joining nets, wfb times 0.15 fF on the summer and DT feedback nets as in the lane
Cw_vbn vbn 0 {0.15f*cscale}
Cw_vbc vbc 0 {0.15f*cscale}
Cw_ctle_p ctle_p 0 {0.15f*cscale}
Cw_ctle_n ctle_n 0 {0.15f*cscale}
$(for n in sum_p sum_n d db rze_p rze_n rzo_p rzo_n; do echo "Cw_$n $n 0 {0.15f*cscale*wfb}"; done)

* A 1 ps maximum step: the figures are single picoseconds.
.options method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vh = "\$&vh"
destroy all

* DT at its end code
alter vdw dc=\$vh
tran 1p 1.5n 0 1p
linearize v(sum_p) v(sum_n) v(ck0) v(ck180) v(d) v(rze_p)
let vmid = \$vh/2
meas tran tedge when v(ck0)=vmid rise=4
meas tran todd when v(ck180)=vmid rise=4
meas tran trz when v(rze_p)=vmid rise=1 td=700p
meas tran td when v(d)=vmid rise=1 td=700p
let resp_full = v(sum_p) - v(sum_n)
meas tran first_input find resp_full at=tedge
let rz_ps = (trz - tedge)*1e12
let d_ps = (td - tedge)*1e12
let edge_spacing_ps = (todd - tedge)*1e12
let first_input_mv = first_input*1e3
echo "dfe_clock_to_rz_ps = \$&rz_ps"
echo "dfe_clock_to_d_ps = \$&d_ps"
echo "dfe_edge_spacing_ps = \$&edge_spacing_ps"
echo "dfe_first_input_mv = \$&first_input_mv"
set tedge_s = "\$&tedge"
set vmid_s = "\$&vmid"
set full = \$curplot
wrdata loop_full.txt resp_full v(d)
echo "progress: DT at code 63 done"

* DT at weight 0, the same decisions
alter vdw dc=0
tran 1p 1.5n 0 1p
linearize v(sum_p) v(sum_n) v(d)
let resp_zero = v(sum_p) - v(sum_n)
meas tran td_zero when v(d)=\$vmid_s rise=1 td=700p
let dstep = {\$full}.resp_full - resp_zero
meas tran v0 find dstep at=\$tedge_s
meas tran vfinal avg dstep from=1.3n to=1.5n
let l90 = v0 + 0.9*(vfinal - v0)
let l98 = v0 + 0.98*(vfinal - v0)
meas tran t90abs when dstep=l90 cross=LAST
meas tran t98abs when dstep=l98 cross=LAST
wrdata loop_step.txt dstep
let t90_ps = (t90abs - \$tedge_s)*1e12
let t98_ps = (t98abs - \$tedge_s)*1e12
let d_zero_ps = (td_zero - \$tedge_s)*1e12
let step_mv = (vfinal - v0)*1e3
echo "dfe_t90_ps = \$&t90_ps"
echo "dfe_t98_ps = \$&t98_ps"
echo "dfe_clock_to_d_zero_ps = \$&d_zero_ps"
echo "dfe_step_mv = \$&step_mv"
echo "progress: DT at weight 0 done"
.endc
.end
DECK

# Set-up deck
cat > setup.sp <<DECK
* Data slicer set-up time at ${corner}
.include $header
.include $netlist
.param wfb=$wire_mult

Vdd_ip vdd 0 {vdd}
Vlow low 0 0
Ven en 0 PWL(0 0 50p 0 65p {vdd})

$(clocks)

* input behind the summer's 135 ohm load, -50 to +50 mVd in 5 ps, 0.5 V common mode
* The control block moves the step's time.
Vip ip 0 PULSE(0.475 0.525 300p 5p 5p 10n 20n)
Vin in 0 PULSE(0.525 0.475 300p 5p 5p 10n 20n)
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

.options method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
* the clock edge that decides: the second ck0 edge
tran 1p 450p 0 1p
let vmid = v(vdd)/2
meas tran tedge when v(ck0)=vmid rise=2
let vmid_v = vmid[0]
set vmid_s = "\$&vmid_v"
set tedge_s = "\$&tedge"
set vh = "\$&v(vdd)"
destroy all

* settled input: the step 60 ps before the edge
let tin = \$tedge_s - 60e-12
alter @vip[pulse] = [ 0.475 0.525 \$&tin 5p 5p 10n 20n ]
alter @vin[pulse] = [ 0.525 0.475 \$&tin 5p 5p 10n 20n ]
tran 1p 450p 0 1p
meas tran trz_ref when v(rze_p)=\$vmid_s rise=1 td=\$tedge_s
let ref_ps = (trz_ref - \$tedge_s)*1e12
set ref_s = "\$&ref_ps"
echo "setup_reference_clock_to_rz_ps = \$&ref_ps"
destroy all

* Move the step later, 2 ps at a time from 30 ps before the edge, until the slicer misses
* or slows by more than 10%, then try the picosecond between.
let lead = 30
let setup = 99
let stride = 2
while lead ge -20
  let tin = \$tedge_s - lead*1e-12
  alter @vip[pulse] = [ 0.475 0.525 \$&tin 5p 5p 10n 20n ]
  alter @vin[pulse] = [ 0.525 0.475 \$&tin 5p 5p 10n 20n ]
  tran 1p 450p 0 1p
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
  echo "setup sweep: step \$&lead ps before the edge, within 10% \$ok_s, clock to rz \$&dly ps"
  * the vectors of the run go, the loop's own live in the constant plot
  destroy all
  if \$ok_s eq 1
    let setup = lead
  else
    if stride lt 1.5
      break
    end
    let lead = lead + 2
    let stride = 1
  end
  let lead = lead - stride
end
echo "setup_ps = \$&setup"
.endc
.end
DECK

# both decks at once, one thread each
status_loop=0
status_setup=0
TIMEFORMAT='%U %S'
{ time ngspice -b loop.sp > loop.log 2>&1 || status_loop=$?; } 2> loop.cpu &
loop_job=$!
{ time ngspice -b setup.sp > setup.log 2>&1 || status_setup=$?; } 2> setup.cpu
wait $loop_job || status_loop=$?

check() {
  local log=$1 status=$2
  shift 2
  if [ "$status" != 0 ]; then
    echo "dfe: ngspice stopped on $log (exit $status)" >&2; tail -5 "$log" >&2; exit 1
  fi
  if grep -q -i -E "aborted|timestep too small|error|failed|no such vector|not found|iteration limit" "$log"; then
    echo "dfe: $log reports a failure" >&2
    grep -i -E "aborted|too small|error|failed|no such vector|not found|iteration limit" "$log" | head -5 >&2
    exit 1
  fi
  # A singular first Newton step counts only when gmin stepping completes after it.
  awk '/singular matrix/ { open = 1 } /gmin stepping completed/ { open = 0 }
       /No\. of Data Rows/ && open { exit 1 } END { if (open) exit 1 }' "$log" \
    || { echo "dfe: $log has a singular matrix without a completed gmin stepping" >&2; exit 1; }
  for figure in "$@"; do
    grep -q -E "^$figure = -?[0-9]" "$log" || { echo "dfe: $log printed no $figure" >&2; exit 1; }
  done
}
check loop.log "$status_loop" dfe_t90_ps dfe_t98_ps dfe_clock_to_rz_ps dfe_clock_to_d_ps dfe_clock_to_d_zero_ps \
  dfe_edge_spacing_ps dfe_step_mv dfe_first_input_mv
check setup.log "$status_setup" setup_reference_clock_to_rz_ps setup_ps
for file in loop_full.txt loop_step.txt; do
  [ -s "$file" ] || { echo "dfe: $file is missing" >&2; exit 1; }
done

grep -E "^(dfe_[a-z0-9_]+|setup_[a-z_]+) = " loop.log setup.log -h
value() { awk -v n="$1" '$1 == n && $2 == "=" { print $3 }' loop.log setup.log; }
setup=$(value setup_ps)
# A set-up of 99 means that even 40 ps ahead the slicer missed, 40 ps means none was found later
awk -v s="$setup" 'BEGIN { exit !(s < 40 && s > -20) }' || { echo "dfe: no set-up time found in the sweep (setup_ps = $setup)" >&2; exit 1; }
t90=$(value dfe_t90_ps)
t98=$(value dfe_t98_ps)
d_ps=$(value dfe_clock_to_d_ps)
d_zero=$(value dfe_clock_to_d_zero_ps)
spacing=$(value dfe_edge_spacing_ps)
# The step must follow the decision at the even edge. At weight 0 no tap pulls against the
# input, so d may rise earlier, even at the odd edge before (ss_hot), which moves no current.
awk -v d="$d_ps" -v z="$d_zero" -v t="$t90" 'BEGIN { exit !(d > 0 && d < 125 && z > -125 && z < 125 && t > d) }' \
  || { echo "dfe: d did not rise at the even edge (clock to d $d_ps ps at code 63 and $d_zero ps at weight 0, t90 $t90 ps)" >&2; exit 1; }
awk -v s="$spacing" 'BEGIN { exit !(s > 124 && s < 126) }' || { echo "dfe: the clock edges are $spacing ps apart, not 125" >&2; exit 1; }
awk -v t90="$t90" -v t98="$t98" -v s="$setup" 'BEGIN {
  printf "margin90_ps = %.2f\nmargin98_ps = %.2f\n", 125 - s - t90, 125 - s - t98 }'
cpu=$(cat loop.cpu setup.cpu | awk '{ s += $1 + $2 } END { printf "%.1f", s }')
echo "dfe_cpu_s = $cpu"
