* Four-stage ring VCO

.subckt vco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vdd vss

* Invert enable and band code
Nen enb en vss vss nmos_lvt l=20n nfin=1                $ static levels only
Npen enb en vdd vdd pmos_lvt l=20n nfin=1
Nbn0 bn0 b0 vss vss nmos_lvt l=20n nfin=1
Npbn0 bn0 b0 vdd vdd pmos_lvt l=20n nfin=1
Nbn1 bn1 b1 vss vss nmos_lvt l=20n nfin=1
Npbn1 bn1 b1 vdd vdd pmos_lvt l=20n nfin=1
Nbn2 bn2 b2 vss vss nmos_lvt l=20n nfin=1
Npbn2 bn2 b2 vdd vdd pmos_lvt l=20n nfin=1
Nbn3 bn3 b3 vss vss nmos_lvt l=20n nfin=1
Npbn3 bn3 b3 vdd vdd pmos_lvt l=20n nfin=1
Nbn4 bn4 b4 vss vss nmos_lvt l=20n nfin=1
Npbn4 bn4 b4 vdd vdd pmos_lvt l=20n nfin=1

* Sink the base current from vbc
* The rvt fins carry a current that rises with temperature, which cancels most of the ring's own
* loss of about 9% from -40 to 125 C. Every sink and mirror device is a stack of two, which acts
* as one of twice the length, so the mirrors hold their ratio with 0.2 V across them.
Nbase pbase vbc nbs vss nmos_lvt l=20n nfin=20          $ 49 uA, about half of 5 uA/fin in the stack
Nbase2 nbs vbc vss vss nmos_lvt l=20n nfin=20
Nptat pbase vbc nps vss nmos_rvt l=20n nfin=18          $ 9, 11 and 15 uA at -40, 25 and 125 C (tt)
Nptat2 nps vbc vss vss nmos_rvt l=20n nfin=18

* Mirror the base current into vring
Npbd1 pbase pbase pbs vdd pmos_lvt l=20n nfin=40        $ 1.5 uA/fin, subthreshold
Npbd2 pbs pbase vdd vdd pmos_lvt l=20n nfin=40
Npbo1 vring pbase pbo vdd pmos_lvt l=20n nfin=120       $ x3, 180 uA at tt
Npbo2 pbo pbase vdd vdd pmos_lvt l=20n nfin=120

* Mirror ifine and iprop
Npfd1 ifine ifine pfs vdd pmos_lvt l=20n nfin=40        $ ifine at 0.41 V with 30 uA at tt
Npfd2 pfs ifine vdd vdd pmos_lvt l=20n nfin=40
Npfo1 vring ifine pfo vdd pmos_lvt l=20n nfin=48        $ x1.2, covers a band step and the drift
Npfo2 pfo ifine vdd vdd pmos_lvt l=20n nfin=48
Nppd1 iprop iprop pps vdd pmos_lvt l=20n nfin=40        $ same as the fine input
Nppd2 pps iprop vdd vdd pmos_lvt l=20n nfin=40
Nppo1 vring iprop ppo vdd pmos_lvt l=20n nfin=24        $ x0.6
Nppo2 ppo iprop vdd vdd pmos_lvt l=20n nfin=24

* Decouple the ring supply
Cring vring vss {100f*cscale}

