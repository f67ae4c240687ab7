#!/usr/bin/env bash
# Error slicer bench: threshold range, step, non-linearity and settling
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
vdd=${SIGNOFF_VDD:?}
run=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
meas=$root/build/meas
bench_name=err_slicer
source "$root/bench/front_end.sh"

command -v ngspice > /dev/null || { echo "err_slicer: ngspice is not on the path" >&2; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "err_slicer: PDK_ROOT is not set" >&2; exit 1; }
[ -x "$meas/err_threshold" ] || { echo "err_slicer: $meas/err_threshold is missing, run make first" >&2; exit 1; }
cd "$run"
echo "err_slicer: corner $corner" >&2
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# ck_err high time (s)
# ck_err copies one ck0 high phase in four. The least ck0 duty in the clock bench's records
# is 49.40% (ss_hot), so every corner gets 123.5 ps, the shortest evaluation the lane gives.
high=123.5e-12

# settling steps: code 0 until 1 ns, 32 until 10 ns, then 16 until 19 ns
settle_steps="1e-9:32,10e-9:16"
settle_end=19e-9

# measure the summer common mode in calibration and in run
summer_cm
cm=$(awk -v r="$cm_run_mv" 'BEGIN { printf "%.6f", r / 1000 }')

# place the error slicer on the summer load, the ck_err driver and a demux input
# Arguments: the code sources, the clock's period and the input in mV.
dut=$(instance_line Xdut err_slicer in_p=in_p in_n=in_n clk=ck_err q=q \
  h0=h0 h1=h1 h2=h2 h3=h3 h4=h4 h5=h5 h6=h6 en=en vdd=vdd_err vss=0) || exit 1
circuit() {
  local codes=$1 period=$2 input_mv=$3
  cat <<DECK
.include $header
.include $netlist

Vdd vdd 0 {vdd}
Vdd_err vdd_err 0 {vdd}

* en rises before the first clock edge, so the operating point has one state
Ven en 0 PWL(0 0 10p 0 20p {vdd})

* ck_err as clkbuf drives it: NAND of the restored phase and en_err, then 2/3 fins
* with the dummy inverter and its load, from a phase with 10 ps edges
Va0 a0 0 PULSE(0 {vdd} 25p 10p 10p $high $period)
Ven_err en_err 0 {vdd}
Npnea ge a0 vdd vdd pmos_lvt l=20n nfin=2
Npneb ge en_err vdd vdd pmos_lvt l=20n nfin=2
Nnea ge a0 se 0 nmos_lvt l=20n nfin=3
Nneb se en_err 0 0 nmos_lvt l=20n nfin=3
No_e ck_err ge 0 0 nmos_lvt l=20n nfin=2
Npo_e ck_err ge vdd vdd pmos_lvt l=20n nfin=3
Nl_e dl ge 0 0 nmos_lvt l=20n nfin=4
Npl_e dl ge vdd vdd pmos_lvt l=20n nfin=5
Cl_dl dl 0 {2f*cscale}
Ndmen dke ck_err 0 0 nmos_lvt l=20n nfin=22
Ndmep dke ck_err vdd vdd pmos_lvt l=20n nfin=22
Cl_dke dke 0 {4.4f*cscale}

* summer output: its load resistor at its common mode in run
Vip ip 0 $(awk -v c="$cm" -v d="$input_mv" 'BEGIN { printf "%.6f", c + d / 2000 }')
Vin in 0 $(awk -v c="$cm" -v d="$input_mv" 'BEGIN { printf "%.6f", c - d / 2000 }')
Rsp ip in_p {135*rscale}
Rsn in in_n {135*rscale}

* threshold code
$codes

$dut

* demux error flop input on q, master transparent
Ngd q vdd md 0 nmos_lvt l=20n nfin=1
Npgd q 0 md vdd pmos_lvt l=20n nfin=1
Nid mdi md 0 0 nmos_lvt l=20n nfin=1
Npid mdi md vdd vdd pmos_lvt l=20n nfin=1

* wire load
$(for n in a0 ge se dl dke ck_err in_p in_n q md mdi; do echo "Cw_$n $n 0 {0.15f*cscale}"; done)
DECK
}

# write the settling deck
# ck_err runs at 1 GHz as in the lane, input 20 mV below the threshold of code 0, so every
# decision is a clear 0 and the gates see the kickback of every evaluation.
steps_pwl() {
  local bit=$1 level=0 points="0 0" item time code value
  for item in ${settle_steps//,/ }; do
    time=${item%%:*}
    code=${item#*:}
    value=$(( ${code#-} >> bit & 1 ))
    [ "$bit" = 6 ] && value=$(( code < 0 ? 1 : 0 ))
    if [ "$value" != "$level" ]; then
      points="$points $time $(( level ))*{vdd} $(awk -v t="$time" 'BEGIN { printf "%.4e", t + 20e-12 }') $value*{vdd}"
      level=$value
    fi
  done
  echo "$points" | sed 's/\b0\*{vdd}/0/g; s/\b1\*{vdd}/{vdd}/g'
}
codes_pwl=$(for bit in 0 1 2 3 4 5 6; do echo "Vh$bit h$bit 0 PWL($(steps_pwl $bit))"; done)
{
  echo "* err_slicer threshold settling at ${corner}"
  circuit "$codes_pwl" 1n -20
  cat <<DECK

* At a 10 ps step the lane's first ck_err edge stopped the run at tt. At 5 ps and 10 ps the
* gate difference came within 0.003 mV of a 1 ps step.
* Without rshunt the operating point failed at ss_cold.
.options method=gear reltol=1e-4 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 2p $settle_end 0 5p
let gate_mv = 1000*(v(xdut.gtp) - v(xdut.gtn))
wrdata settle.txt gate_mv
.endc
.end
DECK
} > settle.sp
echo "err_slicer: settling transient" >&2
ngspice -b settle.sp > settle.log 2>&1 || { echo "err_slicer: ngspice failed on settle.sp" >&2; tail -20 settle.log >&2; exit 1; }
if grep -q -i -E "aborted|timestep too small|^ *error" settle.log; then
  echo "err_slicer: ngspice reported a failure in settle.sp" >&2; grep -i -E "aborted|too small|^ *error" settle.log | head >&2; exit 1
fi

# write the decision deck, which err_threshold drives through a pipe
{
  echo "* err_slicer threshold at ${corner}"
  circuit "$(for bit in 0 1 2 3 4 5 6; do echo "Vh$bit h$bit 0 0"; done)" 1n 0
  cat <<DECK

* The first operating point fails its direct Newton run, and source stepping then takes about
* 90 Newton steps with rshunt, against 470 without. err_threshold starts every later one from
* a .nodeset of the first, moved to its code, which converges directly.
.options method=gear reltol=1e-4 rshunt=1e9 gminsteps=0
.end
DECK
} > threshold.sp

# measure every code, the trip points and the settling
echo "err_slicer: threshold of every code" >&2
"$meas/err_threshold" --deck threshold.sp --vdd "$vdd" --cm "$cm" --supply vdd_err \
  --settle-wave settle.txt --settle-steps "$settle_steps" --settle-end "$settle_end" \
  --log ngspice.log --table-out codes.txt --step-out threshold_step.txt

# sum the CPU of every simulation in this bench
times > times.txt
awk 'NR == 2 { total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "bench_cpu_s = %.1f\n", total }' times.txt
