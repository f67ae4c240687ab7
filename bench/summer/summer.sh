#!/usr/bin/env bash
# Summer bench: gain, common mode and both taps at one corner
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
vdd=${SIGNOFF_VDD:?}
run=${SIGNOFF_DIR:?}
meas=$root/build/meas
ui=125e-12
source "$root/bench/wire.sh"

for tool in tap_step summer_gain; do
  [ -x "$meas/$tool" ] || { echo "summer: $meas/$tool is missing, run make first" >&2; exit 1; }
done
cd "$run"
echo "summer: corner $corner, wire-load multiplier $wire_mult" >&2
echo "wire_mult = $wire_mult"

# IIR cases: tau code, weight and length of the transient
# The tau-15 cases stop 6 ns after d, 5 to 7 time constants, which moved no fitted figure by
# 0.25% against 8 ns. The tau-0 cases keep 1.4 ns, because a slow part of their tail still
# moves the fit.
iir_cases="0:8:1.6n 0:31:1.6n 0:63:1.6n 15:8:6.2n 15:31:6.2n 15:63:6.2n"

# code bits for the control block
set_bits() {
  local prefix=$1 value=$2 width=$3 i
  for ((i = 0; i < width; i++)); do
    if (( (value >> i) & 1 )); then echo "alter v$prefix$i \$vh"; else echo "alter v$prefix$i 0"; fi
  done
}

iir_runs() {
  local case tau weight stop
  for case in $iir_cases; do
    IFS=: read -r tau weight stop <<< "$case"
    echo "* IIR at tau code $tau, weight $weight"
    set_bits t "$tau" 4
    set_bits iw "$weight" 6
    echo "tran 0.5p $stop 0 2p"
    echo "wrdata iir_t${tau}_w${weight}.txt v(sum_p) v(sum_n) v(d)"
    echo "echo \"IIR tau code $tau weight $weight done\""
    echo "destroy all"
  done
}

cat > summer.sp <<DECK
* summer with DT and IIR taps at ${corner}
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param wfb=$wire_mult

* supplies and bias
Vdd vdd 0 {vdd}
Vsum vsum 0 {vdd}
Vbench vbench 0 {vdd}
Vdrive vdrive 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Xbias iref vbn vbc vdd 0 bias

* far end, differential only, so the pads rest at vcm
* The ramp sweeps the summer input for the gain and is flattened for the tap steps.
Vramp src_p src_n pulse(-0.4 0.4 0.2n 3n 3n 10n 40n)
Rsp src_p pad_p 50
Rsn src_n pad_n 50
Cpad_p pad_p 0 200f
Cpad_n pad_n 0 200f

* front end
Vcal cal 0 0
Vchg chg 0 0
Xterm pad_p pad_n in_p in_n vcm cal chg vbn vdd 0 rx_term
Xctle in_p in_n ctle_p ctle_n vbn vdd 0 ctle

* latch output like dfe_sel, 10-fin pull-up and 5-fin pull-down
Vxa xa 0 pulse({vdd} 0 200p 10p 10p 20n 40n)
Vxb xb 0 pulse(0 {vdd} 200p 10p 10p 20n 40n)
Nda_n d xa 0 0 nmos_lvt l=20n nfin=5
Nda_p d xa vdrive vdrive pmos_lvt l=20n nfin=10
Ndb_n db xb 0 0 nmos_lvt l=20n nfin=5
Ndb_p db xb vdrive vdrive pmos_lvt l=20n nfin=10

* codes
$(for i in 0 1 2 3 4 5; do echo "Vdw$i dw$i 0 0"; echo "Viw$i iw$i 0 0"; done)
$(for i in 0 1 2 3; do echo "Vt$i t$i 0 0"; done)
Vdsg dsg 0 0
Visg isg 0 0

* blocks under test, named as in the lane
* on their own supply, so its current is theirs alone
Xsum ctle_p ctle_n sum_p sum_n vbn vsum 0 summer wfb={wfb}
Xdt d db dw0 dw1 dw2 dw3 dw4 dw5 dsg sum_p sum_n vbn vsum 0 dt_tap wfb={wfb}
Xiir d db iw0 iw1 iw2 iw3 iw4 iw5 isg t0 t1 t2 t3 0 sum_p sum_n vbn vsum 0 iir_tap