* Main stages
* The crossing stages are a NOR (ph0) and a NAND (ph4) with en, so that en low holds ph0 low and ph4 at vring
* without any device fighting another. The other stages carry the same devices, tied on or off, to stay matched.
Nm0 ph5 ph0 nm0 vss nmos_slvt l=20n nfin=10              $ slvt, vring near 0.47 V at ss and 125 C
Nms0 nm0 vdd vss vss nmos_slvt l=20n nfin=20             $ 2x main
Npm0 ph5 ph0 pm0 vdd pmos_slvt l=20n nfin=15             $ PMOS gives 30 against 38 uA/fin for NMOS at 0.7 V
Npms0 pm0 vss vring vdd pmos_slvt l=20n nfin=30
Nmp0 ph5 vss vss vss nmos_slvt l=20n nfin=3              $ hold only, slvt for the lane operating point at ss_cold
Npmp0 ph5 vdd vring vdd pmos_slvt l=20n nfin=3
Nm4 ph1 ph4 nm4 vss nmos_slvt l=20n nfin=10
Nms4 nm4 vdd vss vss nmos_slvt l=20n nfin=20
Npm4 ph1 ph4 pm4 vdd pmos_slvt l=20n nfin=15
Npms4 pm4 vss vring vdd pmos_slvt l=20n nfin=30
Nmp4 ph1 vss vss vss nmos_slvt l=20n nfin=3
Npmp4 ph1 vdd vring vdd pmos_slvt l=20n nfin=3
Nm5 ph2 ph5 nm5 vss nmos_slvt l=20n nfin=10
Nms5 nm5 vdd vss vss nmos_slvt l=20n nfin=20
Npm5 ph2 ph5 pm5 vdd pmos_slvt l=20n nfin=15
Npms5 pm5 vss vring vdd pmos_slvt l=20n nfin=30
Nmp5 ph2 vss vss vss nmos_slvt l=20n nfin=3
Npmp5 ph2 vdd vring vdd pmos_slvt l=20n nfin=3
Nm1 ph6 ph1 nm1 vss nmos_slvt l=20n nfin=10
Nms1 nm1 vdd vss vss nmos_slvt l=20n nfin=20
Npm1 ph6 ph1 pm1 vdd pmos_slvt l=20n nfin=15
Npms1 pm1 vss vring vdd pmos_slvt l=20n nfin=30
Nmp1 ph6 vss vss vss nmos_slvt l=20n nfin=3
Npmp1 ph6 vdd vring vdd pmos_slvt l=20n nfin=3
Nm2 ph7 ph2 nm2 vss nmos_slvt l=20n nfin=10
Nms2 nm2 vdd vss vss nmos_slvt l=20n nfin=20
Npm2 ph7 ph2 pm2 vdd pmos_slvt l=20n nfin=15
Npms2 pm2 vss vring vdd pmos_slvt l=20n nfin=30
Nmp2 ph7 vss vss vss nmos_slvt l=20n nfin=3
Npmp2 ph7 vdd vring vdd pmos_slvt l=20n nfin=3
Nm6 ph3 ph6 nm6 vss nmos_slvt l=20n nfin=10
Nms6 nm6 vdd vss vss nmos_slvt l=20n nfin=20
Npm6 ph3 ph6 pm6 vdd pmos_slvt l=20n nfin=15
Npms6 pm6 vss vring vdd pmos_slvt l=20n nfin=30
Nmp6 ph3 vss vss vss nmos_slvt l=20n nfin=3
Npmp6 ph3 vdd vring vdd pmos_slvt l=20n nfin=3
Nm7 ph4 ph7 nm7 vss nmos_slvt l=20n nfin=10
Nms7 nm7 en vss vss nmos_slvt l=20n nfin=20
Npm7 ph4 ph7 pm7 vdd pmos_slvt l=20n nfin=15
Npms7 pm7 vss vring vdd pmos_slvt l=20n nfin=30
Nmp7 ph4 vss vss vss nmos_slvt l=20n nfin=3
Npmp7 ph4 en vring vdd pmos_slvt l=20n nfin=3
Nm3 ph0 ph3 nm3 vss nmos_slvt l=20n nfin=10
Nms3 nm3 vdd vss vss nmos_slvt l=20n nfin=20
Npm3 ph0 ph3 pm3 vdd pmos_slvt l=20n nfin=15
Npms3 pm3 enb vring vdd pmos_slvt l=20n nfin=30
Nmp3 ph0 enb vss vss nmos_slvt l=20n nfin=3
Npmp3 ph0 vdd vring vdd pmos_slvt l=20n nfin=3

