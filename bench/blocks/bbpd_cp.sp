Phase detector and charge pump testbench
* Written by bbpd_cp_deck.py beside it, which holds the vote cases.

.include header.spice
.include cells.spice

* supply and bias stand-in
Vdd vdd 0 {vdd}
Ivbc vdd vbc 5u
Nvbc vbc vbc 0 0 nmos_lvt l=20n nfin=1

* four-phase clocks, first ck0 rise at 300 ps, starting in a consistent state
Vck0 ck0s 0 PULSE(0 {vdd} 292.5p 15p 15p 110p 250p)
Vck90 ck90s 0 PULSE(0 {vdd} 355p 15p 15p 110p 250p)
Vck180 ck180s 0 PULSE({vdd} 0 292.5p 15p 15p 110p 250p)
Vck270 ck270s 0 PULSE({vdd} 0 355p 15p 15p 110p 250p)
Rck0 ck0s ck0 100
Rck90 ck90s ck90 100
Rck180 ck180s ck180 100
Rck270 ck270s ck270 100

* held slicer decisions, changing 50 ps after each sampling clock
Vqe qes 0 PWL(0 0
+ 1592.5p 0 1607.5p {vdd}
+ 1842.5p {vdd} 1857.5p 0
+ 2342.5p 0 2357.5p {vdd}
+ 2592.5p {vdd} 2607.5p 0
+ 3842.5p 0 3857.5p {vdd}
+ 4092.5p {vdd} 4107.5p 0
+ 4592.5p 0 4607.5p {vdd}
+ 4842.5p {vdd} 4857.5p 0
+ 8592.5p 0 8607.5p {vdd}
+ 8842.5p {vdd} 8857.5p 0
+ 9342.5p 0 9357.5p {vdd}
+ 9592.5p {vdd} 9607.5p 0
+ 10842.5p 0 10857.5p {vdd}
+ 11092.5p {vdd} 11107.5p 0
+ 11592.5p 0 11607.5p {vdd}
+ 11842.5p {vdd} 11857.5p 0)
Vqx qxs 0 PWL(0 0
+ 1405.0p 0 1420.0p {vdd}
+ 1905.0p {vdd} 1920.0p 0
+ 2155.0p 0 2170.0p {vdd}
+ 2655.0p {vdd} 2670.0p 0
+ 3905.0p 0 3920.0p {vdd}
+ 4155.0p {vdd} 4170.0p 0
+ 4655.0p 0 4670.0p {vdd}
+ 4905.0p {vdd} 4920.0p 0
+ 5655.0p 0 5670.0p {vdd}
+ 6655.0p {vdd} 6670.0p 0
+ 8405.0p 0 8420.0p {vdd}
+ 8905.0p {vdd} 8920.0p 0
+ 9155.0p 0 9170.0p {vdd}
+ 9655.0p {vdd} 9670.0p 0
+ 10905.0p 0 10920.0p {vdd}
+ 11155.0p {vdd} 11170.0p 0
+ 11655.0p 0 11670.0p {vdd}
+ 11905.0p {vdd} 11920.0p 0
+ 12655.0p 0 12670.0p {vdd}
+ 13655.0p {vdd} 13670.0p 0)
Vqo qos 0 PWL(0 {vdd}
+ 1217.5p {vdd} 1232.5p 0
+ 1467.5p 0 1482.5p {vdd}
+ 1967.5p {vdd} 1982.5p 0
+ 2217.5p 0 2232.5p {vdd}
+ 3467.5p {vdd} 3482.5p 0
+ 3717.5p 0 3732.5p {vdd}
+ 4217.5p {vdd} 4232.5p 0
+ 4467.5p 0 4482.5p {vdd}
+ 8217.5p {vdd} 8232.5p 0
+ 8467.5p 0 8482.5p {vdd}
+ 8967.5p {vdd} 8982.5p 0
+ 9217.5p 0 9232.5p {vdd}
+ 10467.5p {vdd} 10482.5p 0
+ 10717.5p 0 10732.5p {vdd}
+ 11217.5p {vdd} 11232.5p 0
+ 11467.5p 0 11482.5p {vdd})
Vqy qys 0 PWL(0 {vdd}
+ 1280.0p {vdd} 1295.0p 0
+ 1530.0p 0 1545.0p {vdd}
+ 1780.0p {vdd} 1795.0p 0
+ 2280.0p 0 2295.0p {vdd}
+ 2530.0p {vdd} 2545.0p 0
+ 2780.0p 0 2795.0p {vdd}
+ 3530.0p {vdd} 3545.0p 0
+ 3780.0p 0 3795.0p {vdd}
+ 4280.0p {vdd} 4295.0p 0
+ 4530.0p 0 4545.0p {vdd}
+ 5780.0p {vdd} 5795.0p 0
+ 6780.0p 0 6795.0p {vdd}
+ 8280.0p {vdd} 8295.0p 0
+ 8530.0p 0 8545.0p {vdd}
+ 8780.0p {vdd} 8795.0p 0
+ 9280.0p 0 9295.0p {vdd}
+ 9530.0p {vdd} 9545.0p 0
+ 9780.0p 0 9795.0p {vdd}
+ 10530.0p {vdd} 10545.0p 0
+ 10780.0p 0 10795.0p {vdd}
+ 11280.0p {vdd} 11295.0p 0
+ 11530.0p 0 11545.0p {vdd}
+ 12780.0p {vdd} 12795.0p 0
+ 13780.0p 0 13795.0p {vdd})
Rqe qes qe 100
Rqx qxs qx 100
Rqo qos qo 100
Rqy qys qy 100