* slicer inputs in reset, four slicers and the error slicer
$(for s in e x o y r; do
  echo "Nld_p$s vdd sum_p ltl$s 0 nmos_lvt l=20n nfin=4"
  echo "Nld_n$s vdd sum_n ltl$s 0 nmos_lvt l=20n nfin=4"
  echo "Nld_t$s ltl$s 0 0 0 nmos_lvt l=20n nfin=6"
  echo "Cw_ltl$s ltl$s 0 {0.15f*cscale}"
done)

* wire load on every joining net, wfb times 0.15 fF on the summer and DT feedback nets as in the lane
$(for n in vbn vbc vcm in_p in_n ctle_p ctle_n; do echo "Cw_$n $n 0 {0.15f*cscale}"; done)
$(for n in sum_p sum_n d db; do echo "Cw_$n $n 0 {0.15f*cscale*wfb}"; done)

.options method=gear
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vh = v(vdd)
set vh = "\$&vh"
destroy all

* hold the input at zero
alter @vramp[pulse] = [ 0 0 0.2n 3n 3n 10n 40n ]

* common mode with both taps at zero
op
let cm_zero = (v(sum_p) + v(sum_n))/2
let supply_zero = -1000*i(vsum)
echo "summer_cm_zero_v = \$&cm_zero"
echo "summer_supply_zero_ma = \$&supply_zero"
echo "summer_tail_v = \$&v(xsum.tail)"
destroy all

* common mode with both taps at full scale, both states of d
$(set_bits dw 63 6)
$(set_bits iw 63 6)
op
let cm_full_d0 = (v(sum_p) + v(sum_n))/2
echo "summer_cm_full_d0_v = \$&cm_full_d0"
destroy all
alter @vxa[pulse] = [ 0 \$vh 200p 10p 10p 20n 40n ]
alter @vxb[pulse] = [ \$vh 0 200p 10p 10p 20n 40n ]
op
let cm_full_d1 = (v(sum_p) + v(sum_n))/2
let supply_full = -1000*i(vsum)
echo "summer_cm_full_d1_v = \$&cm_full_d1"
echo "d_at_full_d1_v = \$&v(d)"
echo "summer_supply_full_ma = \$&supply_full"
destroy all
alter @vxa[pulse] = [ \$vh 0 200p 10p 10p 20n 40n ]
alter @vxb[pulse] = [ 0 \$vh 200p 10p 10p 20n 40n ]
echo "common mode done"

* DT step at full scale
$(set_bits iw 0 6)
tran 0.5p 0.6n 0 1p
wrdata dt_step.txt v(sum_p) v(sum_n) v(d)
echo "DT step done"
destroy all

* ramp the input with both taps at zero
$(set_bits dw 0 6)
alter @vramp[pulse] = [ -0.4 0.4 0.2n 3n 3n 10n 40n ]
tran 1p 3.2n 0 5p
wrdata ramp.txt v(ctle_p) v(ctle_n) v(sum_p) v(sum_n)
echo "input ramp done"
destroy all
alter @vramp[pulse] = [ 0 0 0.2n 3n 3n 10n 40n ]

$(iir_runs)
.endc
.end
DECK

# simulate
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
echo "summer: simulating" >&2
TIMEFORMAT='%U %S'
{ time ngspice -b summer.sp > ngspice.log 2>&1; } 2> cpu.txt \
  || { echo "summer: ngspice failed" >&2; tail -30 ngspice.log >&2; exit 1; }
if grep -q -i -E "aborted|timestep too small|error|no such vector|not found|stepping failed|iteration limit" ngspice.log; then
  echo "summer: ngspice reported a failure" >&2
  grep -i -E "aborted|too small|error|no such vector|not found|stepping failed|iteration limit" ngspice.log | head >&2
  exit 1
fi

# A singular first Newton step counts only when gmin stepping does not complete after it.
awk '/singular matrix/ { open = 1 } /gmin stepping completed/ { open = 0 }
     /No\. of Data Rows/ && open { exit 1 } END { if (open) exit 1 }' ngspice.log \
  || { echo "summer: singular matrix without a completed gmin stepping" >&2; exit 1; }

