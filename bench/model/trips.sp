Slicer trip points, trim step and threshold step in the lane netlist with cal high
.include header.spice
.include cells.spice
.include mismatch.spice
.include lane.spice

* supplies
Vdd_ip vdd 0 {vdd}
Vss vss 0 0
Vbench vbench 0 {vdd}
Iref vbench iref 20u
Cref iref 0 100f

* calibration: pads cut off and CTLE inputs on vcm
* en is held low, so every q and d keeper has one DC state; the decisions are read on rz.
Vcal cal 0 {vdd}
Vchg chg 0 0
Ven en 0 0

* both taps at zero weight, tau code 0
Vdw0 dw0 0 0
Vdw1 dw1 0 0
Vdw2 dw2 0 0
Vdw3 dw3 0 0
Vdw4 dw4 0 0
Vdw5 dw5 0 0
Vdsgn dsgn 0 0
Viw0 iw0 0 0
Viw1 iw1 0 0
Viw2 iw2 0 0
Viw3 iw3 0 0
Viw4 iw4 0 0
Viw5 iw5 0 0
Visgn isgn 0 0
Vit0 it0 0 0
Vit1 it1 0 0
Vit2 it2 0 0
Vit3 it3 0 0

* IIR tap running, as in the lane after calibration
Viir_hold iir_hold 0 0

* trims and threshold, set by the control block before each transient
Vet0 et0 0 0
Vet1 et1 0 0
Vet2 et2 0 0
Vet3 et3 0 0
Vet4 et4 0 0
Vet5 et5 0 0
Vot0 ot0 0 0
Vot1 ot1 0 0
Vot2 ot2 0 0
Vot3 ot3 0 0
Vot4 ot4 0 0
Vot5 ot5 0 0
Vxt0 xt0 0 0
Vxt1 xt1 0 0
Vxt2 xt2 0 0
Vxt3 xt3 0 0
Vxt4 xt4 0 0
Vxt5 xt5 0 0
Vyt0 yt0 0 0
Vyt1 yt1 0 0
Vyt2 yt2 0 0
Vyt3 yt3 0 0
Vyt4 yt4 0 0
Vyt5 yt5 0 0
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Vh3 h3 0 0
Vh4 h4 0 0
Vh5 h5 0 0
Vh6 h6 0 0

* slicer clocks
* Every decision is one transient from an operating point with the clock low, rising
* at 15 ps. Each slicer clock is gated from the same source by a VCVS whose gain is 1
* for the slicer under test only.
Vck ckr 0 PULSE(0 {vdd} 5p 10p 10p 100p 250p)
Ege ge 0 ckr 0 0
Egx gx 0 ckr 0 0
Ego go 0 ckr 0 0
Egy gy 0 ckr 0 0
Egr gr 0 ckr 0 0
Npae cae ge vdd vdd pmos_lvt l=20n nfin=2
Nnae cae ge vss vss nmos_lvt l=20n nfin=2
Npbe ck0 cae vdd vdd pmos_lvt l=20n nfin=6
Nnbe ck0 cae vss vss nmos_lvt l=20n nfin=4
Npax cax gx vdd vdd pmos_lvt l=20n nfin=2
Nnax cax gx vss vss nmos_lvt l=20n nfin=2
Npbx ck90 cax vdd vdd pmos_lvt l=20n nfin=6
Nnbx ck90 cax vss vss nmos_lvt l=20n nfin=4
Npao cao go vdd vdd pmos_lvt l=20n nfin=2
Nnao cao go vss vss nmos_lvt l=20n nfin=2
Npbo ck180 cao vdd vdd pmos_lvt l=20n nfin=6
Nnbo ck180 cao vss vss nmos_lvt l=20n nfin=4
Npay cay gy vdd vdd pmos_lvt l=20n nfin=2
Nnay cay gy vss vss nmos_lvt l=20n nfin=2
Npby ck270 cay vdd vdd pmos_lvt l=20n nfin=6
Nnby ck270 cay vss vss nmos_lvt l=20n nfin=4
Npar car gr vdd vdd pmos_lvt l=20n nfin=2
Nnar car gr vss vss nmos_lvt l=20n nfin=2
Npbr ck_err car vdd vdd pmos_lvt l=20n nfin=6
Nnbr ck_err car vss vss nmos_lvt l=20n nfin=4

