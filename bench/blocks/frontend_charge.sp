Coupling capacitor charge from power-up
.include header.spice
.include cells.spice

.param vsup={vdd}
.param tchg=100u

* power and bias the blocks
Vdd vdd 0 {vsup}
Iref vdd iref 20u
Xbias iref vbn vbc vdd 0 bias
Vcal cal 0 0
Vchg chg 0 dc 0 pwl(0 {vsup} {tchg} {vsup} {tchg+10n} 0)

* hold the source idle behind the coupling capacitors
* The source starts at the pad common mode and steps to 0 V, so the capacitors begin
* nearly empty with chg already high. A fast chg edge at -40 C stalls the time step.
Vpre pre 0 pwl(0 0.5 100n 0.5 110n 0)
Rsp src_p pre 50
Rsn src_n pre 50
Csp src_p 0 200f
Csn src_n 0 200f
Cacp src_p pad_p 100n
Cacn src_n pad_n 100n
Cpp pad_p 0 200f
Cpn pad_n 0 200f

* receive
Xterm pad_p pad_n in_p in_n vcm cal chg vbn vdd 0 rx_term
Xctle in_p in_n out_p out_n vbn vdd 0 ctle
Csum1 out_p 0 {4f*cscale}
Csum2 out_n 0 {4f*cscale}

.control
* find the replica target with chg low
op
let target = v(vcm)
let chg_op = v(chg)
set target_v = "$&target"
echo "vcm_target_v = $&target"
echo "chg_at_op_v = $&chg_op"

* charge from nearly empty
tran 2n 120u 0 5n
let pcm = (v(pad_p) + v(pad_n))/2
let near = $target_v - 0.005
meas tran settle when pcm=$&near rise=1
let settle_us = settle*1e6
echo "settle_5mv_us = $&settle_us"
meas tran pcm_chg find pcm at=99.9u
let err_chg = (pcm_chg - $target_v)*1e3
echo "pad_cm_error_at_release_mv = $&err_chg"
meas tran pcm_end find pcm at=120u
let err_end = (pcm_end - $target_v)*1e3
echo "pad_cm_error_20us_after_mv = $&err_end"
meas tran ichg min i(vdd) from=1u to=20u
foreach tt 10u 20u 30u 40u 60u 80u
  meas tran pcm_at find pcm at=$tt
  let err_at = (pcm_at - $target_v)*1e3
  echo "pad_cm_error_mv_at_$tt = $&err_at"
end
let ichg_ma = -ichg*1e3
echo "charge_supply_ma_peak = $&ichg_ma"
.endc
.end
