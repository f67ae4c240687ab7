Slicer trip point, trim and delay
.include header.spice
.include cells.spice

.param vcm=0.5

* supplies, the slicer on its own
Vdd vdd 0 {vdd}
Vdut vdut 0 {vdd}
Vss vss 0 0

* clock through a two-stage buffer
Vck ckr 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Npck1 ckm ckr vdd vdd pmos_lvt l=20n nfin=2
Nck1 ckm ckr vss vss nmos_lvt l=20n nfin=2
Npck2 clk ckm vdd vdd pmos_lvt l=20n nfin=6
Nck2 clk ckm vss vss nmos_lvt l=20n nfin=4
Cwck clk vss {0.15f*cscale}

* differential input from the summer load impedance
Vip ip 0 dc {vcm} ac 1
Vin in 0 {vcm}
Rsp ip in_p 135
Rsn in in_n 135
Cwp in_p vss {0.15f*cscale}
Cwn in_n vss {0.15f*cscale}

* trim code
Vt0 t0 0 0
Vt1 t1 0 0
Vt2 t2 0 0
Vt3 t3 0 0
Vt4 t4 0 0
Vt5 t5 0 0

Xdut in_p in_n clk rz_p rz_n q qb t0 t1 t2 t3 t4 t5 vdut vdut vss slicer

* load: a dfe_sel input and a few fF on each output
Crzp rz_p vss {3f*cscale}
Crzn rz_n vss {3f*cscale}
Cq q vss {2f*cscale}
Cqb qb vss {2f*cscale}

.options method=gear reltol=1e-4
.control
set noaskquit

* keep loop state in the const plot, so it survives each transient
setplot const
let vsup = 0
let vcm = 0.5
let vhalf = 0
let codes = vector(3)
let signs = vector(3)
let trips = vector(3)
let bits = vector(6)
let ci = 0
let code = 0
let mag = 0
let bit = 0
let lo = 0
let hi = 0
let mid = 0
let step = 0
let vp = 0
let vn = 0
let vb = 0
let qend = 0
let cms = vector(2)
let cmi = 0
let cmsteps = vector(2)
let tp = 0
let tn = 0
op
let vsup = v(vdd)
let vhalf = vsup/2

* trip point by bisection at three trim codes
let codes[0] = 0
let codes[1] = 31
let codes[2] = -31
let signs[1] = 0
let signs[2] = 1
let ci = 0
while ci lt 3
  let code = codes[ci]
  let mag = abs(code)
  let bit = 0
  while bit lt 5
    let bits[bit] = floor(mag / 2^bit) - 2*floor(mag / 2^(bit+1))
    let bit = bit + 1
  end
  let bits[5] = signs[ci]
  let vb = bits[0]*vsup
  alter vt0 dc = $&vb
  let vb = bits[1]*vsup
  alter vt1 dc = $&vb
  let vb = bits[2]*vsup
  alter vt2 dc = $&vb
  let vb = bits[3]*vsup
  alter vt3 dc = $&vb
  let vb = bits[4]*vsup
  alter vt4 dc = $&vb
  let vb = bits[5]*vsup
  alter vt5 dc = $&vb
  let lo = -0.12
  let hi = 0.12
  let step = 0
  while step lt 13
    let mid = (lo + hi)/2
    let vp = vcm + mid/2
    let vn = vcm - mid/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 1p 600p
    let qend = v(q)[length(v(q))-1]
    if qend gt vhalf
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let trips[ci] = 1000*(lo + hi)/2
  let vb = trips[ci]
  echo trim $&code trip $&vb mV
  let ci = ci + 1
end
setplot const
let trip_mv = trips[0]
let trim_positive_mv = trips[1] - trips[0]
let trim_negative_mv = trips[0] - trips[2]
let trim_step_mv = (trips[1] - trips[2])/62
print trip_mv trim_positive_mv trim_negative_mv trim_step_mv

* trim step at both ends of the input common-mode range
let cms[0] = 0.45
let cms[1] = 0.55
let cmi = 0
while cmi lt 2
  let vcm = cms[cmi]
  let ci = 1
  while ci lt 3
    let vb = 0
    alter vt5 dc = $&vb
    let vb = vsup
    alter vt0 dc = $&vb
    alter vt1 dc = $&vb
    alter vt2 dc = $&vb
    alter vt3 dc = $&vb
    alter vt4 dc = $&vb
    let vb = signs[ci]*vsup
    alter vt5 dc = $&vb
    let lo = -0.12
    let hi = 0.12
    let step = 0
    while step lt 13
      let mid = (lo + hi)/2
      let vp = vcm + mid/2
      let vn = vcm - mid/2
      alter vip dc = $&vp
      alter vin dc = $&vn
      tran 1p 600p
      let qend = v(q)[length(v(q))-1]
      if qend gt vhalf
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    if ci eq 1
      let tp = 1000*(lo + hi)/2
    else
      let tn = 1000*(lo + hi)/2
    end
    let ci = ci + 1
  end
  let cmsteps[cmi] = (tp - tn)/62
  let vb = cmsteps[cmi]
  echo common mode $&vcm trim step $&vb mV
  let cmi = cmi + 1
end
setplot const
let trim_step_cm450_mv = cmsteps[0]
let trim_step_cm550_mv = cmsteps[1]
print trim_step_cm450_mv trim_step_cm550_mv
let vcm = 0.5

* input capacitance of one side in reset
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
alter vip dc = 0.5
alter vin dc = 0.5
ac lin 1 1g 1g
let cin_ff = -1e15*imag(i(vip))/(2*pi*1e9) - 0.15
print cin_ff

* clock to rz at 10 mV and 100 mV, trim 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vt5 dc = 0
let vp = vcm + 0.005
let vn = vcm - 0.005
alter vip dc = $&vp
alter vin dc = $&vn
tran 0.5p 600p
meas tran tclk when v(clk)=$&vhalf rise=2
meas tran trz when v(rz_p)=$&vhalf rise=2
meas tran trzn_max max v(rz_n) from=$&tclk to=500p
meas tran isup avg i(vdut) from=250p to=500p
meas tran tclkf when v(clk)=$&vhalf fall=2
meas tran trzf when v(rz_p)=$&vhalf fall=2
let clk_to_rz_ps = 1e12*(trz - tclk)
let rz_n_glitch_mv = 1000*trzn_max
let power_uw = -1e6*isup*vsup
let reset_ps = 1e12*(trzf - tclkf)
print clk_to_rz_ps rz_n_glitch_mv power_uw reset_ps
setplot const
let vp = vcm + 0.05
let vn = vcm - 0.05
alter vip dc = $&vp
alter vin dc = $&vn
tran 0.5p 600p
meas tran tclk when v(clk)=$&vhalf rise=2
meas tran trz when v(rz_p)=$&vhalf rise=2
let clk_to_rz_100mv_ps = 1e12*(trz - tclk)
print clk_to_rz_100mv_ps
wrdata delay100.txt v(clk) v(rz_p) v(rz_n) v(q) v(qb)
.endc
.end
