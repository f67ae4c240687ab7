Clock to d delay of the data slicers and dfe_sel for the link model
.include header.spice
.include cells.spice

* supplies
Vdd_ip vdd 0 {vdd}
Vlow low 0 0

* enable released before the first clock edge, as the lane releases it
Ven en 0 PWL(0 0 50p 0 65p {vdd})

* 4 GHz clocks at 0 and 180 degrees through two-stage buffers
Vck0 ckr0 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Vck180 ckr180 0 PULSE(0 {vdd} 225p 20p 20p 105p 250p)
Npa0 cka0 ckr0 vdd vdd pmos_lvt l=20n nfin=2
Nna0 cka0 ckr0 0 0 nmos_lvt l=20n nfin=2
Npb0 ck0 cka0 vdd vdd pmos_lvt l=20n nfin=6
Nnb0 ck0 cka0 0 0 nmos_lvt l=20n nfin=4
Npa180 cka180 ckr180 vdd vdd pmos_lvt l=20n nfin=2
Nna180 cka180 ckr180 0 0 nmos_lvt l=20n nfin=2
Npb180 ck180 cka180 vdd vdd pmos_lvt l=20n nfin=6
Nnb180 ck180 cka180 0 0 nmos_lvt l=20n nfin=4

* bits 0001110001100 at 100 mVppd behind the summer load
* d rises after ck180 edge 2 and ck0 edge 5, and falls after ck0 edge 4 and ck180 edge 6.
* It also falls once at the first decision, from the 1 that en holds it at.
Vip ip 0 PWL(0 0.45 422.5p 0.45 442.5p 0.55 797.5p 0.55 817.5p 0.45
+ 1047.5p 0.45 1067.5p 0.55 1422.5p 0.55 1442.5p 0.45)
Vin in 0 PWL(0 0.55 422.5p 0.55 442.5p 0.45 797.5p 0.45 817.5p 0.55
+ 1047.5p 0.55 1067.5p 0.45 1422.5p 0.45 1442.5p 0.55)
Rsp ip sum_p 135
Rsn in sum_n 135

* both data slicers into dfe_sel
Xse sum_p sum_n ck0 rze_p rze_n qe qeb low low low low low low en vdd 0 slicer
Xso sum_p sum_n ck180 rzo_p rzo_n qo qob low low low low low low en vdd 0 slicer
Xsel rze_p rze_n rzo_p rzo_n d db en vdd 0 dfe_sel

* tap gates on d and db, demux and phase detector on q
Cd d 0 {4f*cscale}
Cdb db 0 {4f*cscale}
Cqe qe 0 {2f*cscale}
Cqeb qeb 0 {2f*cscale}
Cqo qo 0 {2f*cscale}
Cqob qob 0 {2f*cscale}

* wire load on joining nets, wfb times 0.15 fF on the summer and DT feedback nets as in the lane
Cw_ck0 ck0 0 {0.15f*cscale}
Cw_ck180 ck180 0 {0.15f*cscale}
Cw_rze_p rze_p 0 {0.15f*cscale*wfb}
Cw_rze_n rze_n 0 {0.15f*cscale*wfb}
Cw_rzo_p rzo_p 0 {0.15f*cscale*wfb}
Cw_rzo_n rzo_n 0 {0.15f*cscale*wfb}
Cw_d d 0 {0.15f*cscale*wfb}
Cw_db db 0 {0.15f*cscale*wfb}

* A 2 ps maximum step moves every delay by less than 0.3 ps against 1 ps at tt, at two
* thirds of the CPU time.
.options method=gear reltol=1e-3 gminsteps=0 rshunt=1e9
.options klu
.control
set num_threads=1
tran 1p 1.8n 0 2p
let vmid = v(vdd)/2
meas tran c180_2 when v(ck180)=vmid rise=2
meas tran c0_4 when v(ck0)=vmid rise=4
meas tran c0_5 when v(ck0)=vmid rise=5
meas tran c180_6 when v(ck180)=vmid rise=6
meas tran d_r1 when v(d)=vmid rise=1
meas tran d_f1 when v(d)=vmid fall=2
meas tran d_r2 when v(d)=vmid rise=2
meas tran d_f2 when v(d)=vmid fall=3
let rise_odd_ps = (d_r1 - c180_2)*1e12
let rise_even_ps = (d_r2 - c0_5)*1e12
let fall_even_ps = (d_f1 - c0_4)*1e12
let fall_odd_ps = (d_f2 - c180_6)*1e12
echo "clock_to_d_rise_odd_ps = $&rise_odd_ps"
echo "clock_to_d_rise_even_ps = $&rise_even_ps"
echo "clock_to_d_fall_even_ps = $&fall_even_ps"
echo "clock_to_d_fall_odd_ps = $&fall_odd_ps"
.endc
.end
