VCO fine-code resolution testbench
.include header.spice
.include cells.spice

* supplies and vbc stand-in
Vvco vvco 0 {vdd}
Vaux vaux 0 {vdd}
Ic vaux vbc 5u
Nref vbc vbc 0 0 nmos_lvt l=20n nfin=1

* charge pump idle current stand-in, 20 uA
Ncp iprop vbc 0 0 nmos_lvt l=20n nfin=4

* band 18, fine codes 130, 131 and 132 for 2 ns each from 0.4 ns
Ven en 0 pwl(0 0 50p 0 65p {vdd})
Vb0 b0 0 0
Vb1 b1 0 {vdd}
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 {vdd}
Vc0 c0 0 pwl(0 0 2.39n 0 2.40n {vdd} 4.39n {vdd} 4.40n 0)
Vc1 c1 0 pwl(0 {vdd} 4.39n {vdd} 4.40n 0)
Vc2 c2 0 pwl(0 0 4.39n 0 4.40n {vdd})
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
Vc6 c6 0 0
Vc7 c7 0 {vdd}

* ring, fine DAC and clock buffer load
Xv en b0 b1 b2 b3 b4 ifine iprop p0 p1 p2 p3 p4 p5 p6 p7 vbc vvco 0 vco
Xd c0 c1 c2 c3 c4 c5 c6 c7 vbc ifine vvco 0 idac
Xb p0 p1 p2 p3 p4 p5 p6 p7 0 ck0 ck90 ck180 ck270 ck_err en vaux 0 clkbuf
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
Cl_ck0 ck0 0 8f
Cl_ck90 ck90 0 8f
Cl_ck180 ck180 0 8f
Cl_ck270 ck270 0 8f
Cl_ck_err ck_err 0 3f

.option rshunt=1e9
.tran 1p 6.4n
.control
run
meas tran vsup avg v(vvco) from=0.2n to=0.3n
let half = vsup/2

* measure six periods at the end of every step
let fc = vector(3)
let k = 0
while k < 3
  let td = 0.4n + k*2.0n + 0.3n
  meas tran ta when v(ck0)=$&half rise=1 td=$&td
  meas tran tb when v(ck0)=$&half rise=7 td=$&td
  let fc[k] = 6/(tb-ta)/1e9
  let k = k + 1
end
let fine_lo_ghz = fc[0]
let fine_ghz = fc[1]
let fine_hi_ghz = fc[2]
let fine_step_ppm = (fc[2]-fc[0])/2/fc[1]*1e6
echo "fine_lo_ghz = $&fine_lo_ghz"
echo "fine_ghz = $&fine_ghz"
echo "fine_hi_ghz = $&fine_hi_ghz"
echo "fine_step_ppm = $&fine_step_ppm"
.endc
.end
