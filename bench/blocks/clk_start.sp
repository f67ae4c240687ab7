Clock start-up testbench
.include header.spice
.include cells.spice

* supplies and reference current
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f

* release en at 0.31 ns
Ven en 0 PWL(0 0 0.3n 0 0.32n {vdd})
Ven_err en_err 0 {vdd}

* band 16, fine 128, tracking gear, no vote
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vc7 c7 0 {vdd}
Vlow low 0 0

* clock path as in the model's clock deck
Xbias iref vbn vbc vdd 0 bias
Xvco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vdd 0 vco
Xdac low low low low low low low c7 vbc ifine vdd 0 idac
Xcp low low low low low vbc iprop vdd 0 cp
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vdd 0 clkbuf

* slicer, phase detector, demux and divider loads
Cl0 ck0 0 8f
Cl1 ck90 0 8f
Cl2 ck180 0 8f
Cl3 ck270 0 8f
Cle ck_err 0 3f
Cldiv ck0 0 1f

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

* the lane's options and maximum step
.options method=gear reltol=1e-3 rshunt=1e9
.control
set num_threads=1
save v(ck0) v(ck90) v(ck180) v(ck270) v(vdd) v(xbuf.a0) v(xbuf.e0)
tran 1p 2.5n 0 3p
echo "progress: transient done"
let vmid = v(vdd)/2

* first and fourth pulse of each slicer clock after en
foreach ck ck0 ck90 ck180 ck270
  meas tran r1 when v($ck)=vmid rise=1 td=0.3n
  meas tran f1 when v($ck)=vmid fall=1 td=0.3n
  meas tran r4 when v($ck)=vmid rise=4 td=0.3n
  meas tran f4 when v($ck)=vmid fall=4 td=0.3n
  let first_ps = (f1 - r1)*1e12
  let fourth_ps = (f4 - r4)*1e12
  let start_ps = (r1 - 0.31n)*1e12
  echo "{$ck}_first_pulse_ps = $&first_ps"
  echo "{$ck}_fourth_pulse_ps = $&fourth_ps"
  echo "{$ck}_first_rise_after_en_ps = $&start_ps"
end

* latched en ahead of the first a0 rise
meas tran ea0 when v(xbuf.e0)=vmid rise=1 td=0.3n
meas tran ra0 when v(xbuf.a0)=vmid rise=1 td=0.3n
let e0_lead_ps = (ra0 - ea0)*1e12
echo "e0_lead_ps = $&e0_lead_ps"
.endc
.end
