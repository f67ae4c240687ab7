DT and IIR tap responses for the link model
.include header.spice
.include cells.spice

* supplies
Vdd_ip vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vdrv vdrv 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f
Vlow low 0 0

* CTLE output stand-in, 0.53 V behind its 680 ohm load
Vcp ctle_cp 0 0.53
Vcn ctle_cn 0 0.53
Rcp ctle_cp ctle_p 680
Rcn ctle_cn ctle_n 680

* d driver with the dfe_sel output devices, d rising at 200 ps
Vxa xa 0 PWL(0 {vdd} 200p {vdd} 210p 0)
Vxb xb 0 PWL(0 0 200p 0 210p {vdd})
Nda_n d xa 0 0 nmos_lvt l=20n nfin=5
Nda_p d xa vdrv vdrv pmos_lvt l=20n nfin=10
Ndb_n db xb 0 0 nmos_lvt l=20n nfin=5
Ndb_p db xb vdrv vdrv pmos_lvt l=20n nfin=10

* weight codes, every bit of a tap on one source, and the tau code
Vdw dw 0 0
Viw iw 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0

* corner RC product, read by the control block
Vrc rc 0 {rscale*cscale}

* summer and taps as in the lane
Xbias iref vbn vbc vdd 0 bias
Xsum ctle_p ctle_n sum_p sum_n vbn vdd 0 summer wfb={wfb}
Xdt d db dw dw dw dw dw dw low sum_p sum_n vbn vdd 0 dt_tap wfb={wfb}
Xiir d db iw iw iw iw iw iw low t0 t1 t2 t3 low sum_p sum_n vbn vdd 0 iir_tap

* slicer load
* Four slicers and the error slicer at 1.5 fF a side each. Held StrongARMs in their place
* cost five times the CPU time for the same response within 0.5%.
Cslp sum_p 0 7.5f
Csln sum_n 0 7.5f

* wire load on joining nets, wfb times 0.15 fF on the summer and DT feedback nets as in the lane
Cw_vbn vbn 0 {0.15f*cscale}
Cw_vbc vbc 0 {0.15f*cscale}
Cw_ctle_p ctle_p 0 {0.15f*cscale}
Cw_ctle_n ctle_n 0 {0.15f*cscale}
Cw_sum_p sum_p 0 {0.15f*cscale*wfb}
Cw_sum_n sum_n 0 {0.15f*cscale*wfb}
Cw_d d 0 {0.15f*cscale*wfb}
Cw_db db 0 {0.15f*cscale*wfb}

* Keep gmin stepping, which the lane skips, because without it the operating point after
* an alter meets a singular matrix at vbc. Keep the default solver too, because with KLU
* gmin stepping fails at tt and only source stepping finds the operating point.
.options method=gear reltol=1e-3 rshunt=1e9
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(sum_p) v(sum_n) v(d) v(vdd) v(rc)
op
let vh = v(vdd)
set vh = "$&vh"
let rcs = v(rc)
set rcs = "$&rcs"
destroy

* zero weight, the d edge alone
tran 1p 1.5n 0 2p
linearize v(sum_p) v(sum_n) v(d)
let response = v(sum_p) - v(sum_n)
let vmid = $vh/2
meas tran d_edge when v(d)=vmid rise=1
meas tran rest find response at=190p
echo "tap_baseline_s = 190e-12"
echo "d_edge_s = $&d_edge"
let rest_mv = rest*1e3
echo "rest_mv = $&rest_mv"
wrdata zero.txt response
destroy
echo "progress: zero weight done"

* DT tap at full weight
alter vdw dc=$vh
tran 1p 1.5n 0 2p
linearize v(sum_p) v(sum_n)
let response = v(sum_p) - v(sum_n)
meas tran pre find response at=190p
meas tran post avg response from=1.3n to=1.5n
let dt_full_mv = (pre - post)*1e3/2
echo "dt_full_mv = $&dt_full_mv"
wrdata dt.txt response
destroy
alter vdw dc=0
echo "progress: DT tap done"

* IIR tap at full weight, every tau code
* Each run lasts six nominal time constants scaled by the corner's RC, and 2.5 ns more,
* because at ss_hot the tap's output creeps by about 0.5 mV per 100 ps for over a
* nanosecond after the RC has settled, and the remaining sum must fall below 1% inside
* the record at every code.
* The runs take a 5 ps maximum step, which costs half the CPU time of 2 ps. Against 1 ps,
* the response at tau codes 0 and 15 moves at most 1.1 mV near the d edge, 0.1 mV rms, at tt.
* A 10 ps step moves it as far again from 5 ps (1.08 mV near the d edge at tau code 0, at tt).
alter viw dc=$vh
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let c = $code
  let b0 = c - 2*floor(c/2)
  let b1 = floor(c/2) - 2*floor(c/4)
  let b2 = floor(c/4) - 2*floor(c/8)
  let b3 = floor(c/8)
  if b0 > 0.5
    alter vt0 dc=$vh
  else
    alter vt0 dc=0
  end
  if b1 > 0.5
    alter vt1 dc=$vh
  else
    alter vt1 dc=0
  end
  if b2 > 0.5
    alter vt2 dc=$vh
  else
    alter vt2 dc=0
  end
  if b3 > 0.5
    alter vt3 dc=$vh
  else
    alter vt3 dc=0
  end
  let stop = 3e-9 + 6*(0.56 + 0.42*c)*125e-12*$rcs
  if stop < 1.5e-9
    let stop = 1.5e-9
  end
  set stop = "$&stop"
  tran 1p $stop 0 5p
  linearize v(sum_p) v(sum_n)
  let response = v(sum_p) - v(sum_n)
  meas tran pre find response at=190p
  let tail_from = $stop - 100e-12
  meas tran post avg response from=$&tail_from to=$stop
  let reach_mv = (pre - post)*1e3/2
  echo "iir_full_mv_t$code = $&reach_mv"
  wrdata iir_t{$code}.txt response
  destroy
  echo "progress: IIR tau code $code done"
end
.endc
.end
