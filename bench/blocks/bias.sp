Bias block testbench
.include header.spice
.include cells.spice

.param vsup={vdd}

* ramp the supply with iref present
Vdd vdd 0 pwl(0 10m 1u 10m 1.2u {vsup})
Iref vdd iref 20u
Xbias iref vbn vbc vdd 0 bias

* sample tails at the low and nominal Vds
Vt12 t12 0 0.12
Vt20 t20 0 0.20
Vc20 c20 0 0.20
Nt12 t12 vbn 0 0 nmos_lvt l=20n nfin=1
Nt20 t20 vbn 0 0 nmos_lvt l=20n nfin=1
Nc20 c20 vbc 0 0 nmos_lvt l=20n nfin=1

.control
* settle and sample
tran 2n 6u
meas tran vbn_v find v(vbn) at=5.9u
meas tran vbc_v find v(vbc) at=5.9u
meas tran i12 find i(Vt12) at=5.9u
meas tran i20 find i(Vt20) at=5.9u
meas tran ic20 find i(Vc20) at=5.9u
meas tran isup find i(Vdd) at=5.9u
meas tran y_v find v(xbias.y) at=5.9u
meas tran x_v find v(xbias.x) at=5.9u
meas tran vref_v find v(xbias.vref) at=5.9u
let vbn_near = vbn_v*0.99
meas tran vbn_settle when v(vbn)=$&vbn_near cross=1
let rs = @r.xbias.rrep[resistance]/4000
let tail_ua_fin_vds012 = -i12*1e6*rs
let tail_ua_fin_vds020 = -i20*1e6*rs
let vbc_ua_fin = -ic20*1e6
let bias_uw = -isup*v(vdd)[length(v(vdd))-1]*1e6
let start_us = vbn_settle*1e6
meas tran vbn_peak max v(vbn) from=1u to=6u
let overshoot_mv = (vbn_peak - vbn_v)*1e3
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "tail_ua_fin_times_rscale_vds012 = $&tail_ua_fin_vds012"
echo "tail_ua_fin_times_rscale_vds020 = $&tail_ua_fin_vds020"
echo "vbc_ua_fin = $&vbc_ua_fin"
echo "supply_uw = $&bias_uw"
echo "vbn_first_reach_us = $&start_us"
echo "vbn_overshoot_mv = $&overshoot_mv"
.endc
.end