* Couple each differential pair
Nx0 ph4 ph0 vss vss nmos_slvt l=20n nfin=5               $ half the main stage
Npx0 ph4 ph0 vring vdd pmos_slvt l=20n nfin=8
Nx4 ph0 ph4 vss vss nmos_slvt l=20n nfin=5
Npx4 ph0 ph4 vring vdd pmos_slvt l=20n nfin=8
Nx1 ph5 ph1 vss vss nmos_slvt l=20n nfin=5
Npx1 ph5 ph1 vring vdd pmos_slvt l=20n nfin=8
Nx5 ph1 ph5 vss vss nmos_slvt l=20n nfin=5
Npx5 ph1 ph5 vring vdd pmos_slvt l=20n nfin=8
Nx2 ph6 ph2 vss vss nmos_slvt l=20n nfin=5
Npx2 ph6 ph2 vring vdd pmos_slvt l=20n nfin=8
Nx6 ph2 ph6 vss vss nmos_slvt l=20n nfin=5
Npx6 ph2 ph6 vring vdd pmos_slvt l=20n nfin=8
Nx3 ph7 ph3 vss vss nmos_slvt l=20n nfin=5
Npx3 ph7 ph3 vring vdd pmos_slvt l=20n nfin=8
Nx7 ph3 ph7 vss vss nmos_slvt l=20n nfin=5
Npx7 ph3 ph7 vring vdd pmos_slvt l=20n nfin=8

