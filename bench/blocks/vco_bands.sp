VCO band table testbench
.include header.spice
.include cells.spice

* supplies and vbc stand-in
Vvco vvco 0 {vdd}
Vaux vaux 0 {vdd}
Ic vaux vbc 5u
Nref vbc vbc 0 0 nmos_lvt l=20n nfin=1

* charge pump idle current stand-in, 20 uA
Ncp iprop vbc 0 0 nmos_lvt l=20n nfin=4

* step the band code fastest, then the fine code 0, 128, 255, every 1.2 ns
Ven en 0 pwl(0 0 50p 0 65p {vdd})
Vb0 b0 0 pwl(0 0 1.59n 0 1.60n {vdd} 2.79n {vdd} 2.80n 0 3.99n 0 4.00n {vdd} 5.19n {vdd} 5.20n 0 6.39n 0 6.40n {vdd} 7.59n {vdd} 7.60n 0 8.79n 0 8.80n {vdd} 9.99n {vdd} 10.00n 0 11.19n 0 11.20n {vdd} 12.39n {vdd} 12.40n 0 13.59n 0 13.60n {vdd} 14.79n {vdd} 14.80n 0 15.99n 0 16.00n {vdd} 17.19n {vdd} 17.20n 0 18.39n 0 18.40n {vdd} 19.59n {vdd} 19.60n 0 20.79n 0 20.80n {vdd} 21.99n {vdd} 22.00n 0 23.19n 0 23.20n {vdd} 24.39n {vdd} 24.40n 0 25.59n 0 25.60n {vdd} 26.79n {vdd} 26.80n 0 27.99n 0 28.00n {vdd} 29.19n {vdd} 29.20n 0 30.39n 0 30.40n {vdd} 31.59n {vdd} 31.60n 0 32.79n 0 32.80n {vdd} 33.99n {vdd} 34.00n 0 35.19n 0 35.20n {vdd} 36.39n {vdd} 36.40n 0 37.59n 0 37.60n {vdd} 38.79n {vdd} 38.80n 0 39.99n 0 40.00n {vdd} 41.19n {vdd} 41.20n 0 42.39n 0 42.40n {vdd} 43.59n {vdd} 43.60n 0 44.79n 0 44.80n {vdd} 45.99n {vdd} 46.00n 0 47.19n 0 47.20n {vdd} 48.39n {vdd} 48.40n 0 49.59n 0 49.60n {vdd} 50.79n {vdd} 50.80n 0 51.99n 0 52.00n {vdd} 53.19n {vdd} 53.20n 0 54.39n 0 54.40n {vdd} 55.59n {vdd} 55.60n 0 56.79n 0 56.80n {vdd} 57.99n {vdd} 58.00n 0 59.19n 0 59.20n {vdd} 60.39n {vdd} 60.40n 0 61.59n 0 61.60n {vdd} 62.79n {vdd} 62.80n 0 63.99n 0 64.00n {vdd} 65.19n {vdd} 65.20n 0 66.39n 0 66.40n {vdd} 67.59n {vdd} 67.60n 0 68.79n 0 68.80n {vdd} 69.99n {vdd} 70.00n 0 71.19n 0 71.20n {vdd} 72.39n {vdd} 72.40n 0 73.59n 0 73.60n {vdd} 74.79n {vdd} 74.80n 0 75.99n 0 76.00n {vdd} 77.19n {vdd} 77.20n 0 78.39n 0 78.40n {vdd} 79.59n {vdd} 79.60n 0 80.79n 0 80.80n {vdd} 81.99n {vdd} 82.00n 0 83.19n 0 83.20n {vdd} 84.39n {vdd} 84.40n 0 85.59n 0 85.60n {vdd} 86.79n {vdd} 86.80n 0 87.99n 0 88.00n {vdd} 89.19n {vdd} 89.20n 0 90.39n 0 90.40n {vdd} 91.59n {vdd} 91.60n 0 92.79n 0 92.80n {vdd} 93.99n {vdd} 94.00n 0 95.19n 0 95.20n {vdd} 96.39n {vdd} 96.40n 0 97.59n 0 97.60n {vdd} 98.79n {vdd} 98.80n 0 99.99n 0 100.00n {vdd} 101.19n {vdd} 101.20n 0 102.39n 0 102.40n {vdd} 103.59n {vdd} 103.60n 0 104.79n 0 104.80n {vdd} 105.99n {vdd} 106.00n 0 107.19n 0 107.20n {vdd} 108.39n {vdd} 108.40n 0 109.59n 0 109.60n {vdd} 110.79n {vdd} 110.80n 0 111.99n 0 112.00n {vdd} 113.19n {vdd} 113.20n 0 114.39n 0 114.40n {vdd})
Vb1 b1 0 pwl(0 0 2.79n 0 2.80n {vdd} 5.19n {vdd} 5.20n 0 7.59n 0 7.60n {vdd} 9.99n {vdd} 10.00n 0 12.39n 0 12.40n {vdd} 14.79n {vdd} 14.80n 0 17.19n 0 17.20n {vdd} 19.59n {vdd} 19.60n 0 21.99n 0 22.00n {vdd} 24.39n {vdd} 24.40n 0 26.79n 0 26.80n {vdd} 29.19n {vdd} 29.20n 0 31.59n 0 31.60n {vdd} 33.99n {vdd} 34.00n 0 36.39n 0 36.40n {vdd} 38.79n {vdd} 38.80n 0 41.19n 0 41.20n {vdd} 43.59n {vdd} 43.60n 0 45.99n 0 46.00n {vdd} 48.39n {vdd} 48.40n 0 50.79n 0 50.80n {vdd} 53.19n {vdd} 53.20n 0 55.59n 0 55.60n {vdd} 57.99n {vdd} 58.00n 0 60.39n 0 60.40n {vdd} 62.79n {vdd} 62.80n 0 65.19n 0 65.20n {vdd} 67.59n {vdd} 67.60n 0 69.99n 0 70.00n {vdd} 72.39n {vdd} 72.40n 0 74.79n 0 74.80n {vdd} 77.19n {vdd} 77.20n 0 79.59n 0 79.60n {vdd} 81.99n {vdd} 82.00n 0 84.39n 0 84.40n {vdd} 86.79n {vdd} 86.80n 0 89.19n 0 89.20n {vdd} 91.59n {vdd} 91.60n 0 93.99n 0 94.00n {vdd} 96.39n {vdd} 96.40n 0 98.79n 0 98.80n {vdd} 101.19n {vdd} 101.20n 0 103.59n 0 103.60n {vdd} 105.99n {vdd} 106.00n 0 108.39n 0 108.40n {vdd} 110.79n {vdd} 110.80n 0 113.19n 0 113.20n {vdd})
Vb2 b2 0 pwl(0 0 5.19n 0 5.20n {vdd} 9.99n {vdd} 10.00n 0 14.79n 0 14.80n {vdd} 19.59n {vdd} 19.60n 0 24.39n 0 24.40n {vdd} 29.19n {vdd} 29.20n 0 33.99n 0 34.00n {vdd} 38.79n {vdd} 38.80n 0 43.59n 0 43.60n {vdd} 48.39n {vdd} 48.40n 0 53.19n 0 53.20n {vdd} 57.99n {vdd} 58.00n 0 62.79n 0 62.80n {vdd} 67.59n {vdd} 67.60n 0 72.39n 0 72.40n {vdd} 77.19n {vdd} 77.20n 0 81.99n 0 82.00n {vdd} 86.79n {vdd} 86.80n 0 91.59n 0 91.60n {vdd} 96.39n {vdd} 96.40n 0 101.19n 0 101.20n {vdd} 105.99n {vdd} 106.00n 0 110.79n 0 110.80n {vdd})
Vb3 b3 0 pwl(0 0 9.99n 0 10.00n {vdd} 19.59n {vdd} 19.60n 0 29.19n 0 29.20n {vdd} 38.79n {vdd} 38.80n 0 48.39n 0 48.40n {vdd} 57.99n {vdd} 58.00n 0 67.59n 0 67.60n {vdd} 77.19n {vdd} 77.20n 0 86.79n 0 86.80n {vdd} 96.39n {vdd} 96.40n 0 105.99n 0 106.00n {vdd})
Vb4 b4 0 pwl(0 0 19.59n 0 19.60n {vdd} 38.79n {vdd} 38.80n 0 57.99n 0 58.00n {vdd} 77.19n {vdd} 77.20n 0 96.39n 0 96.40n {vdd})
Vc0 c0 0 pwl(0 0 77.19n 0 77.20n {vdd})
Vc1 c1 0 pwl(0 0 77.19n 0 77.20n {vdd})
Vc2 c2 0 pwl(0 0 77.19n 0 77.20n {vdd})
Vc3 c3 0 pwl(0 0 77.19n 0 77.20n {vdd})
Vc4 c4 0 pwl(0 0 77.19n 0 77.20n {vdd})
Vc5 c5 0 pwl(0 0 77.19n 0 77.20n {vdd})
Vc6 c6 0 pwl(0 0 77.19n 0 77.20n {vdd})
Vc7 c7 0 pwl(0 0 38.79n 0 38.80n {vdd})