* gear drops to tracking between the two halves
Vgear gears 0 PWL(0 {vdd} 8.000n {vdd} 8.015n 0)
Rgear gears gear 100

Xbbpd qe qx qo qy ck0 ck90 ck180 ck270 up0 dn0 up1 dn1 en vdd 0 bbpd
Xcp up0 dn0 up1 dn1 gear vbc iprop vdd 0 cp
Vip iprop 0 0.4

* wire load between the blocks
Cwu0 up0 0 0.15f
Cwd0 dn0 0 0.15f
Cwu1 up1 0 0.15f
Cwd1 dn1 0 0.15f

* hold every flop with en until 150 ps, before the first ck0 rise
Ven ens 0 PWL(0 0 150p 0 165p {vdd})
Ren ens en 100

* give every node 1 Gohm to ground, because the cold operating point finds no solution without it
.options rshunt=1e9
.tran 1p 14.80n 0 1p

.control
set noaskquit
run

* measure supply and one vote of 250 ps
meas tran vsup avg v(vdd)
meas tran idd avg i(Vdd) from=1.375n
let bbpd_cp_power_uw = -idd * vsup * 1e6
let pulse = vsup * 250p

* measure the acquisition windows: late, early, alternating
meas tran i_late_acq avg i(Vip) from=1.375n to=3.625n
meas tran t_up0_late_acq integ v(up0) from=1.375n to=3.625n
meas tran t_up1_late_acq integ v(up1) from=1.375n to=3.625n
meas tran t_dn0_late_acq integ v(dn0) from=1.375n to=3.625n
meas tran t_dn1_late_acq integ v(dn1) from=1.375n to=3.625n
let up_late_acq = (t_up0_late_acq + t_up1_late_acq) / pulse
let dn_late_acq = (t_dn0_late_acq + t_dn1_late_acq) / pulse
let duty_late_acq = (up_late_acq - dn_late_acq) * 250p / 2.250n
meas tran i_early_acq avg i(Vip) from=3.625n to=5.875n
meas tran t_up0_early_acq integ v(up0) from=3.625n to=5.875n
meas tran t_up1_early_acq integ v(up1) from=3.625n to=5.875n
meas tran t_dn0_early_acq integ v(dn0) from=3.625n to=5.875n
meas tran t_dn1_early_acq integ v(dn1) from=3.625n to=5.875n
let up_early_acq = (t_up0_early_acq + t_up1_early_acq) / pulse
let dn_early_acq = (t_dn0_early_acq + t_dn1_early_acq) / pulse
let duty_early_acq = (up_early_acq - dn_early_acq) * 250p / 2.250n
meas tran i_alt_acq avg i(Vip) from=5.875n to=7.625n
meas tran t_up0_alt_acq integ v(up0) from=5.875n to=7.625n
meas tran t_up1_alt_acq integ v(up1) from=5.875n to=7.625n
meas tran t_dn0_alt_acq integ v(dn0) from=5.875n to=7.625n
meas tran t_dn1_alt_acq integ v(dn1) from=5.875n to=7.625n
let up_alt_acq = (t_up0_alt_acq + t_up1_alt_acq) / pulse
let dn_alt_acq = (t_dn0_alt_acq + t_dn1_alt_acq) / pulse
let duty_alt_acq = (up_alt_acq - dn_alt_acq) * 250p / 1.750n
print up_late_acq dn_late_acq up_early_acq dn_early_acq up_alt_acq dn_alt_acq

