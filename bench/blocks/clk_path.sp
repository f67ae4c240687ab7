Clock path testbench
.include header.spice
.include cells.spice

* separate supplies for the power split
Vvco vvco 0 {vdd}
Vbuf vbuf 0 {vdd}
Vdiv vdiv 0 {vdd}
Vaux vaux 0 {vdd}

* vbc stand-in
Ic vaux vbc 5u
Nref vbc vbc 0 0 nmos_lvt l=20n nfin=1

* band 16, fine code 63, 3.67 GHz at tt
Ven en 0 pwl(0 0 50p 0 65p {vdd})
Vhi hi 0 {vdd}
Xv en 0 0 0 0 hi ifine iprop p0 p1 p2 p3 p4 p5 p6 p7 vbc vvco 0 vco
Xd hi hi hi hi hi hi 0 0 vbc ifine vvco 0 idac
Xb p0 p1 p2 p3 p4 p5 p6 p7 en_err ck0 ck90 ck180 ck270 ck_err en vbuf 0 clkbuf
Xk ck0 clk1g clk500 en_err en vdiv 0 clkdiv

* wire on every net between blocks
Cw0 p0 0 {0.15f*cscale}
Cw1 p1 0 {0.15f*cscale}
Cw2 p2 0 {0.15f*cscale}
Cw3 p3 0 {0.15f*cscale}
Cw4 p4 0 {0.15f*cscale}
Cw5 p5 0 {0.15f*cscale}
Cw6 p6 0 {0.15f*cscale}
Cw7 p7 0 {0.15f*cscale}
Cwf ifine 0 {0.15f*cscale}
Cwp iprop 0 {0.15f*cscale}
Cwe en_err 0 {0.15f*cscale}
Cwc0 ck0 0 {0.15f*cscale}
Cwc1 ck90 0 {0.15f*cscale}
Cwc2 ck180 0 {0.15f*cscale}
Cwc3 ck270 0 {0.15f*cscale}
Cwce ck_err 0 {0.15f*cscale}
Cwg clk1g 0 {0.15f*cscale}
Cwsp sum_p 0 {0.15f*cscale}
Cwsn sum_n 0 {0.15f*cscale}
Cwd d 0 {0.15f*cscale}
Cwdb db 0 {0.15f*cscale}
Cwze_p rze_p 0 {0.15f*cscale}
Cwze_n rze_n 0 {0.15f*cscale}
Cwzo_p rzo_p 0 {0.15f*cscale}
Cwzo_n rzo_n 0 {0.15f*cscale}
Cwzx_p rzx_p 0 {0.15f*cscale}
Cwzx_n rzx_n 0 {0.15f*cscale}
Cwzy_p rzy_p 0 {0.15f*cscale}
Cwzy_n rzy_n 0 {0.15f*cscale}
Cwqe qe 0 {0.15f*cscale}
Cwqx qx 0 {0.15f*cscale}
Cwqo qo 0 {0.15f*cscale}
Cwqy qy 0 {0.15f*cscale}
Cwqerr qerr 0 {0.15f*cscale}
Cwu0 up0 0 {0.15f*cscale}
Cwn0 dn0 0 {0.15f*cscale}
Cwu1 up1 0 {0.15f*cscale}
Cwn1 dn1 0 {0.15f*cscale}

* summer stand-in, 100 mVppd toggling every 1 ns through the summer load impedance
Vsp sps 0 PULSE(0.55 0.45 0.6n 25p 25p 975p 2n)
Vsn sns 0 PULSE(0.45 0.55 0.6n 25p 25p 975p 2n)
Rsp sps sum_p 135
Rsn sns sum_n 135
Vz tz 0 0
Vgear gear 0 0

