Charge-pump steps and ck_err skew for the link model
.include header.spice
.include cells.spice

* supplies
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Ven en 0 PWL(0 0 0.3n 0 0.32n {vdd})

* code plan, band 16 at fine 128 throughout, bits change 10 ps before each state
* state 0 from 0.4 ns for 2.8 ns, every later state 2 ns
* states 0-2: acquisition gear, no vote, up0, dn0
* states 3-5: tracking gear, up0, dn0, no vote
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 {vdd}
Vgear gear 0 PWL(0 {vdd} 7.19n {vdd} 7.20n 0)
Vup0 up0 0 PWL(0 0 3.19n 0 3.20n {vdd} 5.19n {vdd} 5.20n 0 7.19n 0 7.20n {vdd} 9.19n {vdd} 9.20n 0)
Vdn0 dn0 0 PWL(0 0 5.19n 0 5.20n {vdd} 7.19n {vdd} 7.20n 0 9.19n 0 9.20n {vdd} 11.19n {vdd} 11.20n 0)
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

* Run at the lane's maximum step (step.spice, from bench/ring_step.sh), because the ring's
* simulated frequency moves with the step (0.14% lower at 2 ps than at 1 ps, at tt) and the
* model must run at the lane's frequency. Gmin stepping stays on: without it the operating
* point fails at ss_cold. The default solver stays too, because KLU moved band 16 at fine 192
* by 10 kHz at tt, which moved the model's BER margin by 0.33 mV, and saved no CPU time.
.include step.spice
.options method=gear reltol=1e-3 rshunt=1e9
.control
set num_threads=1
save v(ck0) v(ck_err) v(vdd)
tran 1p 13.2n 0 $&ring_max_step
echo "progress: clock transient done"
let vmid = v(vdd)/2

* two ck0 periods from 0.7 ns into every state, after the ring has settled from the change
* The ring settles about 0.55 ns after a change at tt. The spare time to the end of the state
* is printed, because a window that runs into the next state mixes two frequencies.
foreach state 0 1 2 3 4 5
  let td = 1.9e-9 + $state*2e-9
  let tend = 3.19e-9 + $state*2e-9
  meas tran ta when v(ck0)=vmid rise=1 td=$&td
  meas tran tb when v(ck0)=vmid rise=3 td=$&td
  let ghz = 2/(tb - ta)/1e9
  let spare_ps = (tend - tb)*1e12
  echo "state_ghz_$state = $&ghz"
  echo "state_spare_ps_$state = $&spare_ps"
end

* error clock against the ck0 edge within a quarter period, as meas/clock_skew does in the lane
* Three edges of state 5 (tracking gear, no vote), from the start of its frequency window.
let skew_sum = 0
foreach edge 1 2 3
  meas tran terr when v(ck_err)=vmid rise=$edge td=11.9n
  let td = terr - 62.5e-12
  meas tran tck when v(ck0)=vmid rise=1 td=$&td
  let skew_sum = skew_sum + terr - tck
end
let skew_ps = skew_sum/3*1e12
echo "ck_err_skew_ps = $&skew_ps"
.endc
.end