* ring, fine DAC and clock buffer load
Xv en b0 b1 b2 b3 b4 ifine iprop p0 p1 p2 p3 p4 p5 p6 p7 vbc vvco 0 vco
Xd c0 c1 c2 c3 c4 c5 c6 c7 vbc ifine vvco 0 idac
Xb p0 p1 p2 p3 p4 p5 p6 p7 0 ck0 ck90 ck180 ck270 ck_err vaux 0 clkbuf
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
.tran 1p 115.60n
.control
run
echo "progress: transient done"
meas tran vsup avg v(vvco) from=0.2n to=0.3n
let half = vsup/2

* measure two periods at the end of every step
let ftab = vector(96)
let k = 0
while k < 96
  let td = 0.4n + k*1.2n + 0.25n
  meas tran ta when v(ck0)=$&half rise=1 td=$&td
  meas tran tb when v(ck0)=$&half rise=3 td=$&td
  let ftab[k] = 2/(tb-ta)/1e9
  let k = k + 1
end

* table, band error and overlap
let best = 100
let bestband = 0
let overlap = 100
let b = 0
while b < 32
  let f0 = ftab[b]
  let fm = ftab[b+32]
  let f1 = ftab[b+64]
  echo "fine0_ghz[$&b] = $&f0"
  echo "fine128_ghz[$&b] = $&fm"
  echo "fine255_ghz[$&b] = $&f1"
  if abs(fm-4)/4*100 < best
    let best = abs(fm-4)/4*100
    let bestband = b
  end
  if b < 31
    let ov = (f1 - ftab[b+1])/f1*100
    if ov < overlap
      let overlap = ov
    end
  end
  let b = b + 1
end
echo "band_error_pct = $&best"
echo "best_band = $&bestband"
echo "overlap_pct = $&overlap"
.endc
.end
