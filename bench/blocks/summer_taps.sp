Summer with DT and IIR taps
.include header.spice
.include cells.spice

* Supplies
Vdd vdd 0 {vdd}
Vdb vddb 0 {vdd}
Vdr vddr 0 {vdd}

* Bias stand-in
Iu vddb vbn {10u/rscale}
Nbias vbn vbn 0 0 nmos_lvt l=20n nfin=1

* CTLE output stand-in, 0.53 V through its 680 ohm load
Vip ins_p 0 dc 0.53 ac 0.5
Bin ins_n 0 v = 1.06 - v(ins_p)
Rsp ins_p in_p 680
Rsn ins_n in_n 680

* Latch output stand-in
* d rises at 200 ps behind the same 10-fin pull-up and 5-fin pull-down as the SR latch output
Vxa xa 0 pulse({vdd} 0 200p 10p 10p 20n 40n)
Vxb xb 0 pulse(0 {vdd} 200p 10p 10p 20n 40n)
Nda_n d xa 0 0 nmos_lvt l=20n nfin=5
Nda_p d xa vddr vddr pmos_lvt l=20n nfin=10
Ndb_n db xb 0 0 nmos_lvt l=20n nfin=5
Ndb_p db xb vddr vddr pmos_lvt l=20n nfin=10

* Codes
Vdw0 dw0 0 0
Vdw1 dw1 0 0
Vdw2 dw2 0 0
Vdw3 dw3 0 0
Vdw4 dw4 0 0
Vdw5 dw5 0 0
Vdsg dsg 0 0
Viw0 iw0 0 0
Viw1 iw1 0 0
Viw2 iw2 0 0
Viw3 iw3 0 0
Viw4 iw4 0 0
Viw5 iw5 0 0
Visg isg 0 0
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0

* Blocks under test
Xsum in_p in_n sum_p sum_n vbn vdd 0 summer
Xdt d db dw0 dw1 dw2 dw3 dw4 dw5 dsg sum_p sum_n vbn vdd 0 dt_tap
Xiir d db iw0 iw1 iw2 iw3 iw4 iw5 isg t0 t1 t2 t3 0 sum_p sum_n vbn vdd 0 iir_tap

* Slicer loads
* Four data and edge slicers and the error slicer at 1.5 fF a side each
Cslp sum_p 0 7.5f
Csln sum_n 0 7.5f

* Wire load between blocks
Cw_inp in_p 0 {0.15f*cscale}
Cw_inn in_n 0 {0.15f*cscale}
Cw_sump sum_p 0 {0.6f*cscale}
Cw_sumn sum_n 0 {0.6f*cscale}
Cw_d d 0 {0.3f*cscale}
Cw_db db 0 {0.3f*cscale}
Cw_vbn vbn 0 {0.3f*cscale}

.control
* Measure calibration point
op
let vh = v(vdd)
set vh = "$&vh"
let cm_cal = (v(sum_p) + v(sum_n))/2
let off_cal = 1000*(v(sum_p) - v(sum_n))
let idd_cal = -1000*i(vdd)
set cmcal = "$&cm_cal"
echo "summer_cm_cal_v = $&cm_cal"
echo "summer_offset_cal_mv = $&off_cal"
echo "supply_cal_ma = $&idd_cal"
echo "calibration operating point done"

* Sweep input over 250 mVppd
dc vip 0.465 0.595 2.5m
let vout = v(sum_p) - v(sum_n)
let vinp = v(in_p) - v(in_n)
meas dc out_hi find vout at=0.5925
meas dc out_lo find vout at=0.4675
meas dc in_hi find vinp at=0.5925
meas dc in_lo find vinp at=0.4675
let gain_250 = (out_hi - out_lo)/(in_hi - in_lo)
echo "summer_gain_250mvpp = $&gain_250"
echo "input sweep done"
destroy

* Step DT tap at full scale
alter vdw0 $vh
alter vdw1 $vh
alter vdw2 $vh
alter vdw3 $vh
alter vdw4 $vh
alter vdw5 $vh
alter @vxa[pulse] = [ $vh 0 200p 10p 10p 500p 40n ]
alter @vxb[pulse] = [ 0 $vh 200p 10p 10p 500p 40n ]
tran 0.2p 1.4n 0 0.5p
let vdif = v(sum_p) - v(sum_n)
let vmid = v(vdd)/2
meas tran dt_pre find vdif at=190p
meas tran dt_post find vdif at=690p
meas tran dt_back find vdif at=1.35n
meas tran dt_dr when v(d)=vmid rise=1
meas tran dt_df when v(d)=vmid fall=1
let dt_mv = 1000*(dt_pre - dt_post)/2
let lvl90 = dt_pre + 0.9*(dt_post - dt_pre)
meas tran dt_90r when vdif=$&lvl90 fall=1
let lvl90 = dt_post + 0.9*(dt_back - dt_post)
meas tran dt_90f when vdif=$&lvl90 rise=1
let settle_rise = 1e12*(dt_90r - dt_dr)
let settle_fall = 1e12*(dt_90f - dt_df)
let dt_settle = settle_rise
if settle_fall > settle_rise
  let dt_settle = settle_fall
