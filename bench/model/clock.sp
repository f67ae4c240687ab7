VCO band and fine table and charge-pump steps for the link model
.include header.spice
.include cells.spice

* supplies
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Ven en 0 PWL(0 0 0.3n 0 0.32n {vdd})

* code plan, bits change 10 ps before each state
* state 0 from 0.4 ns for 2 ns, every later state 1.5 ns
* states 0-4: band 16 at fine 0, 64, 128, 192, 255, tracking gear, no vote
* states 5-8: bands 0, 8, 24 and 31 at fine 128
* states 9-11: band 16 fine 128, acquisition gear, no vote, up0, dn0
* states 12-14: band 16 fine 128, tracking gear, up0, dn0, no vote
Vb0 b0 0 PWL(0 0 12.89n 0 12.90n {vdd} 14.39n {vdd} 14.40n 0)
Vb1 b1 0 PWL(0 0 12.89n 0 12.90n {vdd} 14.39n {vdd} 14.40n 0)
Vb2 b2 0 PWL(0 0 12.89n 0 12.90n {vdd} 14.39n {vdd} 14.40n 0)
Vb3 b3 0 PWL(0 0 9.89n 0 9.90n {vdd} 14.39n {vdd} 14.40n 0)
Vb4 b4 0 PWL(0 {vdd} 8.39n {vdd} 8.40n 0 11.39n 0 11.40n {vdd})
Vc0 c0 0 PWL(0 0 6.89n 0 6.90n {vdd} 8.39n {vdd} 8.40n 0)
Vc1 c1 0 PWL(0 0 6.89n 0 6.90n {vdd} 8.39n {vdd} 8.40n 0)
Vc2 c2 0 PWL(0 0 6.89n 0 6.90n {vdd} 8.39n {vdd} 8.40n 0)
Vc3 c3 0 PWL(0 0 6.89n 0 6.90n {vdd} 8.39n {vdd} 8.40n 0)
Vc4 c4 0 PWL(0 0 6.89n 0 6.90n {vdd} 8.39n {vdd} 8.40n 0)
Vc5 c5 0 PWL(0 0 6.89n 0 6.90n {vdd} 8.39n {vdd} 8.40n 0)
Vc6 c6 0 PWL(0 0 2.39n 0 2.40n {vdd} 3.89n {vdd} 3.90n 0 5.39n 0 5.40n {vdd} 8.39n {vdd} 8.40n 0)
Vc7 c7 0 PWL(0 0 3.89n 0 3.90n {vdd})
Vgear gear 0 PWL(0 0 14.39n 0 14.40n {vdd} 18.89n {vdd} 18.90n 0)
Vup0 up0 0 PWL(0 0 15.89n 0 15.90n {vdd} 17.39n {vdd} 17.40n 0 18.89n 0 18.90n {vdd} 20.39n {vdd} 20.40n 0)
Vdn0 dn0 0 PWL(0 0 17.39n 0 17.40n {vdd} 18.89n {vdd} 18.90n 0 20.39n 0 20.40n {vdd} 21.89n {vdd} 21.90n 0)
Vlow low 0 0

* clock generation as in the lane
* en_err is held high so that ck_err follows every ck0 edge. The divider is left out, because
* it costs half the CPU time of this deck and moves no frequency, and its clock input is a load.
Ven_err en_err 0 {vdd}
Xbias iref vbn vbc vdd 0 bias
Xvco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vdd 0 vco
Xdac c0 c1 c2 c3 c4 c5 c6 c7 vbc ifine vdd 0 idac
Xcp up0 dn0 low low gear vbc iprop vdd 0 cp
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vdd 0 clkbuf

* slicer, error slicer, phase detector, demux and divider loads of the lane at this corner
* bench/model/clock_loads.sh writes loads.spice from bench/clock/loads.txt
.include loads.spice

* wire load on joining nets
Cw_vbn vbn 0 {0.15f*cscale}
Cw_vbc vbc 0 {0.15f*cscale}
Cw_ifine ifine 0 {0.15f*cscale}
Cw_iprop iprop 0 {0.15f*cscale}
Cw_ph0 ph0 0 {0.15f*cscale}
Cw_ph1 ph1 0 {0.15f*cscale}
Cw_ph2 ph2 0 {0.15f*cscale}
Cw_ph3 ph3 0 {0.15f*cscale}
Cw_ph4 ph4 0 {0.15f*cscale}
Cw_ph5 ph5 0 {0.15f*cscale}
Cw_ph6 ph6 0 {0.15f*cscale}
Cw_ph7 ph7 0 {0.15f*cscale}
Cw_ck0 ck0 0 {0.15f*cscale}
Cw_ck90 ck90 0 {0.15f*cscale}
Cw_ck180 ck180 0 {0.15f*cscale}
Cw_ck270 ck270 0 {0.15f*cscale}
Cw_ck_err ck_err 0 {0.15f*cscale}
Cw_en_err en_err 0 {0.15f*cscale}

* Keep the lane's 3 ps maximum step, because the ring's simulated frequency moves with the
* step (0.14% lower at 2 ps than at 1 ps, at tt) and the model must run at the lane's
* frequency. Gmin stepping stays on: without it the operating point fails at ss_cold.
* The default solver stays too, because KLU moved band 16 at fine 192 by 10 kHz at tt,
* which moved the model's BER margin by 0.33 mV, and saved no CPU time.
.options method=gear reltol=1e-3 rshunt=1e9
.control
set num_threads=1
save v(ck0) v(ck_err) v(vdd)
tran 1p 24.6n 0 3p
echo "progress: clock transient done"
let vmid = v(vdd)/2

* three ck0 periods at the end of every state, after the ring supply has settled
foreach state 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
  let td = 1.6e-9 + $state*1.5e-9
  meas tran ta when v(ck0)=vmid rise=1 td=$&td
  meas tran tb when v(ck0)=vmid rise=4 td=$&td
  let ghz = 3/(tb - ta)/1e9
  echo "state_ghz_$state = $&ghz"
end

* error clock against the ck0 edge within a quarter period, as meas/clock_skew does in the lane
* Three edges of state 2 (band 16, fine 128, tracking gear), in the window of its frequency.
let skew_sum = 0
foreach edge 1 2 3
  meas tran terr when v(ck_err)=vmid rise=$edge td=4.6n
  let td = terr - 62.5e-12
  meas tran tck when v(ck0)=vmid rise=1 td=$&td
  let skew_sum = skew_sum + terr - tck
end
let skew_ps = skew_sum/3*1e12
echo "ck_err_skew_ps = $&skew_ps"
.endc
.end
