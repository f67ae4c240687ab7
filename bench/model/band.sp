VCO fine curve of the band that the logic chose, for the link model
* bench/model/model.sh writes codes.spice and loads.spice and puts one run a fine code in place of the runs marker
.include header.spice
.include cells.spice
.include codes.spice

* supplies
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Ven en 0 PWL(0 0 0.3n 0 0.32n {vdd})

* tracking gear, no vote
Vgear gear 0 0
Vup0 up0 0 0
Vdn0 dn0 0 0
Vlow low 0 0

* clock generation as in the clock deck
Ven_err en_err 0 {vdd}
Xbias iref vbn vbc vdd 0 bias
Xvco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vdd 0 vco
Xdac c0 c1 c2 c3 c4 c5 c6 c7 vbc ifine vdd 0 idac
Xcp up0 dn0 low low gear vbc iprop vdd 0 cp
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vdd 0 clkbuf

* lane clock loads at this corner, as in the clock deck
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

* The lane's options and 3 ps maximum step, as in the clock deck. Every fine code runs from
* t = 0 as in the lane, because after a code step the fine DAC takes over 2 ns to settle
* within 0.1%.
.options method=gear reltol=1e-3 rshunt=1e9
.control
set num_threads=1
save v(ck0) v(ck90) v(ck180) v(ck270) v(vdd)
@RUNS@
.endc
.end
