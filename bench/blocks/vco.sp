VCO testbench
.include header.spice
.include cells.spice

* supplies and vbc stand-in
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Ic vddb vbc 5u
Nref vbc vbc 0 0 nmos_lvt l=20n nfin=1

* steps of 1.5 ns from 0.4 ns: nominal, fine 20 and 40 uA, prop 10 and 30 uA, band 0, band 31
Ven en 0 pwl(0 0 50p 0 65p {vdd})
Ifn ifine 0 pwl(0 30.1u 1.89n 30.1u 1.9n 20.1u 3.39n 20.1u 3.4n 40.1u 4.89n 40.1u 4.9n 30.1u)
Ipr iprop 0 pwl(0 20u 4.89n 20u 4.9n 10u 6.39n 10u 6.4n 30u 7.89n 30u 7.9n 20u)
Rfn ifine 0 100meg
Rpr iprop 0 100meg
Vb0 b0 0 pwl(0 0 9.39n 0 9.4n {vdd})
Vb1 b1 0 pwl(0 0 9.39n 0 9.4n {vdd})
Vb2 b2 0 pwl(0 0 9.39n 0 9.4n {vdd})
Vb3 b3 0 pwl(0 0 9.39n 0 9.4n {vdd})
Vb4 b4 0 pwl(0 {vdd} 7.89n {vdd} 7.9n 0 9.39n 0 9.4n {vdd})

* ring with its clock buffer load
Xv en b0 b1 b2 b3 b4 ifine iprop p0 p1 p2 p3 p4 p5 p6 p7 vbc vdd 0 vco
Xb p0 p1 p2 p3 p4 p5 p6 p7 vddb c0 c90 c180 c270 cerr en vddb 0 clkbuf
Cw0 p0 0 {0.15f*cscale}
Cw1 p1 0 {0.15f*cscale}
Cw2 p2 0 {0.15f*cscale}
Cw3 p3 0 {0.15f*cscale}
Cw4 p4 0 {0.15f*cscale}
Cw5 p5 0 {0.15f*cscale}
Cw6 p6 0 {0.15f*cscale}
Cw7 p7 0 {0.15f*cscale}
Cl0 c0 0 8f
Cl1 c90 0 8f
Cl2 c180 0 8f
Cl3 c270 0 8f
Cle cerr 0 3f

.option rshunt=1e9
.tran 1p 10.9n
.control
run
echo "progress: transient done"
meas tran vsup avg v(vdd) from=0.2n to=0.3n
let half = vsup/2

* frequency of every step, three periods after 250 ps of settling
let fstep = vector(7)
let k = 0
while k < 7
  let td = 0.65n + k*1.5n
  meas tran ta when v(c0)=$&half rise=1 td=$&td
  meas tran tb when v(c0)=$&half rise=4 td=$&td
  let fstep[k] = 3/(tb-ta)/1e9
  let k = k + 1
end
let vco_ghz = fstep[0]
let kvco_pct_per_ua = (fstep[2]-fstep[1])/fstep[0]*100/20
let kvco_prop_pct_per_ua = (fstep[4]-fstep[3])/fstep[0]*100/20
let band0_ghz = fstep[5]
let band31_ghz = fstep[6]

* ring phases against ph0 in the nominal step
meas tran vring avg v(xv.vring) from=0.65n to=1.9n
meas tran vrmax max v(xv.vring) from=0.65n to=1.9n
meas tran vrmin min v(xv.vring) from=0.65n to=1.9n
let vring_ripple_mv = (vrmax-vrmin)*1e3
let vmid = vring/2
let per = 1e-9/vco_ghz
let tp = vector(8)
meas tran tq when v(p0)=$&vmid rise=1 td=1n
let tp[0] = tq
meas tran tq when v(p1)=$&vmid rise=1 td=1n
let tp[1] = tq
meas tran tq when v(p2)=$&vmid rise=1 td=1n
let tp[2] = tq
meas tran tq when v(p3)=$&vmid rise=1 td=1n
let tp[3] = tq
meas tran tq when v(p4)=$&vmid rise=1 td=1n
let tp[4] = tq
meas tran tq when v(p5)=$&vmid rise=1 td=1n
let tp[5] = tq
meas tran tq when v(p6)=$&vmid rise=1 td=1n
let tp[6] = tq
meas tran tq when v(p7)=$&vmid rise=1 td=1n
let tp[7] = tq
let phase_err_deg = 0
let k = 1
while k < 8
  let deg = (tp[k]-tp[0])/per*360
  if deg < 0
    let deg = deg + 360
  end
  if deg >= 360
    let deg = deg - 360
  end
  if abs(deg - 45*k) > phase_err_deg
    let phase_err_deg = abs(deg - 45*k)
  end
  let k = k + 1
end

* current, node voltages and start after en
meas tran idd avg i(vdd) from=0.65n to=1.9n
meas tran vfine avg v(ifine) from=0.65n to=1.9n
meas tran vprop avg v(iprop) from=0.65n to=1.9n
meas tran tstart when v(c0)=$&half rise=1
let vco_current_ua = -idd*1e6 - 30.1 - 20
let start_ps = (tstart - 65p)*1e12

* report
echo "vco_ghz = $&vco_ghz"
echo "kvco_pct_per_ua = $&kvco_pct_per_ua"
echo "kvco_prop_pct_per_ua = $&kvco_prop_pct_per_ua"
echo "band0_ghz = $&band0_ghz"
echo "band31_ghz = $&band31_ghz"
echo "phase_err_deg = $&phase_err_deg"
echo "vco_current_ua = $&vco_current_ua"
echo "vring_v = $&vring"
echo "vring_ripple_mv = $&vring_ripple_mv"
echo "ifine_v = $&vfine"
echo "iprop_v = $&vprop"
echo "start_ps = $&start_ps"
.endc
.end
