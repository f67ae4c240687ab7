#!/usr/bin/env bash
# Slicer bench: trim range and residual offset over the mismatch seeds
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
corner=${SIGNOFF_CORNER:?run through signoff sim or signoff run}
vdd=${SIGNOFF_VDD:?}
run=${SIGNOFF_DIR:?}
meas=$root/build/meas
table=$root/bench/mismatch/offsets.txt
instance=${SLICER_INSTANCE:-xse}
bench_name=slicer
source "$root/bench/front_end.sh"

for tool in slicer_trim mismatch_params hold_cal; do
  [ -x "$meas/$tool" ] || { echo "slicer: $meas/$tool is missing, run make first" >&2; exit 1; }
done
[ -f "$table" ] || { echo "slicer: mismatch table $table is missing" >&2; exit 1; }
grep -q "sigma 10 mV" "$table" || { echo "slicer: $table does not state a 10 mV sigma" >&2; exit 1; }
cd "$run"
echo "slicer: corner $corner, instance $instance, $(grep -c '^[0-9]' "$table") seeds" >&2
printf 'osdi %s\nset num_threads=1\n' "$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > .spiceinit

# summer common mode in calibration and in run
summer_cm

# slicer between the summer load and its next stages
dut=$(instance_line Xdut slicer in_p=in_p in_n=in_n clk=clk rz_p=rz_p rz_n=rz_n q=q qb=qb \
  t0=t0 t1=t1 t2=t2 t3=t3 t4=t4 t5=t5 en=en vdd=vdd vss=0) || exit 1
sel=$(instance_line Xsel dfe_sel rz_ep=rz_p rz_en=rz_n rz_op=rzo rz_on=rzo d=d db=db en=en vdd=vdd vss=0) || exit 1
{
  cat <<DECK
* slicer trip point and trim
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param dvt=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* clock through an inverter pair, 15 ps edges
* It rises at 5 ps, so that a decision's transient spends little time before its edge.
Vck ckr 0 PULSE(0 {vdd} 5p 15p 15p 110p 250p)
Npck1 ckm ckr vdd vdd pmos_lvt l=20n nfin=2
Nck1 ckm ckr 0 0 nmos_lvt l=20n nfin=2
Npck2 clk ckm vdd vdd pmos_lvt l=20n nfin=6
Nck2 clk ckm 0 0 nmos_lvt l=20n nfin=4
Cw_ckm ckm 0 {0.15f*cscale}
Cw_clk clk 0 {0.15f*cscale}

* summer output: its load resistor at its common mode
Vip ip 0 0.5
Vin in 0 0.5
Rsp ip in_p {135*rscale}
Rsn in in_n {135*rscale}
Cw_in_p in_p 0 {0.15f*cscale}
Cw_in_n in_n 0 {0.15f*cscale}

* trim bits
$(for i in 0 1 2 3 4 5; do echo "Vt$i t$i 0 0"; done)

$dut dvt={dvt}

* dfe_sel, with the other data slicer resting in reset
Vrzo rzo 0 0
$sel
Cd d 0 {4f*cscale}
Cdb db 0 {4f*cscale}

* bbpd and demux flop inputs on q, masters transparent
Ngb q vdd mb 0 nmos_lvt l=20n nfin=1
Npgb q 0 mb vdd pmos_lvt l=20n nfin=1
Nib mbi mb 0 0 nmos_lvt l=20n nfin=1
Npib mbi mb vdd vdd pmos_lvt l=20n nfin=1
Ngd q vdd md 0 nmos_lvt l=20n nfin=1
Npgd q 0 md vdd pmos_lvt l=20n nfin=1
Nid mdi md 0 0 nmos_lvt l=20n nfin=1
Npid mdi md vdd vdd pmos_lvt l=20n nfin=1

* wire load
$(for n in rz_p rz_n q qb d db mb mbi md mdi; do echo "Cw_$n $n 0 {0.15f*cscale}"; done)

.options method=gear reltol=1e-4
.end
DECK
} > slicer.sp

# trim ends, then calibrate and measure every seed
echo "slicer: trim search over the seeds" >&2
"$meas/slicer_trim" --deck slicer.sp --table "$table" --instance "$instance" --vdd "$vdd" \
  --cm-cal "$(awk -v c="$cm_cal_mv" 'BEGIN { print c / 1000 }')" --cm-run "$(awk -v r="$cm_run_mv" 'BEGIN { print r / 1000 }')" \
  --log ngspice.log --seeds-out seeds.txt
echo "mismatch_sigma_mv = 10"

# The four slicers on the summer in calibration, with the IIR tap held
# Seed cedar has the largest IIR tap offset of the table. The table has no offset for the tap's
# steering pair, so hold_cal sets a fixed 30 mV (3 sigma of 10 mV) on it and checks the other sign.
hold_seed=${SLICER_HOLD_SEED:-cedar}
"$meas/mismatch_params" --table "$table" --seed "$hold_seed" --instances xctle,xsum,xdt,xiir,xse,xso,xsx,xsy \
  > hold.param || { echo "slicer: no offsets for seed $hold_seed" >&2; exit 1; }
iir=$(instance_line Xiir iir_tap d=d db=db w0=iw w1=iw w2=iw w3=iw w4=iw w5=iw sgn=isgn t0=0 t1=it1 t2=0 t3=0 \
  hold=hold sum_p=sum_p sum_n=sum_n vbn=vbn vdd=vdd vss=0) || exit 1
