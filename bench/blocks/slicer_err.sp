Error slicer threshold DAC
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 1 GHz gated clock, one 4 GHz high phase in four, through a two-stage buffer
Vck ckr 0 PULSE(0 {vdd} 100p 20p 20p 105p 1000p)
Npck1 ckm ckr vdd vdd pmos_lvt l=20n nfin=2
Nck1 ckm ckr vss vss nmos_lvt l=20n nfin=2
Npck2 clk ckm vdd vdd pmos_lvt l=20n nfin=6
Nck2 clk ckm vss vss nmos_lvt l=20n nfin=4
Cwck clk vss {0.15f*cscale}

* differential input from the summer load impedance
Vip ip 0 0.5
Vin in 0 0.5
Rsp ip in_p 135
Rsn in in_n 135
Cwp in_p vss {0.15f*cscale}
Cwn in_n vss {0.15f*cscale}

.param dvt_err=0

* threshold code
Vh0 h0 0 0
Vh1 h1 0 0
Vh2 h2 0 0
Vh3 h3 0 0
Vh4 h4 0 0
Vh5 h5 0 0
Vh6 h6 0 0

Xdut in_p in_n clk q h0 h1 h2 h3 h4 h5 h6 vdd vdd vss err_slicer dvt={dvt_err}

* demux input
Cq q vss {2f*cscale}

.options method=gear reltol=1e-4
.control
set noaskquit

* keep loop state in the const plot, so it survives each transient
setplot const
let vsup = 0
let vcm = 0.5
let vhalf = 0
let codes = vector(6)
let signs = vector(6)
let thr = vector(6)
let bits = vector(7)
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
op
let vsup = v(vdd)
let vhalf = vsup/2

* threshold by bisection at six codes
let codes[0] = 0
let codes[1] = 16
let codes[2] = 32
let codes[3] = 63
let codes[4] = -32
let codes[5] = -63
let signs[0] = 0
let signs[1] = 0
let signs[2] = 0
let signs[3] = 0
let signs[4] = 1
let signs[5] = 1
let ci = 0
while ci lt 6
  let code = codes[ci]
  let mag = abs(code)
  let bit = 0
  while bit lt 6
    let bits[bit] = floor(mag / 2^bit) - 2*floor(mag / 2^(bit+1))
    let bit = bit + 1
  end
  let bits[6] = signs[ci]
  let vb = bits[0]*vsup
  alter vh0 dc = $&vb
  let vb = bits[1]*vsup
  alter vh1 dc = $&vb
  let vb = bits[2]*vsup
  alter vh2 dc = $&vb
  let vb = bits[3]*vsup
  alter vh3 dc = $&vb
  let vb = bits[4]*vsup
  alter vh4 dc = $&vb
  let vb = bits[5]*vsup
  alter vh5 dc = $&vb
  let vb = bits[6]*vsup
  alter vh6 dc = $&vb
  let lo = -0.3
  let hi = 0.3
  let step = 0
  while step lt 14
    let mid = (lo + hi)/2
    let vp = vcm + mid/2
    let vn = vcm - mid/2
    alter vip dc = $&vp
    alter vin dc = $&vn
    tran 1p 1250p
    let qend = v(q)[length(v(q))-1]
    if qend gt vhalf
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let thr[ci] = 1000*(lo + hi)/2
  let vb = thr[ci]
  echo code $&code threshold $&vb mV
  let ci = ci + 1
end
setplot const
let thr_code0_mv = thr[0]
let thr_code16_mv = thr[1]
let thr_code32_mv = thr[2]
let thr_code63_mv = thr[3]
let thr_code_m32_mv = thr[4]
let thr_code_m63_mv = thr[5]
let thr_step_mv = (thr[3] - thr[5])/126
print thr_code0_mv thr_code16_mv thr_code32_mv thr_code63_mv thr_code_m32_mv thr_code_m63_mv thr_step_mv

* threshold at code 0 with a +10 mV pair offset, which must rise by about 10 mV
alterparam dvt_err=0.01
reset
let lo = -0.3
let hi = 0.3
let step = 0
while step lt 14
  let mid = (lo + hi)/2
  let vp = vcm + mid/2
  let vn = vcm - mid/2
  alter vip dc = $&vp
  alter vin dc = $&vn
  tran 1p 1250p
  let qend = v(q)[length(v(q))-1]
  if qend gt vhalf
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
setplot const
let thr_code0_dvt10_mv = 1000*(lo + hi)/2
print thr_code0_dvt10_mv
.endc
.end
