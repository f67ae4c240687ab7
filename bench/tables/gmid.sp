gm/ID table, lvt 1 fin
.include header.spice

* bias nmos at two drain voltages, each with a +10 mV twin for gds
Vg g 0 0.3
Vd1 d1 0 0.2
Vd1x d1x 0 0.21
Vd2 d2 0 0.35
Vd2x d2x 0 0.36
Nn1 d1 g 0 0 nmos_lvt l=20n nfin=1
Nn1x d1x g 0 0 nmos_lvt l=20n nfin=1
Nn2 d2 g 0 0 nmos_lvt l=20n nfin=1
Nn2x d2x g 0 0 nmos_lvt l=20n nfin=1

* mirror the pmos about ground
Vgp gp 0 -0.3
Vp1 p1 0 -0.2
Vp1x p1x 0 -0.21
Vp2 p2 0 -0.35
Vp2x p2x 0 -0.36
Np1 p1 gp 0 0 pmos_lvt l=20n nfin=1
Np1x p1x gp 0 0 pmos_lvt l=20n nfin=1
Np2 p2 gp 0 0 pmos_lvt l=20n nfin=1
Np2x p2x gp 0 0 pmos_lvt l=20n nfin=1

.control
set wr_singlescale
* sweep nmos gate
dc Vg 0.1 0.7 2m
let vgs = v(g)
let id1 = -i(Vd1)
let id2 = -i(Vd2)
let gmid1 = deriv(id1)/id1
let gmid2 = deriv(id2)/id2
let av1 = deriv(id1)/((-i(Vd1x) - id1)/0.01)
let av2 = deriv(id2)/((-i(Vd2x) - id2)/0.01)
meas dc id_max find id2 at=0.7
echo "nmos_lvt, id at vgs 0.7 and vds 0.35 = $&id_max"
foreach d 0.2 0.35
  foreach ua 1 2 5 10 20
    let target = $ua*1e-6
    let m_vgs = -1
    let gmid = -1
    let av = -1
    let m_vsg = -1
    if $d = 0.2
      meas dc m_vgs find vgs when id1=$&target
      meas dc gmid find gmid1 when id1=$&target
      meas dc av find av1 when id1=$&target
    else
      meas dc m_vgs find vgs when id2=$&target
      meas dc gmid find gmid2 when id2=$&target
      meas dc av find av2 when id2=$&target
    end
    echo "n vds=$d id_ua=$ua vgs = $&m_vgs gmid = $&gmid gm_gds = $&av"
  end
end

* sweep pmos gate
dc Vgp -0.1 -0.7 -2m
let vsg = -v(gp)
let ip1 = i(Vp1)
let ip2 = i(Vp2)
let gmip1 = deriv(ip1)/deriv(vsg)/ip1
let gmip2 = deriv(ip2)/deriv(vsg)/ip2
let avp1 = (deriv(ip1)/deriv(vsg))/((i(Vp1x) - ip1)/0.01)
let avp2 = (deriv(ip2)/deriv(vsg))/((i(Vp2x) - ip2)/0.01)
meas dc id_max find ip2 at=-0.7
echo "pmos_lvt, id at vsg 0.7 and vds 0.35 = $&id_max"
foreach d 0.2 0.35
  foreach ua 1 2 5 10 20
    let target = $ua*1e-6
    let m_vgs = -1
    let gmid = -1
    let av = -1
    let m_vsg = -1
    if $d = 0.2
      meas dc m_vsg find vsg when ip1=$&target
      meas dc gmid find gmip1 when ip1=$&target
      meas dc av find avp1 when ip1=$&target
    else
      meas dc m_vsg find vsg when ip2=$&target
      meas dc gmid find gmip2 when ip2=$&target
      meas dc av find avp2 when ip2=$&target
    end
    echo "p vds=$d id_ua=$ua vsg = $&m_vsg gmid = $&gmid gm_gds = $&av"
  end
end
.endc
.end