end
echo "dt_tap_mv = $&dt_mv"
echo "dt_settle_rise_ps = $&settle_rise"
echo "dt_settle_fall_ps = $&settle_fall"
echo "dt_settle_ps = $&dt_settle"
alter @vxa[pulse] = [ $vh 0 200p 10p 10p 20n 40n ]
alter @vxb[pulse] = [ 0 $vh 200p 10p 10p 20n 40n ]
echo "DT tap step done"
destroy

* Hold both taps at full scale
alter viw0 $vh
alter viw1 $vh
alter viw2 $vh
alter viw3 $vh
alter viw4 $vh
alter viw5 $vh
tran 0.5p 1.5n 0 2p
let cm = (v(sum_p) + v(sum_n))/2
meas tran cm_low find cm at=190p
meas tran cm_high find cm at=1.45n
meas tran idd_full avg i(vdd) from=0 to=1.5n
let idd_full = -1000*idd_full
let shift_low = 1000*(cm_low - $cmcal)
let shift_high = 1000*(cm_high - $cmcal)
echo "summer_cm_full_d0_v = $&cm_low"
echo "summer_cm_full_d1_v = $&cm_high"
echo "summer_cm_shift_d0_mv = $&shift_low"
echo "summer_cm_shift_d1_mv = $&shift_high"
echo "supply_full_ma = $&idd_full"
echo "full-weight common mode done"
destroy

* Measure summer gain and bandwidth
ac dec 40 100meg 1t
let gain = abs((v(sum_p) - v(sum_n))/(v(in_p) - v(in_n)))
meas ac summer_gain find gain at=100meg
let g3 = summer_gain/sqrt(2)
meas ac f3db when gain=$&g3 fall=1
let bw = f3db/1e9
echo "summer_gain = $&summer_gain"
echo "summer_bw_ghz = $&bw"
echo "summer small signal done"
destroy

* Swap to IIR alone
alter vdw0 0
alter vdw1 0
alter vdw2 0
alter vdw3 0
alter vdw4 0
alter vdw5 0

* Sweep tau code
* The fit error skips the first half UI, where the d edge feeds through the steering gates.
foreach b3 0 1
  foreach b2 0 1
    foreach b1 0 1
      foreach b0 0 1
        if $b0 = 1
          alter vt0 $vh
        else
          alter vt0 0
        end
        if $b1 = 1
          alter vt1 $vh
        else
          alter vt1 0
        end
        if $b2 = 1
          alter vt2 $vh
        else
          alter vt2 0
        end
        if $b3 = 1
          alter vt3 $vh
        else
          alter vt3 0
        end
        tran 0.5p 5.2n 0 2p
        let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
        let vdif = v(sum_p) - v(sum_n)
        let vmid = v(vdd)/2
        meas tran ir_pre find vdif at=190p
        meas tran ir_post find vdif at=5.15n
        meas tran ir_d when v(d)=vmid rise=1
        let lvl63 = ir_pre + 0.632*(ir_post - ir_pre)
        meas tran ir_63 when vdif=$&lvl63 fall=1
        let tau = ir_63 - ir_d
        let tau_ui = tau/125p
        let since = time - ir_d
        let ideal = ir_post + (ir_pre - ir_post)*exp(-(since + abs(since))/(2*tau))
        let late = since gt 62.5p
        let fit_err = 100*vecmax(late*abs(vdif - ideal))/abs(ir_pre - ir_post)
        let reach = 1000*(ir_pre - ir_post)/2
        echo "tau_ui_t$&code = $&tau_ui"
        echo "fit_err_pct_t$&code = $&fit_err"
        echo "reach_mv_t$&code = $&reach"
        if code = 0
          set taumin = "$&tau_ui"
          set iirmv = "$&reach"
        end
        if code = 15
          set taumax = "$&tau_ui"
        end
        destroy
      end
    end
  end
end
echo "iir_tap_mv = $iirmv"
echo "tau_min_ui = $taumin"
echo "tau_max_ui = $taumax"
echo "IIR tau sweep done"

* Check negative weights
alter vt0 0
alter vt1 0
alter vt2 0
alter vt3 0
alter vdsg $vh
alter visg $vh
op
let iir_neg = 1000*(v(sum_p) - v(sum_n))
set iirneg = "$&iir_neg"
alter vdw0 $vh
alter vdw1 $vh
alter vdw2 $vh
alter vdw3 $vh
alter vdw4 $vh
alter vdw5 $vh
alter viw0 0
alter viw1 0
alter viw2 0
alter viw3 0
alter viw4 0
alter viw5 0
op
let dt_neg = 1000*(v(sum_p) - v(sum_n))
echo "dt_tap_neg_mv = $&dt_neg"
echo "iir_tap_neg_mv = $iirneg"
echo "sign check done"
.endc
.end