* measure the tracking windows: late, early, alternating
meas tran i_late_trk avg i(Vip) from=8.375n to=10.625n
meas tran t_up0_late_trk integ v(up0) from=8.375n to=10.625n
meas tran t_up1_late_trk integ v(up1) from=8.375n to=10.625n
meas tran t_dn0_late_trk integ v(dn0) from=8.375n to=10.625n
meas tran t_dn1_late_trk integ v(dn1) from=8.375n to=10.625n
let up_late_trk = (t_up0_late_trk + t_up1_late_trk) / pulse
let dn_late_trk = (t_dn0_late_trk + t_dn1_late_trk) / pulse
let duty_late_trk = (up_late_trk - dn_late_trk) * 250p / 2.250n
meas tran i_early_trk avg i(Vip) from=10.625n to=12.875n
meas tran t_up0_early_trk integ v(up0) from=10.625n to=12.875n
meas tran t_up1_early_trk integ v(up1) from=10.625n to=12.875n
meas tran t_dn0_early_trk integ v(dn0) from=10.625n to=12.875n
meas tran t_dn1_early_trk integ v(dn1) from=10.625n to=12.875n
let up_early_trk = (t_up0_early_trk + t_up1_early_trk) / pulse
let dn_early_trk = (t_dn0_early_trk + t_dn1_early_trk) / pulse
let duty_early_trk = (up_early_trk - dn_early_trk) * 250p / 2.250n
meas tran i_alt_trk avg i(Vip) from=12.875n to=14.625n
meas tran t_up0_alt_trk integ v(up0) from=12.875n to=14.625n
meas tran t_up1_alt_trk integ v(up1) from=12.875n to=14.625n
meas tran t_dn0_alt_trk integ v(dn0) from=12.875n to=14.625n
meas tran t_dn1_alt_trk integ v(dn1) from=12.875n to=14.625n
let up_alt_trk = (t_up0_alt_trk + t_up1_alt_trk) / pulse
let dn_alt_trk = (t_dn0_alt_trk + t_dn1_alt_trk) / pulse
let duty_alt_trk = (up_alt_trk - dn_alt_trk) * 250p / 1.750n
print up_late_trk dn_late_trk up_early_trk dn_early_trk up_alt_trk dn_alt_trk

* derive the sunk current and the step per vote
let cp_base_ua = -i_alt_acq * 1e6
let cp_base_trk_ua = -i_alt_trk * 1e6
let cp_step_acq_ua = (i_early_acq - i_late_acq) / (duty_late_acq - duty_early_acq) * 1e6
let cp_step_trk_ua = (i_early_trk - i_late_trk) / (duty_late_trk - duty_early_trk) * 1e6
print cp_base_ua cp_base_trk_ua cp_step_acq_ua cp_step_trk_ua bbpd_cp_power_uw

* measure latency from the sampling edge of the newest bit to the first votes (edges 8 and 11)
meas tran t_vote0 when v(up0)={vsup/2} rise=1 td=1.375n
meas tran t_vote1 when v(up1)={vsup/2} rise=1 td=1.375n
let vote0_latency_ps = (t_vote0 - 1.4250n) * 1e12
let vote1_latency_ps = (t_vote1 - 1.8000n) * 1e12
print vote0_latency_ps vote1_latency_ps

* measure clock to vote output
meas tran t_ck when v(ck0)={vsup/2} rise=1 td=1.700n
let vote_clk_to_q_ps = (t_vote0 - t_ck) * 1e12

* time the vote logic from ck90 to the vote flop input, against 187 ps to the next ck0
meas tran t_ck90 when v(ck90)={vsup/2} rise=1 td=1.450n
meas tran t_u0 when v(xbbpd.u0)={vsup/2} rise=1 td=1.450n
let vote_logic_ps = (t_u0 - t_ck90) * 1e12
print vote_clk_to_q_ps vote_logic_ps
.endc
.end