* Load every phase with fixed and band capacitors
* A band capacitor is switched in while its bit is low, so the frequency rises with the code.
Cf0 ph0 vss {4.4f*cscale}                               $ with the device load, 4.0 GHz at band 18 (tt)
Cf1 ph1 vss {4.4f*cscale}
Cf2 ph2 vss {4.4f*cscale}
Cf3 ph3 vss {4.4f*cscale}
Cf4 ph4 vss {4.4f*cscale}
Cf5 ph5 vss {4.4f*cscale}
Cf6 ph6 vss {4.4f*cscale}
Cf7 ph7 vss {4.4f*cscale}
Cb00 ph0 cb00 {0.36f*cscale}                            $ effective steps refit from the band table
Nsw00 cb00 bn0 vss vss nmos_lvt l=20n nfin=1            $ switch RC under 3 ps
Cb01 ph0 cb01 {0.68f*cscale}
Nsw01 cb01 bn1 vss vss nmos_lvt l=20n nfin=1
Cb02 ph0 cb02 {1.25f*cscale}
Nsw02 cb02 bn2 vss vss nmos_lvt l=20n nfin=2
Cb03 ph0 cb03 {2.32f*cscale}
Nsw03 cb03 bn3 vss vss nmos_lvt l=20n nfin=4
Cb04 ph0 cb04 {4.47f*cscale}
Nsw04 cb04 bn4 vss vss nmos_lvt l=20n nfin=8
Cb10 ph1 cb10 {0.36f*cscale}
Nsw10 cb10 bn0 vss vss nmos_lvt l=20n nfin=1
Cb11 ph1 cb11 {0.68f*cscale}
Nsw11 cb11 bn1 vss vss nmos_lvt l=20n nfin=1
Cb12 ph1 cb12 {1.25f*cscale}
Nsw12 cb12 bn2 vss vss nmos_lvt l=20n nfin=2
Cb13 ph1 cb13 {2.32f*cscale}
Nsw13 cb13 bn3 vss vss nmos_lvt l=20n nfin=4
Cb14 ph1 cb14 {4.47f*cscale}
Nsw14 cb14 bn4 vss vss nmos_lvt l=20n nfin=8
Cb20 ph2 cb20 {0.36f*cscale}
Nsw20 cb20 bn0 vss vss nmos_lvt l=20n nfin=1
Cb21 ph2 cb21 {0.68f*cscale}
Nsw21 cb21 bn1 vss vss nmos_lvt l=20n nfin=1
Cb22 ph2 cb22 {1.25f*cscale}
Nsw22 cb22 bn2 vss vss nmos_lvt l=20n nfin=2
Cb23 ph2 cb23 {2.32f*cscale}
Nsw23 cb23 bn3 vss vss nmos_lvt l=20n nfin=4
Cb24 ph2 cb24 {4.47f*cscale}
Nsw24 cb24 bn4 vss vss nmos_lvt l=20n nfin=8
Cb30 ph3 cb30 {0.36f*cscale}
Nsw30 cb30 bn0 vss vss nmos_lvt l=20n nfin=1
Cb31 ph3 cb31 {0.68f*cscale}
Nsw31 cb31 bn1 vss vss nmos_lvt l=20n nfin=1
Cb32 ph3 cb32 {1.25f*cscale}
Nsw32 cb32 bn2 vss vss nmos_lvt l=20n nfin=2
Cb33 ph3 cb33 {2.32f*cscale}
Nsw33 cb33 bn3 vss vss nmos_lvt l=20n nfin=4
Cb34 ph3 cb34 {4.47f*cscale}
Nsw34 cb34 bn4 vss vss nmos_lvt l=20n nfin=8
Cb40 ph4 cb40 {0.36f*cscale}
Nsw40 cb40 bn0 vss vss nmos_lvt l=20n nfin=1
Cb41 ph4 cb41 {0.68f*cscale}
Nsw41 cb41 bn1 vss vss nmos_lvt l=20n nfin=1
Cb42 ph4 cb42 {1.25f*cscale}
Nsw42 cb42 bn2 vss vss nmos_lvt l=20n nfin=2
Cb43 ph4 cb43 {2.32f*cscale}
Nsw43 cb43 bn3 vss vss nmos_lvt l=20n nfin=4
Cb44 ph4 cb44 {4.47f*cscale}
Nsw44 cb44 bn4 vss vss nmos_lvt l=20n nfin=8
Cb50 ph5 cb50 {0.36f*cscale}
Nsw50 cb50 bn0 vss vss nmos_lvt l=20n nfin=1
Cb51 ph5 cb51 {0.68f*cscale}
Nsw51 cb51 bn1 vss vss nmos_lvt l=20n nfin=1
Cb52 ph5 cb52 {1.25f*cscale}
Nsw52 cb52 bn2 vss vss nmos_lvt l=20n nfin=2
Cb53 ph5 cb53 {2.32f*cscale}
Nsw53 cb53 bn3 vss vss nmos_lvt l=20n nfin=4
Cb54 ph5 cb54 {4.47f*cscale}
Nsw54 cb54 bn4 vss vss nmos_lvt l=20n nfin=8
Cb60 ph6 cb60 {0.36f*cscale}
Nsw60 cb60 bn0 vss vss nmos_lvt l=20n nfin=1
Cb61 ph6 cb61 {0.68f*cscale}
Nsw61 cb61 bn1 vss vss nmos_lvt l=20n nfin=1
Cb62 ph6 cb62 {1.25f*cscale}
Nsw62 cb62 bn2 vss vss nmos_lvt l=20n nfin=2
Cb63 ph6 cb63 {2.32f*cscale}
Nsw63 cb63 bn3 vss vss nmos_lvt l=20n nfin=4
Cb64 ph6 cb64 {4.47f*cscale}
Nsw64 cb64 bn4 vss vss nmos_lvt l=20n nfin=8
Cb70 ph7 cb70 {0.36f*cscale}
Nsw70 cb70 bn0 vss vss nmos_lvt l=20n nfin=1
Cb71 ph7 cb71 {0.68f*cscale}
Nsw71 cb71 bn1 vss vss nmos_lvt l=20n nfin=1
Cb72 ph7 cb72 {1.25f*cscale}
Nsw72 cb72 bn2 vss vss nmos_lvt l=20n nfin=2
Cb73 ph7 cb73 {2.32f*cscale}
Nsw73 cb73 bn3 vss vss nmos_lvt l=20n nfin=4
Cb74 ph7 cb74 {4.47f*cscale}
Nsw74 cb74 bn4 vss vss nmos_lvt l=20n nfin=8