# operating-point figures
ops="summer_cm_zero_v summer_supply_zero_ma summer_tail_v summer_cm_full_d0_v summer_cm_full_d1_v summer_supply_full_ma"
for name in $ops; do
  line=$(grep -E "^$name = " ngspice.log | tail -1) || { echo "summer: $name not printed" >&2; exit 1; }
  value=${line#*= }
  [[ $value =~ ^-?[0-9.]+([eE][-+]?[0-9]+)?$ ]] || { echo "summer: $name is not a number ($value)" >&2; exit 1; }
  echo "$name = $value"
done
grep -E '^summer_cm_(zero|full_d[01])_v = ' ngspice.log | awk '
  $1 == "summer_cm_zero_v" { zero = $3 }
  { low = (NR == 1 || $3 < low) ? $3 : low; high = (NR == 1 || $3 > high) ? $3 : high }
  END {
    if (NR != 3) exit 1
    printf "summer_cm_min_v = %.5f\nsummer_cm_max_v = %.5f\n", low, high
    shift = 1000 * (high - zero); other = 1000 * (zero - low)
    printf "summer_cm_shift_mv = %.3f\n", (other > shift ? other : shift)
  }' || { echo "summer: common-mode figures incomplete" >&2; exit 1; }

# measure
for file in dt_step.txt ramp.txt; do
  [ -s "$file" ] || { echo "summer: $file was not written" >&2; exit 1; }
done
vth=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
"$meas/tap_step" --wave dt_step.txt --pos 'v(sum_p)' --neg 'v(sum_n)' --d 'v(d)' --vth "$vth" \
  --from 0 --to 0.599e-9 --ui $ui --shape step --name dt > dt.txt
awk '$1 == "dt_reach_mv" { print "dt_tap_mv = " $3; next } { print }' dt.txt
"$meas/summer_gain" --wave ramp.txt --in-pos 'v(ctle_p)' --in-neg 'v(ctle_n)' --out-pos 'v(sum_p)' --out-neg 'v(sum_n)' \
  --from 0.2e-9 --to 3.199e-9 --limit 0.025 --name summer_gain

: > iir.txt
for case in $iir_cases; do
  IFS=: read -r tau weight stop <<< "$case"
  file=iir_t${tau}_w${weight}.txt
  [ -s "$file" ] || { echo "summer: $file was not written" >&2; exit 1; }
  to=$(awk -v s="$stop" 'BEGIN { sub(/n$/, "", s); printf "%.4e", s * 1e-9 - 1e-12 }')
  "$meas/tap_step" --wave "$file" --pos 'v(sum_p)' --neg 'v(sum_n)' --d 'v(d)' --vth "$vth" \
    --from 0 --to "$to" --ui $ui --skip 0.5 --shape exponential --name "iir_t${tau}_w${weight}" | tee -a iir.txt
done

# sign-off figures from the IIR cases
# tau_min_ui is the longest of the shortest code, tau_max_ui the shortest of the longest code,
# and the reach is the smaller of the two end codes at full weight.
awk '
  { split($1, part, "_"); key = part[2] "_" part[3] }
  $1 ~ /_tau_ui$/ && part[2] == "t0" { if (low == "" || $3 > low) low = $3 }
  $1 ~ /_tau_ui$/ && part[2] == "t15" { if (high == "" || $3 < high) high = $3 }
  $1 ~ /_fit_err_pct$/ { if (err == "" || $3 > err) err = $3 }
  $1 ~ /_w63_reach_mv$/ { if (reach == "" || $3 < reach) reach = $3 }
  END {
    if (low == "" || high == "" || err == "" || reach == "") exit 1
    print "tau_min_ui = " low
    print "tau_max_ui = " high
    print "iir_fit_err_pct = " err
    print "iir_tap_mv = " reach
  }' iir.txt || { echo "summer: IIR figures incomplete" >&2; exit 1; }

awk 'NF == 2 { printf "summer_cpu_s = %.1f\n", $1 + $2; found = 1 } END { if (!found) exit 1 }' cpu.txt \
  || { echo "summer: no CPU time recorded" >&2; exit 1; }
echo "summer: done" >&2
