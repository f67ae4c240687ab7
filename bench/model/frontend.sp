Front-end response to PRBS31 for the link model
.include header.spice
.include cells.spice
.include channel.spice

* supplies
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Vlow low 0 0
Vhigh high 0 {vdd}

* far end, 80 bits of PRBS31 at 800 mVppd from 100 ps, written by prbs_pwl
* The model fits its pulse response to this record, so the response holds the large-signal
* slowing of the CTLE and summer that a small step misses (20% of eye height at tt).
.include source.spice
Rtx_p tx_p src_p 50
Rtx_n tx_n src_n 50
Xlink src_p src_n pad_p pad_n channel

* front end and summer as in the lane
Xbias iref vbn vbc vdd 0 bias
Xterm pad_p pad_n in_p in_n vcm low low vbn vdd 0 rx_term
Xctle in_p in_n ctle_p ctle_n vbn vdd 0 ctle
Xsum ctle_p ctle_n sum_p sum_n vbn vdd 0 summer wfb={wfb}

* both taps at zero weight with d held
Xdt low high low low low low low low low sum_p sum_n vbn vdd 0 dt_tap wfb={wfb}
Xiir low high low low low low low low low low low low low low sum_p sum_n vbn vdd 0 iir_tap

* slicer load
* Four slicers and the error slicer at 1.5 fF a side each. Held StrongARMs in their place
* cost five times the CPU time for the same response within 0.5%.
Cslp sum_p 0 7.5f
Csln sum_n 0 7.5f

* wire load on joining nets, wfb times 0.15 fF on the summer and DT feedback nets as in the lane
Cw_vbn vbn 0 {0.15f*cscale}
Cw_vbc vbc 0 {0.15f*cscale}
Cw_in_p in_p 0 {0.15f*cscale}
Cw_in_n in_n 0 {0.15f*cscale}
Cw_vcm vcm 0 {0.15f*cscale}
Cw_ctle_p ctle_p 0 {0.15f*cscale}
Cw_ctle_n ctle_n 0 {0.15f*cscale}
Cw_sum_p sum_p 0 {0.15f*cscale*wfb}
Cw_sum_n sum_n 0 {0.15f*cscale*wfb}
Cw_pad_p pad_p 0 {0.15f*cscale}
Cw_pad_n pad_n 0 {0.15f*cscale}

* Use the lane's options, so the model is fitted to the same numerics. Keep the default
* solver, because with KLU the first Newton step at ff_cold is singular (n.xiir.nmux_np1#t).
* The maximum step comes from characterize.sh: 3 ps on the 18 dB channel, as in the lane,
* and 2 ps on the 6 dB channel, whose sharper edges cost as much at 3 ps and move further.
.options method=gear reltol=1e-3 gminsteps=0 rshunt=1e9
.control
set num_threads=1
save v(sum_p) v(sum_n) v(xctle.sp) v(xctle.sn)
tran 1p 10.6n 0 $&front_end_max_step
echo "progress: front-end transient done"
linearize v(sum_p) v(sum_n) v(xctle.sp) v(xctle.sn)
let summer = v(sum_p) - v(sum_n)
meas tran rest find summer at=99p
meas tran high max summer from=1n to=10.6n
meas tran low min summer from=1n to=10.6n
meas tran tail_min_p min v(xctle.sp) from=100p to=10.6n
meas tran tail_min_n min v(xctle.sn) from=100p to=10.6n
let rest_mv = rest*1e3
let swing_mvpp = (high - low)*1e3
echo "first_bit_s = 100e-12"
echo "ui_s = 125e-12"
echo "rest_mv = $&rest_mv"
echo "swing_mvpp = $&swing_mvpp"
echo "ctle_tail_min_p_v = $&tail_min_p"
echo "ctle_tail_min_n_v = $&tail_min_n"
set wr_singlescale
set wr_vecnames
wrdata response.txt summer
.endc
.end