* every block that the lane hangs on the clocks, on its own supply
Xse sum_p sum_n ck0 rze_p rze_n qe qeb tz tz tz tz tz tz en vaux 0 slicer
Xsx sum_p sum_n ck90 rzx_p rzx_n qx qxb tz tz tz tz tz tz en vaux 0 slicer
Xso sum_p sum_n ck180 rzo_p rzo_n qo qob tz tz tz tz tz tz en vaux 0 slicer
Xsy sum_p sum_n ck270 rzy_p rzy_n qy qyb tz tz tz tz tz tz en vaux 0 slicer
Xerr sum_p sum_n ck_err qerr tz tz tz tz tz tz tz en vaux 0 err_slicer
Xsel rze_p rze_n rzo_p rzo_n d db en vaux 0 dfe_sel
Xpd qe qx qo qy ck0 ck90 ck180 ck270 up0 dn0 up1 dn1 en vaux 0 bbpd
Xcp up0 dn0 up1 dn1 gear vbc iprop vaux 0 cp
Xdmx qe qx qo qy qerr ck0 ck90 ck180 ck270 clk1g
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq en vaux 0 demux

* logic loads, as in the lane bench
Cld0 dout0 0 1f
Cld1 dout1 0 1f
Cld2 dout2 0 1f
Cld3 dout3 0 1f
Cld4 dout4 0 1f
Cld5 dout5 0 1f
Cld6 dout6 0 1f
Cld7 dout7 0 1f
Cld8 dout8 0 1f
Cld9 dout9 0 1f
Cld10 dout10 0 1f
Cld11 dout11 0 1f
Cld12 dout12 0 1f
Cld13 dout13 0 1f
Cld14 dout14 0 1f
Cld15 dout15 0 1f
Clderr errq 0 1f
Clg clk1g 0 2f
Clh clk500 0 2f

.option rshunt=1e9 gminsteps=0
.tran 1p 7n 0 2p
.control
run
echo "progress: transient done"

* thresholds from the corner supply
meas tran vsup avg v(vbuf) from=1n to=2n
let half = vsup/2
let lo = vsup*0.2
let hi = vsup*0.8

* frequency and quadrature spacing
meas tran t1 when v(ck0)=$&half rise=10
meas tran t2 when v(ck0)=$&half rise=18
let per = (t2-t1)/8
let ck_ghz = 1e-9/per
meas tran r0 when v(ck0)=$&half rise=14
meas tran r90 when v(ck90)=$&half rise=14
meas tran r180 when v(ck180)=$&half rise=14
meas tran r270 when v(ck270)=$&half rise=14
let q = per/4
let s90 = r90 - r0
let s180 = r180 - r0
let s270 = r270 - r0
if s90 < 0
  let s90 = s90 + per
end
if s180 < 0
  let s180 = s180 + per
end
if s270 < 0
  let s270 = s270 + per
end
let skew = abs(s90 - q)
if abs(s180 - 2*q) > skew
  let skew = abs(s180 - 2*q)
end
if abs(s270 - 3*q) > skew
  let skew = abs(s270 - 3*q)
end
let ck_skew_ps = skew*1e12
let ck90_error_ps = (s90 - q)*1e12
let ck180_error_ps = (s180 - 2*q)*1e12
let ck270_error_ps = (s270 - 3*q)*1e12

* edges of ck0 and ck270
meas tran tr1 when v(ck0)=$&lo rise=14
meas tran tr2 when v(ck0)=$&hi rise=14
meas tran tf1 when v(ck0)=$&hi fall=14
meas tran tf2 when v(ck0)=$&lo fall=14
let ck_rise_ps = (tr2-tr1)*1e12
let ck_fall_ps = (tf2-tf1)*1e12
meas tran tr1 when v(ck270)=$&lo rise=14
meas tran tr2 when v(ck270)=$&hi rise=14
let ck270_rise_ps = (tr2-tr1)*1e12