* Wire load
Cw_enb enb vss {0.15f*cscale}
Cw_bn0 bn0 vss {0.15f*cscale}
Cw_bn1 bn1 vss {0.15f*cscale}
Cw_bn2 bn2 vss {0.15f*cscale}
Cw_bn3 bn3 vss {0.15f*cscale}
Cw_bn4 bn4 vss {0.15f*cscale}
Cw_pbase pbase vss {0.15f*cscale}
Cw_pbs pbs vss {0.15f*cscale}
Cw_nbs nbs vss {0.15f*cscale}
Cw_nps nps vss {0.15f*cscale}
Cw_pbo pbo vss {0.15f*cscale}
Cw_pfs pfs vss {0.15f*cscale}
Cw_pfo pfo vss {0.15f*cscale}
Cw_pps pps vss {0.15f*cscale}
Cw_ppo ppo vss {0.15f*cscale}
Cw_vring vring vss {0.15f*cscale}
Cw_nm0 nm0 vss {0.15f*cscale}
Cw_nm1 nm1 vss {0.15f*cscale}
Cw_nm2 nm2 vss {0.15f*cscale}
Cw_nm3 nm3 vss {0.15f*cscale}
Cw_nm4 nm4 vss {0.15f*cscale}
Cw_nm5 nm5 vss {0.15f*cscale}
Cw_nm6 nm6 vss {0.15f*cscale}
Cw_nm7 nm7 vss {0.15f*cscale}
Cw_pm0 pm0 vss {0.15f*cscale}
Cw_pm1 pm1 vss {0.15f*cscale}
Cw_pm2 pm2 vss {0.15f*cscale}
Cw_pm3 pm3 vss {0.15f*cscale}
Cw_pm4 pm4 vss {0.15f*cscale}
Cw_pm5 pm5 vss {0.15f*cscale}
Cw_pm6 pm6 vss {0.15f*cscale}
Cw_pm7 pm7 vss {0.15f*cscale}
Cw_cb00 cb00 vss {0.15f*cscale}
Cw_cb01 cb01 vss {0.15f*cscale}
Cw_cb02 cb02 vss {0.15f*cscale}
Cw_cb03 cb03 vss {0.15f*cscale}
Cw_cb04 cb04 vss {0.15f*cscale}
Cw_cb10 cb10 vss {0.15f*cscale}
Cw_cb11 cb11 vss {0.15f*cscale}
Cw_cb12 cb12 vss {0.15f*cscale}
Cw_cb13 cb13 vss {0.15f*cscale}
Cw_cb14 cb14 vss {0.15f*cscale}
Cw_cb20 cb20 vss {0.15f*cscale}
Cw_cb21 cb21 vss {0.15f*cscale}
Cw_cb22 cb22 vss {0.15f*cscale}
Cw_cb23 cb23 vss {0.15f*cscale}
Cw_cb24 cb24 vss {0.15f*cscale}
Cw_cb30 cb30 vss {0.15f*cscale}
Cw_cb31 cb31 vss {0.15f*cscale}
Cw_cb32 cb32 vss {0.15f*cscale}
Cw_cb33 cb33 vss {0.15f*cscale}
Cw_cb34 cb34 vss {0.15f*cscale}
Cw_cb40 cb40 vss {0.15f*cscale}
Cw_cb41 cb41 vss {0.15f*cscale}
Cw_cb42 cb42 vss {0.15f*cscale}
Cw_cb43 cb43 vss {0.15f*cscale}
Cw_cb44 cb44 vss {0.15f*cscale}
Cw_cb50 cb50 vss {0.15f*cscale}
Cw_cb51 cb51 vss {0.15f*cscale}
Cw_cb52 cb52 vss {0.15f*cscale}
Cw_cb53 cb53 vss {0.15f*cscale}
Cw_cb54 cb54 vss {0.15f*cscale}
Cw_cb60 cb60 vss {0.15f*cscale}
Cw_cb61 cb61 vss {0.15f*cscale}
Cw_cb62 cb62 vss {0.15f*cscale}
Cw_cb63 cb63 vss {0.15f*cscale}
Cw_cb64 cb64 vss {0.15f*cscale}
Cw_cb70 cb70 vss {0.15f*cscale}
Cw_cb71 cb71 vss {0.15f*cscale}
Cw_cb72 cb72 vss {0.15f*cscale}
Cw_cb73 cb73 vss {0.15f*cscale}
Cw_cb74 cb74 vss {0.15f*cscale}

.ends vco
