Charge pump static current testbench

.include header.spice
.include cells.spice

* supply and bias stand-in
Vdd vdd 0 {vdd}
Ivbc vdd vbc 5u
Nvbc vbc vbc 0 0 nmos_lvt l=20n nfin=1

* one pump for each gear and vote state, each into its own control-node source
Xcp_base_acq 0 0 0 0 vdd vbc ip_base_acq vdd 0 cp
Vip_base_acq ip_base_acq 0 0.3
Xcp_up2_acq vdd 0 vdd 0 vdd vbc ip_up2_acq vdd 0 cp
Vip_up2_acq ip_up2_acq 0 0.3
Xcp_dn2_acq 0 vdd 0 vdd vdd vbc ip_dn2_acq vdd 0 cp
Vip_dn2_acq ip_dn2_acq 0 0.3
Xcp_base_trk 0 0 0 0 0 vbc ip_base_trk vdd 0 cp
Vip_base_trk ip_base_trk 0 0.3
Xcp_up2_trk vdd 0 vdd 0 0 vbc ip_up2_trk vdd 0 cp
Vip_up2_trk ip_up2_trk 0 0.3
Xcp_dn2_trk 0 vdd 0 vdd 0 vbc ip_dn2_trk vdd 0 cp
Vip_dn2_trk ip_dn2_trk 0 0.3

* settle from zero, because the DC solution fails at ss_cold on a singular thermal node
.tran 1p 400p 0 1p uic

.control
set noaskquit
run
meas tran vs_end avg v(xcp_base_acq.vs) from=300p to=400p
let cp_vs_mv = vs_end * 1e3
print cp_vs_mv

* sunk current at the low end of the control range
meas tran i_base_acq avg i(vip_base_acq) from=300p to=400p
let cp_base_acq_300mv_ua = -i_base_acq * 1e6
meas tran i_up2_acq avg i(vip_up2_acq) from=300p to=400p
let cp_up2_acq_300mv_ua = -i_up2_acq * 1e6
meas tran i_dn2_acq avg i(vip_dn2_acq) from=300p to=400p
let cp_dn2_acq_300mv_ua = -i_dn2_acq * 1e6
meas tran i_base_trk avg i(vip_base_trk) from=300p to=400p
let cp_base_trk_300mv_ua = -i_base_trk * 1e6
meas tran i_up2_trk avg i(vip_up2_trk) from=300p to=400p
let cp_up2_trk_300mv_ua = -i_up2_trk * 1e6
meas tran i_dn2_trk avg i(vip_dn2_trk) from=300p to=400p
let cp_dn2_trk_300mv_ua = -i_dn2_trk * 1e6
print cp_base_acq_300mv_ua cp_up2_acq_300mv_ua cp_dn2_acq_300mv_ua cp_base_trk_300mv_ua cp_up2_trk_300mv_ua cp_dn2_trk_300mv_ua

* derive the step per vote at 0.3 V
let cp_step_acq_dc_ua = (cp_up2_acq_300mv_ua - cp_dn2_acq_300mv_ua) / 4
let cp_step_trk_dc_ua = (cp_up2_trk_300mv_ua - cp_dn2_trk_300mv_ua) / 4
print cp_step_acq_dc_ua cp_step_trk_dc_ua

* repeat at the high end of the control range
alter vip_base_acq dc = 0.45
alter vip_up2_acq dc = 0.45
alter vip_dn2_acq dc = 0.45
alter vip_base_trk dc = 0.45
alter vip_up2_trk dc = 0.45
alter vip_dn2_trk dc = 0.45
run
meas tran i_base_acq avg i(vip_base_acq) from=300p to=400p
let cp_base_acq_450mv_ua = -i_base_acq * 1e6
meas tran i_up2_acq avg i(vip_up2_acq) from=300p to=400p
let cp_up2_acq_450mv_ua = -i_up2_acq * 1e6
meas tran i_dn2_acq avg i(vip_dn2_acq) from=300p to=400p
let cp_dn2_acq_450mv_ua = -i_dn2_acq * 1e6
meas tran i_base_trk avg i(vip_base_trk) from=300p to=400p
let cp_base_trk_450mv_ua = -i_base_trk * 1e6
meas tran i_up2_trk avg i(vip_up2_trk) from=300p to=400p
let cp_up2_trk_450mv_ua = -i_up2_trk * 1e6
meas tran i_dn2_trk avg i(vip_dn2_trk) from=300p to=400p
let cp_dn2_trk_450mv_ua = -i_dn2_trk * 1e6
print cp_base_acq_450mv_ua cp_up2_acq_450mv_ua cp_dn2_acq_450mv_ua cp_base_trk_450mv_ua cp_up2_trk_450mv_ua cp_dn2_trk_450mv_ua
.endc
.end