* duty cycle of every slicer clock
meas tran f0 when v(ck0)=$&half fall=1 td=$&r0
meas tran f90 when v(ck90)=$&half fall=1 td=$&r90
meas tran f180 when v(ck180)=$&half fall=1 td=$&r180
meas tran f270 when v(ck270)=$&half fall=1 td=$&r270
let ck0_duty_pct = (f0-r0)/per*100
let ck90_duty_pct = (f90-r90)/per*100
let ck180_duty_pct = (f180-r180)/per*100
let ck270_duty_pct = (f270-r270)/per*100
let duty = vector(4)
let duty[0] = ck0_duty_pct
let duty[1] = ck90_duty_pct
let duty[2] = ck180_duty_pct
let duty[3] = ck270_duty_pct
let ck_duty_error_pct = vecmax(abs(duty - 50))

* time a period that ck0 and ck180 are both high
* The ck180 fall nearest the ck0 rise is looked for from a quarter period before it, and the ck180
* rise from a quarter period after it, which holds for any duty from 25 to 75%.
let td = r0 - per/4
meas tran fb when v(ck180)=$&half fall=1 td=$&td
let td = r0 + per/4
meas tran rb when v(ck180)=$&half rise=1 td=$&td
let overlap_rise = fb - r0
if overlap_rise < 0
  let overlap_rise = 0
end
let overlap_fall = f0 - rb
if overlap_fall < 0
  let overlap_fall = 0
end
let ck_overlap_ps = (overlap_rise + overlap_fall)*1e12

* first-stage headroom
* The ring level at which each first-stage output falls through VDD/2, on the rising edge of
* its own phase, is taken against the lowest ring high level. b0, b4, b2 and b6 decide the
* edges of ck0, ck180, ck90 and ck270.
meas tran hb0 when v(xb.b0)=$&half fall=14
meas tran hb4 when v(xb.b4)=$&half fall=14
meas tran hb2 when v(xb.b2)=$&half fall=14
meas tran hb6 when v(xb.b6)=$&half fall=14
meas tran trip0 find v(p0) at=$&hb0
meas tran trip4 find v(p4) at=$&hb4
meas tran trip2 find v(p2) at=$&hb2
meas tran trip6 find v(p6) at=$&hb6
meas tran top0 max v(p0) from=3n to=7n
meas tran top4 max v(p4) from=3n to=7n
meas tran top2 max v(p2) from=3n to=7n
meas tran top6 max v(p6) from=3n to=7n
let trip = vector(4)
let trip[0] = trip0
let trip[1] = trip4
let trip[2] = trip2
let trip[3] = trip6
let top = vector(4)
let top[0] = top0
let top[1] = top4
let top[2] = top2
let top[3] = top6
let ring_high_mv = vecmin(top)*1e3
let stage_trip_mv = vecmax(trip)*1e3
let stage_headroom_mv = ring_high_mv - stage_trip_mv

* ck_err against the ck0 edge it copies
meas tran e1 when v(ck_err)=$&half rise=3
meas tran e2 when v(ck_err)=$&half rise=4
meas tran ef when v(ck_err)=$&half fall=3
let ck_err_period_cycles = (e2-e1)/per
let td = e1 - 40p
meas tran c0e when v(ck0)=$&half rise=1 td=$&td
let td = ef - 40p
meas tran c0f when v(ck0)=$&half fall=1 td=$&td
let ck_err_skew_ps = (e1 - c0e)*1e12
let ck_err_fall_skew_ps = (ef - c0f)*1e12

* en_err against the rising edges of ck0
meas tran enr when v(en_err)=$&half rise=3
meas tran enf when v(en_err)=$&half fall=3
let td = enr - per
meas tran pr when v(ck0)=$&half rise=1 td=$&td
meas tran nr when v(ck0)=$&half rise=1 td=$&enr
let hold_r = enr - pr
let setup_r = nr - enr
let td = enf - per
meas tran pr when v(ck0)=$&half rise=1 td=$&td
meas tran nr when v(ck0)=$&half rise=1 td=$&enf
let hold_f = enf - pr
let setup_f = nr - enf
let en_err_after_rise_ps = hold_r*1e12
if hold_f < hold_r
  let en_err_after_rise_ps = hold_f*1e12
