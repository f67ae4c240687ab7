Front end on the long link, PRBS7
.include header.spice
.include cells.spice
.include ../../../../bench/channel/link.sp

.param vsup={vdd}

* power and bias the blocks
Vdd vdd 0 {vsup}
Iref vdd iref 20u
Xbias iref vbn vbc vdd 0 bias
Vcal cal 0 0
Vchg chg 0 0

* send PRBS7 at the 800 mVppd level, points from prbs7_pwl.py
Vsp sp 0 pwl(
+ 0.0p 0
+ 1000.0p 0
+ 1000.0p 0
+ 1041.7p -0.4
+ 1750.0p -0.4
+ 1791.7p 0.4
+ 1875.0p 0.4
+ 1916.7p -0.4
+ 2500.0p -0.4
+ 2541.7p 0.4
+ 2750.0p 0.4
+ 2791.7p -0.4
+ 3250.0p -0.4
+ 3291.7p 0.4
+ 3375.0p 0.4
+ 3416.7p -0.4
+ 3500.0p -0.4
+ 3541.7p 0.4
+ 3625.0p 0.4
+ 3666.7p -0.4
+ 4000.0p -0.4
+ 4041.7p 0.4
+ 4500.0p 0.4
+ 4541.7p -0.4
+ 4750.0p -0.4
+ 4791.7p 0.4
+ 4875.0p 0.4
+ 4916.7p -0.4
+ 5250.0p -0.4
+ 5291.7p 0.4
+ 5375.0p 0.4
+ 5416.7p -0.4
+ 5500.0p -0.4
+ 5541.7p 0.4
+ 5750.0p 0.4
+ 5791.7p -0.4
+ 6000.0p -0.4
+ 6041.7p 0.4
+ 6375.0p 0.4
+ 6416.7p -0.4
+ 6500.0p -0.4
+ 6541.7p 0.4
+ 6625.0p 0.4
+ 6666.7p -0.4
+ 6750.0p -0.4
+ 6791.7p 0.4
+ 6875.0p 0.4
+ 6916.7p -0.4
+ 7125.0p -0.4
+ 7166.7p 0.4
+ 7750.0p 0.4
+ 7791.7p -0.4
+ 7875.0p -0.4
+ 7916.7p 0.4
+ 8000.0p 0.4
+ 8041.7p -0.4
+ 8500.0p -0.4
+ 8541.7p 0.4
+ 8875.0p 0.4
+ 8916.7p -0.4
+ 9250.0p -0.4
+ 9291.7p 0.4
+ 9375.0p 0.4
+ 9416.7p -0.4
+ 9625.0p -0.4
+ 9666.7p 0.4
+ 9750.0p 0.4
+ 9791.7p -0.4
+ 10000.0p -0.4
+ 10041.7p 0.4
+ 10250.0p 0.4
+ 10291.7p -0.4
+ 10375.0p -0.4
+ 10416.7p 0.4
+ 10625.0p 0.4
+ 10666.7p -0.4
+ 10750.0p -0.4
+ 10791.7p 0.4
+ 10875.0p 0.4
+ 10916.7p -0.4
+ 11000.0p -0.4
+ 11041.7p 0.4
+ 11250.0p 0.4
+ 11291.7p -0.4
+ 11375.0p -0.4
+ 11416.7p 0.4
+ 11875.0p 0.4
+ 11916.7p -0.4
+ 12000.0p -0.4
+ 12041.7p 0.4
+ 12250.0p 0.4
+ 12291.7p -0.4
+ 12625.0p -0.4
+ 12666.7p 0.4
+ 12875.0p 0.4
+ 12916.7p -0.4
+ 13000.0p -0.4
+ 13041.7p 0.4
+ 13125.0p 0.4
+ 13166.7p -0.4
+ 13375.0p -0.4
+ 13416.7p 0.4
+ 13500.0p 0.4
+ 13541.7p -0.4
+ 13625.0p -0.4
+ 13666.7p 0.4
+ 14000.0p 0.4
+ 14041.7p -0.4
+ 14125.0p -0.4
+ 14166.7p 0.4
+ 14500.0p 0.4
+ 14541.7p -0.4
+ 14750.0p -0.4
+ 14791.7p 0.4
+ 15000.0p 0.4
+ 15041.7p -0.4
+ 15250.0p -0.4
+ 15291.7p 0.4
+ 15375.0p 0.4
+ 15416.7p -0.4
+ 15500.0p -0.4
+ 15541.7p 0.4
+ 15625.0p 0.4
+ 15666.7p -0.4
+ 15750.0p -0.4
+ 15791.7p 0.4
+ 15875.0p 0.4
+ 15916.7p -0.4
+ 16000.0p -0.4
+ 16041.7p 0.4
+ )
Vsn sn 0 pwl(
+ 0.0p 0
+ 1000.0p 0
+ 1000.0p 0
+ 1041.7p 0.4
+ 1750.0p 0.4
+ 1791.7p -0.4
+ 1875.0p -0.4
+ 1916.7p 0.4
+ 2500.0p 0.4
+ 2541.7p -0.4
+ 2750.0p -0.4
+ 2791.7p 0.4
+ 3250.0p 0.4
+ 3291.7p -0.4
+ 3375.0p -0.4
+ 3416.7p 0.4
+ 3500.0p 0.4
+ 3541.7p -0.4
+ 3625.0p -0.4
+ 3666.7p 0.4
+ 4000.0p 0.4
+ 4041.7p -0.4
+ 4500.0p -0.4
+ 4541.7p 0.4
+ 4750.0p 0.4
+ 4791.7p -0.4
+ 4875.0p -0.4
+ 4916.7p 0.4
+ 5250.0p 0.4
+ 5291.7p -0.4
+ 5375.0p -0.4
+ 5416.7p 0.4
+ 5500.0p 0.4
+ 5541.7p -0.4
+ 5750.0p -0.4
+ 5791.7p 0.4
+ 6000.0p 0.4
+ 6041.7p -0.4
+ 6375.0p -0.4
+ 6416.7p 0.4
+ 6500.0p 0.4
+ 6541.7p -0.4
+ 6625.0p -0.4
+ 6666.7p 0.4
+ 6750.0p 0.4
+ 6791.7p -0.4
+ 6875.0p -0.4
+ 6916.7p 0.4
+ 7125.0p 0.4
+ 7166.7p -0.4
+ 7750.0p -0.4
+ 7791.7p 0.4
+ 7875.0p 0.4
+ 7916.7p -0.4
+ 8000.0p -0.4
+ 8041.7p 0.4
+ 8500.0p 0.4
+ 8541.7p -0.4
+ 8875.0p -0.4
+ 8916.7p 0.4
+ 9250.0p 0.4
+ 9291.7p -0.4
+ 9375.0p -0.4
+ 9416.7p 0.4
+ 9625.0p 0.4
+ 9666.7p -0.4
+ 9750.0p -0.4
+ 9791.7p 0.4
+ 10000.0p 0.4
+ 10041.7p -0.4
+ 10250.0p -0.4
+ 10291.7p 0.4
+ 10375.0p 0.4
+ 10416.7p -0.4
+ 10625.0p -0.4
+ 10666.7p 0.4
+ 10750.0p 0.4
+ 10791.7p -0.4
+ 10875.0p -0.4
+ 10916.7p 0.4
+ 11000.0p 0.4
+ 11041.7p -0.4
+ 11250.0p -0.4
+ 11291.7p 0.4
+ 11375.0p 0.4
+ 11416.7p -0.4
+ 11875.0p -0.4
+ 11916.7p 0.4
+ 12000.0p 0.4
+ 12041.7p -0.4
+ 12250.0p -0.4
+ 12291.7p 0.4
+ 12625.0p 0.4
+ 12666.7p -0.4
+ 12875.0p -0.4
+ 12916.7p 0.4
+ 13000.0p 0.4
+ 13041.7p -0.4
+ 13125.0p -0.4
+ 13166.7p 0.4
+ 13375.0p 0.4
+ 13416.7p -0.4
+ 13500.0p -0.4
+ 13541.7p 0.4
+ 13625.0p 0.4
+ 13666.7p -0.4
+ 14000.0p -0.4
+ 14041.7p 0.4
+ 14125.0p 0.4
+ 14166.7p -0.4
+ 14500.0p -0.4
+ 14541.7p 0.4
+ 14750.0p 0.4
+ 14791.7p -0.4
+ 15000.0p -0.4
+ 15041.7p 0.4
+ 15250.0p 0.4
+ 15291.7p -0.4
+ 15375.0p -0.4
+ 15416.7p 0.4
+ 15500.0p 0.4
+ 15541.7p -0.4
+ 15625.0p -0.4
+ 15666.7p 0.4
+ 15750.0p 0.4
+ 15791.7p -0.4
+ 15875.0p -0.4
+ 15916.7p 0.4
+ 16000.0p 0.4
+ 16041.7p -0.4
+ )
Rsp sp src_p 50
Rsn sn src_n 50
Xlink src_p src_n pad_p pad_n link18