* differential input at the summer output
* A current between sum_n and sum_p moves the summer output through its own loads, so
* every slicer sees the lane's source impedance and common mode.
Idiff sum_n sum_p dc 0

* slicer offsets of the seed and the corner's resistor scale, read by the control block
Vpe pe 0 {dvt_xse}
Vpo po 0 {dvt_xso}
Vpx px 0 {dvt_xsx}
Vpy py 0 {dvt_xsy}
Vpr pr 0 {dvt_xerr}
Vrs rs 0 {rscale}

* The lane's options, with the default solver, because under KLU one operating point in
* about thirty failed its source stepping at tt. Every operating point here needs source
* stepping, so noopiter skips the direct Newton attempt that always fails first.
.options method=gear reltol=1e-3 gminsteps=0 rshunt=1e9 noopiter
.control
set num_threads=1

* Search state lives in the const plot, so it survives each transient
setplot const
let vsup = 0
let sum_offset = 0
let sum_cm = 0
let rdiff = 0
let vsample = 0
let dec = 0
let unsettled = 0
let decisions = 0
let failed = 0
let shifts = 0
let state = 0
let seen_low = 0
let seen_high = 0
let lo = 0
let hi = 0
let vlo = 0
let vhi = 0
let target = 0
let width = 0
let resolution = 0
let current = 0
let sel = 0
let code = 0
let mag = 0
let level = 0
let s = 0
let count = 0
let tend = 0
let predicted = 0 * vector(5)
let found = 0 * vector(7)

* operating point with cal high: CTLE, summer and tap offsets at the summer output
op
let vsup = v(vdd)
let sum_offset = v(sum_p) - v(sum_n)
let sum_cm = (v(sum_p) + v(sum_n)) / 2
let rdiff = 250 * v(rs)
* The slicer bench measures one volt of trip point a volt of dvt, so each window is
* centred on the slicer's own dvt.
let predicted[0] = v(pe)
let predicted[1] = v(po)
let predicted[2] = v(px)
let predicted[3] = v(py)
let predicted[4] = v(pr)
destroy all