end
let en_err_before_rise_ps = setup_r*1e12
if setup_f < setup_r
  let en_err_before_rise_ps = setup_f*1e12
end
let en_err_high_cycles = (enf - enr)/per
if enf < enr
  let en_err_high_cycles = (enf - enr)/per + 4
end

* divided clocks
meas tran g1 when v(clk1g)=$&half rise=2
meas tran g2 when v(clk1g)=$&half rise=4
let clk1g_cycles = (g2-g1)/2/per
meas tran gr1 when v(clk1g)=$&lo rise=3
meas tran gr2 when v(clk1g)=$&hi rise=3
let clk1g_rise_ps = (gr2-gr1)*1e12
meas tran g3 when v(clk1g)=$&half rise=3
let td = g3 - per
meas tran cg when v(ck0)=$&half rise=1 td=$&td
let clk1g_delay_ps = (g3 - cg)*1e12
let td = e1 - per/2
meas tran gz when v(clk1g)=$&half rise=1 td=$&td
let ck_err_to_clk1g_ps = (gz - e1)*1e12
meas tran h1 when v(clk500)=$&half rise=1
meas tran h2 when v(clk500)=$&half rise=2
let clk500_cycles = (h2-h1)/per

* power split
meas tran ivco avg i(vvco) from=3n to=7n
meas tran ibuf avg i(vbuf) from=3n to=7n
meas tran idiv avg i(vdiv) from=3n to=7n
let vco_idac_mw = -ivco*vsup*1e3
let clkbuf_mw = -ibuf*vsup*1e3
let clkbuf_ua = -ibuf*1e6
let clkdiv_mw = -idiv*vsup*1e3

* report
echo "ck_ghz = $&ck_ghz"
echo "ck_skew_ps = $&ck_skew_ps"
echo "ck90_error_ps = $&ck90_error_ps"
echo "ck180_error_ps = $&ck180_error_ps"
echo "ck270_error_ps = $&ck270_error_ps"
echo "ck_rise_ps = $&ck_rise_ps"
echo "ck_fall_ps = $&ck_fall_ps"
echo "ck270_rise_ps = $&ck270_rise_ps"
echo "ck0_duty_pct = $&ck0_duty_pct"
echo "ck90_duty_pct = $&ck90_duty_pct"
echo "ck180_duty_pct = $&ck180_duty_pct"
echo "ck270_duty_pct = $&ck270_duty_pct"
echo "ck_duty_error_pct = $&ck_duty_error_pct"
echo "ck_overlap_ps = $&ck_overlap_ps"
echo "ring_high_mv = $&ring_high_mv"
echo "stage_trip_mv = $&stage_trip_mv"
echo "stage_headroom_mv = $&stage_headroom_mv"
echo "ck_err_skew_ps = $&ck_err_skew_ps"
echo "ck_err_fall_skew_ps = $&ck_err_fall_skew_ps"
echo "ck_err_period_cycles = $&ck_err_period_cycles"
echo "en_err_after_rise_ps = $&en_err_after_rise_ps"
echo "en_err_before_rise_ps = $&en_err_before_rise_ps"
echo "en_err_high_cycles = $&en_err_high_cycles"
echo "clk1g_cycles = $&clk1g_cycles"
echo "clk1g_rise_ps = $&clk1g_rise_ps"
echo "clk1g_delay_ps = $&clk1g_delay_ps"
echo "ck_err_to_clk1g_ps = $&ck_err_to_clk1g_ps"
echo "clk500_cycles = $&clk500_cycles"
echo "vco_idac_mw = $&vco_idac_mw"
echo "clkbuf_mw = $&clkbuf_mw"
echo "clkbuf_ua = $&clkbuf_ua"
echo "clkdiv_mw = $&clkdiv_mw"
.endc
.end
