DFE select latch with both data slicers
.include header.spice
.include cells.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 4 GHz clocks at 0 and 180 degrees through two-stage buffers
Vck0 ckr0 0 PULSE(0 {vdd} 100p 20p 20p 105p 250p)
Vck180 ckr180 0 PULSE(0 {vdd} 225p 20p 20p 105p 250p)
Npa0 cka0 ckr0 vdd vdd pmos_lvt l=20n nfin=2
Na0 cka0 ckr0 vss vss nmos_lvt l=20n nfin=2
Npb0 ck0 cka0 vdd vdd pmos_lvt l=20n nfin=6
Nb0 ck0 cka0 vss vss nmos_lvt l=20n nfin=4
Npa180 cka180 ckr180 vdd vdd pmos_lvt l=20n nfin=2
Na180 cka180 ckr180 vss vss nmos_lvt l=20n nfin=2
Npb180 ck180 cka180 vdd vdd pmos_lvt l=20n nfin=6
Nb180 ck180 cka180 vss vss nmos_lvt l=20n nfin=4

* 8 Gb/s pattern, 100 mVppd, from the summer load impedance
Vip ip 0 PWL(
+ 0.0p 0.550 295.0p 0.550 320.0p 0.450 1045.0p 0.450 1070.0p 0.550 1170.0p 0.550
+ 1195.0p 0.450 1795.0p 0.450 1820.0p 0.550 2045.0p 0.550 2070.0p 0.450 2545.0p 0.450
+ 2570.0p 0.550 2670.0p 0.550 2695.0p 0.450 2795.0p 0.450 2820.0p 0.550 2920.0p 0.550
+ 2945.0p 0.450 3295.0p 0.450 3320.0p 0.550 3795.0p 0.550 3820.0p 0.450 4045.0p 0.450
+ 4070.0p 0.550 4170.0p 0.550 4195.0p 0.450 4545.0p 0.450 4570.0p 0.550 4670.0p 0.550
+ 4695.0p 0.450 4795.0p 0.450 4820.0p 0.550 5045.0p 0.550 5070.0p 0.450 )
Vin in 0 PWL(
+ 0.0p 0.450 295.0p 0.450 320.0p 0.550 1045.0p 0.550 1070.0p 0.450 1170.0p 0.450
+ 1195.0p 0.550 1795.0p 0.550 1820.0p 0.450 2045.0p 0.450 2070.0p 0.550 2545.0p 0.550
+ 2570.0p 0.450 2670.0p 0.450 2695.0p 0.550 2795.0p 0.550 2820.0p 0.450 2920.0p 0.450
+ 2945.0p 0.550 3295.0p 0.550 3320.0p 0.450 3795.0p 0.450 3820.0p 0.550 4045.0p 0.550
+ 4070.0p 0.450 4170.0p 0.450 4195.0p 0.550 4545.0p 0.550 4570.0p 0.450 4670.0p 0.450
+ 4695.0p 0.550 4795.0p 0.550 4820.0p 0.450 5045.0p 0.450 5070.0p 0.550 )
Rsp ip in_p 135
Rsn in in_n 135

* trim code 0
Vz tz 0 0

* release the latches before the first clock edge
Ven ens 0 PWL(0 0 40p 0 55p {vdd})
Ren ens en 100

Xse in_p in_n ck0 rze_p rze_n qe qeb tz tz tz tz tz tz en vdd vss slicer
Xso in_p in_n ck180 rzo_p rzo_n qo qob tz tz tz tz tz tz en vdd vss slicer
Xsel rze_p rze_n rzo_p rzo_n d db en vdd vss dfe_sel

* tap inputs on d and db, demux and phase detector on q
Cd d vss {4f*cscale}
Cdb db vss {4f*cscale}
Cqe qe vss {2f*cscale}
Cqeb qeb vss {2f*cscale}
Cqo qo vss {2f*cscale}
Cqob qob vss {2f*cscale}