* Searches 0 to 4 find each slicer's trip point at code 0 (even, odd, edge90, edge270,
* err), 5 the even slicer's at trim +31 and 6 the error slicer's at threshold +63.
let s = 0
while s lt 7
  let sel = s
  let code = 0
  let width = 2e-3
  let resolution = 0.5e-3
  if s lt 5
    let target = predicted[s]
  end
  if s eq 5
    let sel = 0
    let code = 31
    let target = found[0] + 31 * 1.95e-3
    let width = 12e-3
    let resolution = 1.5e-3
  end
  if s eq 6
    let sel = 4
    let code = 63
    let target = found[4] + 63 * 2.5e-3
    let width = 96e-3
    let resolution = 3e-3
  end

  * trim and threshold bits
  let mag = code
  let level = (floor(mag) - 2*floor(mag/2)) * vsup * (sel eq 0)
  alter vet0 dc = $&level
  let level = (floor(mag/2) - 2*floor(mag/4)) * vsup * (sel eq 0)
  alter vet1 dc = $&level
  let level = (floor(mag/4) - 2*floor(mag/8)) * vsup * (sel eq 0)
  alter vet2 dc = $&level
  let level = (floor(mag/8) - 2*floor(mag/16)) * vsup * (sel eq 0)
  alter vet3 dc = $&level
  let level = (floor(mag/16) - 2*floor(mag/32)) * vsup * (sel eq 0)
  alter vet4 dc = $&level
  let level = (floor(mag) - 2*floor(mag/2)) * vsup * (sel eq 4)
  alter vh0 dc = $&level
  let level = (floor(mag/2) - 2*floor(mag/4)) * vsup * (sel eq 4)
  alter vh1 dc = $&level
  let level = (floor(mag/4) - 2*floor(mag/8)) * vsup * (sel eq 4)
  alter vh2 dc = $&level
  let level = (floor(mag/8) - 2*floor(mag/16)) * vsup * (sel eq 4)
  alter vh3 dc = $&level
  let level = (floor(mag/16) - 2*floor(mag/32)) * vsup * (sel eq 4)
  alter vh4 dc = $&level
  let level = (floor(mag/32) - 2*floor(mag/64)) * vsup * (sel eq 4)
  alter vh5 dc = $&level

  * clock the slicer under test only
  let level = (sel eq 0)
  alter @ege[gain] = $&level
  let level = (sel eq 1)
  alter @ego[gain] = $&level
  let level = (sel eq 2)
  alter @egx[gain] = $&level
  let level = (sel eq 3)
  alter @egy[gain] = $&level
  let level = (sel eq 4)
  alter @egr[gain] = $&level

  let lo = target - width / 2
  let hi = target + width / 2
  let seen_low = 0
  let seen_high = 0
  let shifts = 0
  let count = 0
  let state = 0
  while state lt 1
    let target = (lo + hi) / 2
    let current = (target - sum_offset) / rdiff
    alter idiff dc = $&current
    let tend = 0
    tran 1p 85p 0 2p
    let tend = time[length(time)-1]
    * input from the operating point, decision late in the high phase
    let vsample = v(sum_p)[0] - v(sum_n)[0]
    if sel eq 0
      let dec = v(rze_p)[length(time)-1] - v(rze_n)[length(time)-1]
    end
    if sel eq 1
      let dec = v(rzo_p)[length(time)-1] - v(rzo_n)[length(time)-1]
    end
    if sel eq 2
      let dec = v(rzx_p)[length(time)-1] - v(rzx_n)[length(time)-1]
    end
    if sel eq 3
      let dec = v(rzy_p)[length(time)-1] - v(rzy_n)[length(time)-1]
    end
    if sel eq 4
      let dec = v(xerr.rzp)[length(time)-1] - v(xerr.rzn)[length(time)-1]
    end
    destroy all
    if tend lt 84e-12
      echo "progress: the transient of search $&s stopped"
      let failed = failed + 1
      let state = 1
      break
    end
    let decisions = decisions + 1
    let count = count + 1
    if abs(dec) lt 0.8 * vsup
      let unsettled = unsettled + 1
    end
    * the summer output resistance from this point, for the next input
    if abs(current) gt 1e-6
      let rdiff = (vsample - sum_offset) / current
    end
    if dec gt 0
      let hi = target
      let vhi = vsample
      let seen_high = 1
    else
      let lo = target
      let vlo = vsample
      let seen_low = 1
    end
    * A side that never decided that way widens by the window's width, and the tested
    * side stays where it is.
    if hi - lo lt 1.01 * resolution
      let state = 1
      if seen_low eq 0
        let lo = lo - width
        let state = 0
      end
      if seen_high eq 0
        let hi = hi + width
        let state = 0
      end
      if state eq 0
        let shifts = shifts + 1
        echo "progress: search $&s widens its window"
      end
    end
    if shifts gt 3
      echo "progress: search $&s found no trip point"
      let failed = failed + 1
      let state = 1
    end
  end
  let found[s] = (vlo + vhi) / 2
  let level = found[s] * 1e3
  echo "progress: search $&s, slicer $&sel, code $&code, trip point $&level mV, $&count decisions"
  let s = s + 1
end

* figures, in mV at the summer output
let vos_mv = sum_offset * 1e3
let cm_mv = sum_cm * 1e3
let trip_even_mv = found[0] * 1e3
let trip_odd_mv = found[1] * 1e3
let trip_edge90_mv = found[2] * 1e3
let trip_edge270_mv = found[3] * 1e3
let trip_err_mv = found[4] * 1e3
let trip_even_p31_mv = found[5] * 1e3
let trip_err_p63_mv = found[6] * 1e3
let trim_step_mv = (found[5] - found[0]) / 31 * 1e3
let threshold_step_mv = (found[6] - found[4]) / 63 * 1e3
echo "trips_summer_offset_mv = $&vos_mv"
echo "trips_summer_cm_mv = $&cm_mv"
echo "trips_summer_rdiff_ohm = $&rdiff"
echo "trip_even_mv = $&trip_even_mv"
echo "trip_odd_mv = $&trip_odd_mv"
echo "trip_edge90_mv = $&trip_edge90_mv"
echo "trip_edge270_mv = $&trip_edge270_mv"
echo "trip_err_mv = $&trip_err_mv"
echo "trip_even_p31_mv = $&trip_even_p31_mv"
echo "trip_err_p63_mv = $&trip_err_p63_mv"
echo "trim_step_mv = $&trim_step_mv"
echo "threshold_step_mv = $&threshold_step_mv"
echo "trips_decisions = $&decisions"
echo "trips_unsettled = $&unsettled"
echo "trips_missed_searches = $&failed"
.endc
.end
