Front end on the long link
.include header.spice
.include cells.spice
.include ../../../../bench/channel/link.sp

.param vsup={vdd}
.param ui=125p
.param edge={25p/0.6}
.param t0=1n

* power and bias the blocks
Vdd vdd 0 {vsup}
Vddb vdd vddb 0
Vddt vdd vddt 0
Vddc vdd vddc 0
Iref vddb iref 20u
Xbias iref vbn vbc vddb 0 bias
Vcal cal 0 0
Vchg chg 0 0

* drive one bit at the 800 mVppd level
Vsp sp 0 pulse(0 0.4 {t0} {edge} {edge} {ui-edge} 1) ac 0.5
Vsn sn 0 pulse(0 -0.4 {t0} {edge} {edge} {ui-edge} 1) ac -0.5
Rsp sp src_p 50
Rsn sn src_n 50
Xlink src_p src_n pad_p pad_n link18

* receive
Xterm pad_p pad_n in_p in_n vcm cal chg vbn vddt 0 rx_term
Xctle in_p in_n out_p out_n vbn vddc 0 ctle
Cwi1 in_p 0 {0.15f*cscale}
Cwi2 in_n 0 {0.15f*cscale}
Cwo1 out_p 0 {0.15f*cscale}
Cwo2 out_n 0 {0.15f*cscale}

* load like the summer input
Csum1 out_p 0 {4f*cscale}
Csum2 out_n 0 {4f*cscale}

* copy the CTLE for the ac response
Vacm acm 0 0.5
Vacp acp acm dc 0 ac 0.5
Vacn acn acm dc 0 ac -0.5
Xctle_ac acp acn aop aon vbn vdd 0 ctle
Caop aop 0 {4.15f*cscale}
Caon aon 0 {4.15f*cscale}

.control
* print the operating point
op
let vcm_v = v(vcm)
let ocm_v = (v(out_p) + v(out_n))/2
let tail_v = v(xctle.sp)
let bias_uw = i(vddb)*v(vdd)*1e6
let term_uw = i(vddt)*v(vdd)*1e6
let ctle_uw = i(vddc)*v(vdd)*1e6
echo "vcm_v = $&vcm_v"
echo "ctle_out_cm_v = $&ocm_v"
echo "ctle_tail_rest_v = $&tail_v"
echo "bias_uw = $&bias_uw"
echo "rx_term_uw = $&term_uw"
echo "ctle_uw = $&ctle_uw"

* sweep the CTLE alone
ac dec 40 10meg 40g
let gain = vdb(aop, aon)
meas ac dc_gain_db find gain at=10meg
meas ac peak_gain_db max gain
let dg = deriv(gain)
meas ac peak_freq_hz when dg=0 fall=1 from=100meg
meas ac gain_4g_db find gain at=4g
echo "ctle_dc_gain_db = $&dc_gain_db"
echo "ctle_peak_gain_db = $&peak_gain_db"
let peak_ghz = peak_freq_hz/1e9
echo "ctle_peak_freq_ghz = $&peak_ghz"
echo "ctle_gain_4g_db = $&gain_4g_db"
let boost = peak_gain_db - dc_gain_db
echo "ctle_boost_db = $&boost"
let switch_db = vdb(in_p, in_n) - vdb(pad_p, pad_n)
meas ac switch_4g_db find switch_db at=4g
meas ac switch_8g_db find switch_db at=8g
echo "switch_loss_4g_db = $&switch_4g_db"
echo "switch_loss_8g_db = $&switch_8g_db"

* take the pulse response at the CTLE output
tran 0.5p 4n 0 0.5p
linearize v(out_p) v(out_n) v(pad_p) v(pad_n) v(in_p) v(in_n) v(xctle.sp) v(xctle.sn)
let vo = (v(out_p) - v(out_n))*1e3
let vpad = (v(pad_p) - v(pad_n))*1e3
meas tran base find vo at=1n
let vo = vo - base
meas tran h0 max vo from=1n to=4n
meas tran padmax max vpad from=1n to=4n
let half = h0/2
meas tran t50 when vo=half rise=1
let slope = deriv(vo)
meas tran tpk when slope=0 fall=1 from=t50
echo "main_cursor_mv = $&h0"
let main_ppd = 2*h0
echo "main_cursor_mvppd = $&main_ppd"
echo "pad_main_mv = $&padmax"
foreach k -1 1 2 3 4 5
  let tk = tpk + $k*125e-12
  meas tran hk find vo at=$&tk
  echo "cursor_$k = $&hk"
end
meas tran tail_min_p min v(xctle.sp) from=1n to=4n
meas tran tail_min_n min v(xctle.sn) from=1n to=4n
let tail_min_pulse = min(tail_min_p, tail_min_n)
echo "ctle_tail_min_pulse_v = $&tail_min_pulse"

* short the inputs in cal while the pads swing
alter vcal dc=0.7
tran 0.5p 2.5n 0 0.5p
let vin = (v(in_p) - v(in_n))*1e3
let vpad2 = (v(pad_p) - v(pad_n))*1e3
meas tran cal_in_max max vin from=1n to=2.5n
meas tran cal_in_min min vin from=1n to=2.5n
meas tran cal_pad_max max vpad2 from=1n to=2.5n
echo "cal_in_max_mv = $&cal_in_max"
echo "cal_in_min_mv = $&cal_in_min"
echo "cal_pad_max_mv = $&cal_pad_max"
.endc
.end
