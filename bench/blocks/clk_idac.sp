Fine DAC testbench
.include header.spice
.include cells.spice

* supply, vbc stand-in and the VCO fine input level
Vdd vdd 0 {vdd}
Ic vdd vbc 5u
Nref vbc vbc 0 0 nmos_lvt l=20n nfin=1
Vout out 0 0.41

* count the code up by one every 250 ps
Vc0 c0 0 pulse(0 {vdd} 250p 1p 1p 249p 500p)
Vc1 c1 0 pulse(0 {vdd} 500p 1p 1p 499p 1000p)
Vc2 c2 0 pulse(0 {vdd} 1000p 1p 1p 999p 2000p)
Vc3 c3 0 pulse(0 {vdd} 2000p 1p 1p 1999p 4000p)
Vc4 c4 0 pulse(0 {vdd} 4000p 1p 1p 3999p 8000p)
Vc5 c5 0 pulse(0 {vdd} 8000p 1p 1p 7999p 16000p)
Vc6 c6 0 pulse(0 {vdd} 16000p 1p 1p 15999p 32000p)
Vc7 c7 0 pulse(0 {vdd} 32000p 1p 1p 31999p 64000p)

Xd c0 c1 c2 c3 c4 c5 c6 c7 vbc out vdd 0 idac

.option rshunt=1e9
.tran 1p 64n
.control
run
echo "progress: code ramp done"

* current over the last 50 ps of every code
let iout = vector(256)
let code = 0
while code < 256
  let t1 = code*250p + 195p
  let t2 = code*250p + 245p
  meas tran ic avg i(vout) from=$&t1 to=$&t2
  let iout[code] = -ic
  let code = code + 1
end

* LSB from the end points, worst step against it
let lsb = (iout[255] - iout[0])/255
let dnl = 0
let minstep = 10
let code = 1
while code < 256
  let step = (iout[code] - iout[code-1])/lsb
  if abs(step - 1) > dnl
    let dnl = abs(step - 1)
  end
  if step < minstep
    let minstep = step
  end
  let code = code + 1
end
let idac_lsb_ua = lsb*1e6
let idac_mid_ua = iout[128]*1e6
let idac_fs_ua = iout[255]*1e6
echo "idac_lsb_ua = $&idac_lsb_ua"
echo "idac_mid_ua = $&idac_mid_ua"
echo "idac_fs_ua = $&idac_fs_ua"
echo "idac_dnl_lsb = $&dnl"
echo "idac_min_step_lsb = $&minstep"
.endc
.end
