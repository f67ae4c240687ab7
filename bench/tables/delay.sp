FO4 inverter delay
.include header.spice

.param vsup={vdd}
Vdd vdd 0 {vsup}
Vin in 0 pulse(0 {vsup} 100p 15p 15p 235p 500p)

* time a 2-fin lvt stage between a 2-fin driver and an 8-fin load
Nn1 a1 in 0 0 nmos_lvt l=20n nfin=2
Np1 a1 in vdd vdd pmos_lvt l=20n nfin=2
Nn2 b1 a1 0 0 nmos_lvt l=20n nfin=2
Np2 b1 a1 vdd vdd pmos_lvt l=20n nfin=2
Nn3 c1 b1 0 0 nmos_lvt l=20n nfin=8
Np3 c1 b1 vdd vdd pmos_lvt l=20n nfin=8
Nn4 d1 c1 0 0 nmos_lvt l=20n nfin=32
Np4 d1 c1 vdd vdd pmos_lvt l=20n nfin=32
C1a a1 0 0.15f
C1b b1 0 0.15f
C1c c1 0 0.15f

* repeat with slvt
Nn5 a2 in 0 0 nmos_slvt l=20n nfin=2
Np5 a2 in vdd vdd pmos_slvt l=20n nfin=2
Nn6 b2 a2 0 0 nmos_slvt l=20n nfin=2
Np6 b2 a2 vdd vdd pmos_slvt l=20n nfin=2
Nn7 c2 b2 0 0 nmos_slvt l=20n nfin=8
Np7 c2 b2 vdd vdd pmos_slvt l=20n nfin=8
Nn8 d2 c2 0 0 nmos_slvt l=20n nfin=32
Np8 d2 c2 vdd vdd pmos_slvt l=20n nfin=32
C2a a2 0 0.15f
C2b b2 0 0.15f
C2c c2 0 0.15f

.control
tran 0.2p 1100p
let half = v(vdd)[0]/2
meas tran lvt_fall trig v(a1) val=$&half rise=2 targ v(b1) val=$&half fall=2
meas tran lvt_rise trig v(a1) val=$&half fall=2 targ v(b1) val=$&half rise=2
meas tran slvt_fall trig v(a2) val=$&half rise=2 targ v(b2) val=$&half fall=2
meas tran slvt_rise trig v(a2) val=$&half fall=2 targ v(b2) val=$&half rise=2
let lvt_ps = (lvt_fall + lvt_rise)/2*1e12
let slvt_ps = (slvt_fall + slvt_rise)/2*1e12
echo "fo4_lvt_ps = $&lvt_ps"
echo "fo4_slvt_ps = $&slvt_ps"
.endc
.end