* wire load on joining nets
Cw_inp in_p vss {0.15f*cscale}
Cw_inn in_n vss {0.15f*cscale}
Cw_ck0 ck0 vss {0.15f*cscale}
Cw_ck180 ck180 vss {0.15f*cscale}
Cw_rzep rze_p vss {0.15f*cscale}
Cw_rzen rze_n vss {0.15f*cscale}
Cw_rzop rzo_p vss {0.15f*cscale}
Cw_rzon rzo_n vss {0.15f*cscale}

* start the clock buffers in their low-clock state
* The operating point of the bench buffers fails at ss_cold without these hints.
.nodeset v(cka0)=0.7 v(ck0)=0 v(cka180)=0.7 v(ck180)=0

.options method=gear reltol=1e-4
.control
set noaskquit
setplot const
let bits = vector(41)
let bits[0] = 1
let bits[1] = 1
let bits[2] = 0
let bits[3] = 0
let bits[4] = 0
let bits[5] = 0
let bits[6] = 0
let bits[7] = 0
let bits[8] = 1
let bits[9] = 0
let bits[10] = 0
let bits[11] = 0
let bits[12] = 0
let bits[13] = 0
let bits[14] = 1
let bits[15] = 1
let bits[16] = 0
let bits[17] = 0
let bits[18] = 0
let bits[19] = 0
let bits[20] = 1
let bits[21] = 0
let bits[22] = 1
let bits[23] = 0
let bits[24] = 0
let bits[25] = 0
let bits[26] = 1
let bits[27] = 1
let bits[28] = 1
let bits[29] = 1
let bits[30] = 0
let bits[31] = 0
let bits[32] = 1
let bits[33] = 0
let bits[34] = 0
let bits[35] = 0
let bits[36] = 1
let bits[37] = 0
let bits[38] = 1
let bits[39] = 1
let bits[40] = 0
let nbits = 41
let vhalf = 0
let n = 0
let k = 0
let tck = 0
let tsamp = 0
let dv = 0
let wrong = 0
let expected = 0
let seen = 0
let worst = 0
let delay = 0

tran 0.5p 5265p
let vhalf = v(vdd)[0]/2

* d must hold bit n from 90 ps after its sampling edge to the next sampling edge
let n = 1
while n lt nbits
  let tsamp = 120p + 125p*n + 95p
  meas tran dsamp find v(d) at=$&tsamp
  let dv = dsamp gt vhalf
  if dv ne bits[n]
    let wrong = wrong + 1
  end
  if bits[n] ne bits[n-1]
    let expected = expected + 1
  end
  let n = n + 1
end

* count every crossing of d after the first decision, glitches included
let dl = v(d) gt vhalf
let len = length(dl)
let late = time[1,len-1] gt 182p
let steps = abs(dl[1,len-1] - dl[0,len-2]) * late
let seen = mean(steps)*length(steps)

* rz to d for every decision that changes d
let n = 1
while n lt nbits
  if bits[n] ne bits[n-1]
    let tck = 120p + 125p*n - 40p
    if bits[n] eq 1
      if n - 2*floor(n/2) eq 0
        meas tran trz when v(rze_p)=$&vhalf rise=1 from=$&tck
      else
        meas tran trz when v(rzo_p)=$&vhalf rise=1 from=$&tck
      end
      meas tran tdd when v(d)=$&vhalf rise=1 from=$&tck
    else
      if n - 2*floor(n/2) eq 0
        meas tran trz when v(rze_n)=$&vhalf rise=1 from=$&tck
      else
        meas tran trz when v(rzo_n)=$&vhalf rise=1 from=$&tck
      end
      meas tran tdd when v(d)=$&vhalf fall=1 from=$&tck
    end
    let delay = 1e12*(tdd - trz)
    if delay gt worst
      let worst = delay
    end
  end
  let n = n + 1
end
let bit_errors = wrong
let d_transitions_expected = expected
let d_transitions_seen = seen
let rz_to_d_ps = worst
print bit_errors d_transitions_expected d_transitions_seen rz_to_d_ps
wrdata dfe_sel_wave.txt v(ck0) v(ck180) v(rze_p) v(rze_n) v(rzo_p) v(rzo_n) v(d) v(db)
.endc
.end