front=$(front_end "dvt={dvt_xctle}" "dvt={dvt_xsum}") || exit 1
hold_sel=$(instance_line Xsel dfe_sel rz_ep=rz_p_xse rz_en=rz_n_xse rz_op=rz_p_xso rz_on=rz_n_xso d=dsel db=dselb \
  en=en vdd=vdd vss=0) || exit 1
{
  cat <<DECK
* slicers on the summer in calibration, IIR tap held
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include hold.param

$front

* DT tap at zero weight, IIR weight bits on one source
Vdw dw 0 0
Vdsgn dsgn 0 0
Xdt d db dw dw dw dw dw dw dsgn sum_p sum_n vbn vdd 0 dt_tap dvt={dvt_xdt}
Viw iw 0 0
Visgn isgn 0 0
Vhold hold 0 {vdd}
Vit1 it1 0 {vdd}
$iir dvt={dvt_xiir}

* d from an inverter of the dfe_sel output's size
Vdl dl 0 {vdd}
Ndl_n dlb dl 0 0 nmos_lvt l=20n nfin=1
Ndl_p dlb dl vdd vdd pmos_lvt l=20n nfin=1
Nd_n d dlb 0 0 nmos_lvt l=20n nfin=5
Nd_p d dlb vdd vdd pmos_lvt l=20n nfin=10
Ndb_n db dl 0 0 nmos_lvt l=20n nfin=5
Ndb_p db dl vdd vdd pmos_lvt l=20n nfin=10

* q and d hold 1 while en is low, which gives the operating point one state
* The previous decision moves a StrongARM's trip point a little through its latch load, so en
* is also taken low once a period, after q is read at 130 ps, and every decision starts alike.
Ven en 0 PULSE(0 {vdd} 0 4p 4p 130p 175p)

* one clock for all four, each through its own inverter pair
* 85 ps high, so that a decision near the trip point resolves, and 60 ps low to precharge
Vck ckr 0 PULSE(0 {vdd} 5p 15p 15p 85p 175p)
DECK
  for slicer in xse xso xsx xsy; do
    echo "Npck1_$slicer ckm_$slicer ckr vdd vdd pmos_lvt l=20n nfin=2"
    echo "Nck1_$slicer ckm_$slicer ckr 0 0 nmos_lvt l=20n nfin=2"
    echo "Npck2_$slicer clk_$slicer ckm_$slicer vdd vdd pmos_lvt l=20n nfin=6"
    echo "Nck2_$slicer clk_$slicer ckm_$slicer 0 0 nmos_lvt l=20n nfin=4"
    for i in 0 1 2 3 4 5; do echo "Vt_${slicer}_$i t_${slicer}_$i 0 0"; done
    line=$(instance_line "$slicer" slicer in_p=sum_p in_n=sum_n clk=clk_$slicer rz_p=rz_p_$slicer rz_n=rz_n_$slicer \
      q=q_$slicer qb=qb_$slicer t0=t_${slicer}_0 t1=t_${slicer}_1 t2=t_${slicer}_2 t3=t_${slicer}_3 t4=t_${slicer}_4 \
      t5=t_${slicer}_5 en=en vdd=vdd vss=0) || exit 1
    echo "$line dvt={dvt_$slicer}"
    # bbpd and demux flop inputs on q, masters transparent
    echo "Ngb_$slicer q_$slicer vdd mb_$slicer 0 nmos_lvt l=20n nfin=1"
    echo "Npgb_$slicer q_$slicer 0 mb_$slicer vdd pmos_lvt l=20n nfin=1"
    echo "Nib_$slicer mbi_$slicer mb_$slicer 0 0 nmos_lvt l=20n nfin=1"
    echo "Npib_$slicer mbi_$slicer mb_$slicer vdd vdd pmos_lvt l=20n nfin=1"
    echo "Ngd_$slicer q_$slicer vdd md_$slicer 0 nmos_lvt l=20n nfin=1"
    echo "Npgd_$slicer q_$slicer 0 md_$slicer vdd pmos_lvt l=20n nfin=1"
    echo "Nid_$slicer mdi_$slicer md_$slicer 0 0 nmos_lvt l=20n nfin=1"
    echo "Npid_$slicer mdi_$slicer md_$slicer vdd vdd pmos_lvt l=20n nfin=1"
    for n in ckm clk rz_p rz_n q qb mb mbi md mdi; do echo "Cw_${n}_$slicer ${n}_$slicer 0 {0.15f*cscale}"; done
  done
  cat <<DECK

* dfe_sel on the data slicers' rz outputs, loaded as the taps load d
$hold_sel
Cdsel dsel 0 {4f*cscale}
Cdselb dselb 0 {4f*cscale}

* wire load, twice on the summer and feedback nets as in the lane
$(for n in vbn vbc vcm in_p in_n ctle_p ctle_n dl dlb dsel dselb; do echo "Cw_$n $n 0 {0.15f*cscale}"; done)
$(for n in sum_p sum_n d db; do echo "Cw_$n $n 0 {0.3f*cscale}"; done)

.options method=gear reltol=1e-4 gminsteps=0 rshunt=1e9
.options klu
.end
DECK
} > hold.sp
echo "slicer: calibration of four slicers with the IIR tap held, seed $hold_seed" >&2
# A failed calibration leaves its own rows without figures, which fails them, and keeps the
# trim and residual figures above, so that their rows are still judged.
if ! "$meas/hold_cal" --deck hold.sp --table "$table" --seed "$hold_seed" --vdd "$vdd" --period 175e-12 \
  --read 130e-12 --log hold.log --hold "${SLICER_HOLD:-1}" --steering "${SLICER_STEERING_MV:-30}"; then
  echo "slicer: calibration with the IIR tap held stopped, so its rows have no figures" >&2
fi

# CPU of every simulation in this bench
times > times.txt
awk 'NR == 2 { total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "bench_cpu_s = %.1f\n", total }' times.txt