* receive
Xterm pad_p pad_n in_p in_n vcm cal chg vbn vdd 0 rx_term
Xctle in_p in_n out_p out_n vbn vdd 0 ctle
Cwi1 in_p 0 {0.15f*cscale}
Cwi2 in_n 0 {0.15f*cscale}
Cwo1 out_p 0 {0.15f*cscale}
Cwo2 out_n 0 {0.15f*cscale}

* load like the summer input
Csum1 out_p 0 {4f*cscale}
Csum2 out_n 0 {4f*cscale}

.control
tran 0.5p 17.5n 0 0.5p
let vpad = (v(pad_p) - v(pad_n))*1e3
let vo = (v(out_p) - v(out_n))*1e3
meas tran tail_p min v(xctle.sp) from=1.5n to=17.5n
meas tran tail_n min v(xctle.sn) from=1.5n to=17.5n
let tail_min = min(tail_p, tail_n)
echo "ctle_tail_min_v = $&tail_min"
meas tran pad_hi max vpad from=1.5n to=17.5n
meas tran pad_lo min vpad from=1.5n to=17.5n
let pad_pp = pad_hi - pad_lo
echo "pad_peak_mvpp = $&pad_pp"
meas tran out_hi max vo from=1.5n to=17.5n
meas tran out_lo min vo from=1.5n to=17.5n
let out_pp = out_hi - out_lo
echo "ctle_out_peak_mvpp = $&out_pp"
meas tran outp_lo min v(out_p) from=1.5n to=17.5n
meas tran outn_lo min v(out_n) from=1.5n to=17.5n
let out_lo_v = min(outp_lo, outn_lo)
echo "ctle_out_lowest_v = $&out_lo_v"
meas tran vcm_avg avg v(vcm) from=1.5n to=17.5n
echo "vcm_v = $&vcm_avg"
meas tran isup avg i(vdd) from=1.5n to=17.5n
let isup_ma = -isup*1e3
let pwr_mw = isup_ma*v(vdd)[0]
echo "supply_ma = $&isup_ma"
echo "supply_mw = $&pwr_mw"
echo "bits = 127"
.endc
.end
