* Slicer clock buffers

.subckt clkbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vdd vss

* restore the ring phases to full swing, odd phases as dummies
Ni0 a0 ph4 vss vss nmos_lvt l=20n nfin=2                $ ring high level is vring, about 0.53 V
Npi0 a0 ph4 vdd vdd pmos_lvt l=20n nfin=2               $ equal fins skew the trip point low, duty 55%
Ni1 a1 ph6 vss vss nmos_lvt l=20n nfin=2
Npi1 a1 ph6 vdd vdd pmos_lvt l=20n nfin=2
Ni2 a2 ph0 vss vss nmos_lvt l=20n nfin=2
Npi2 a2 ph0 vdd vdd pmos_lvt l=20n nfin=2
Ni3 a3 ph2 vss vss nmos_lvt l=20n nfin=2
Npi3 a3 ph2 vdd vdd pmos_lvt l=20n nfin=2
Nd1 d1 ph1 vss vss nmos_lvt l=20n nfin=2
Npd1 d1 ph1 vdd vdd pmos_lvt l=20n nfin=2
Nd3 d3 ph3 vss vss nmos_lvt l=20n nfin=2
Npd3 d3 ph3 vdd vdd pmos_lvt l=20n nfin=2
Nd5 d5 ph5 vss vss nmos_lvt l=20n nfin=2
Npd5 d5 ph5 vdd vdd pmos_lvt l=20n nfin=2
Nd7 d7 ph7 vss vss nmos_lvt l=20n nfin=2
Npd7 d7 ph7 vdd vdd pmos_lvt l=20n nfin=2

* latch en for each slicer clock while its input is low
* The held ring keeps a2 and a3 high, so a plain NAND with en would start ck180 and ck270 with a
* short pulse. Each latch opens only while its own input is low, and a0 and a2 (ph4, ph0) and
* a1 and a3 (ph6, ph2) are complements, so each latch is clocked by its own input and the opposite
* one. Every a node carries the same two latch loads. The NOR forces e low while en is low, so the
* latch has one DC state. The ring stops as soon as en falls, so no gate can keep the last pulse.
Nenbn enb en vss vss nmos_lvt l=20n nfin=2               $ with 2-fin NOR PMOS, e0 is up 8 ps before a0 first rises at ff_cold
Nenbp enb en vdd vdd pmos_lvt l=20n nfin=3

* latch en on a0
Ntin0 enb a2 x0 vss nmos_lvt l=20n nfin=1                $ open while a0 is low
Ntip0 enb a0 x0 vdd pmos_lvt l=20n nfin=1
Ntkn0 k0 a0 x0 vss nmos_lvt l=20n nfin=1                 $ hold while a0 is high
Ntkp0 k0 a2 x0 vdd pmos_lvt l=20n nfin=1
Nkn0 k0 e0 vss vss nmos_lvt l=20n nfin=1
Nkp0 k0 e0 vdd vdd pmos_lvt l=20n nfin=1
Nen0a e0 x0 vss vss nmos_lvt l=20n nfin=1                $ e0 = NOR(x0, enb)
Nen0b e0 enb vss vss nmos_lvt l=20n nfin=1
Nep0a t0 enb vdd vdd pmos_lvt l=20n nfin=2
Nep0b e0 x0 t0 vdd pmos_lvt l=20n nfin=2

* latch en on a1
Ntin1 enb a3 x1 vss nmos_lvt l=20n nfin=1                $ open while a1 is low
Ntip1 enb a1 x1 vdd pmos_lvt l=20n nfin=1
Ntkn1 k1 a1 x1 vss nmos_lvt l=20n nfin=1                 $ hold while a1 is high
Ntkp1 k1 a3 x1 vdd pmos_lvt l=20n nfin=1
Nkn1 k1 e1 vss vss nmos_lvt l=20n nfin=1
Nkp1 k1 e1 vdd vdd pmos_lvt l=20n nfin=1
Nen1a e1 x1 vss vss nmos_lvt l=20n nfin=1                $ e1 = NOR(x1, enb)
Nen1b e1 enb vss vss nmos_lvt l=20n nfin=1
Nep1a t1 enb vdd vdd pmos_lvt l=20n nfin=2
Nep1b e1 x1 t1 vdd pmos_lvt l=20n nfin=2

* latch en on a2
Ntin2 enb a0 x2 vss nmos_lvt l=20n nfin=1                $ open while a2 is low
Ntip2 enb a2 x2 vdd pmos_lvt l=20n nfin=1
Ntkn2 k2 a2 x2 vss nmos_lvt l=20n nfin=1                 $ hold while a2 is high
Ntkp2 k2 a0 x2 vdd pmos_lvt l=20n nfin=1
Nkn2 k2 e2 vss vss nmos_lvt l=20n nfin=1
Nkp2 k2 e2 vdd vdd pmos_lvt l=20n nfin=1
Nen2a e2 x2 vss vss nmos_lvt l=20n nfin=1                $ e2 = NOR(x2, enb)
Nen2b e2 enb vss vss nmos_lvt l=20n nfin=1
Nep2a t2 enb vdd vdd pmos_lvt l=20n nfin=2
Nep2b e2 x2 t2 vdd pmos_lvt l=20n nfin=2

* latch en on a3
Ntin3 enb a1 x3 vss nmos_lvt l=20n nfin=1                $ open while a3 is low
Ntip3 enb a3 x3 vdd pmos_lvt l=20n nfin=1
Ntkn3 k3 a3 x3 vss nmos_lvt l=20n nfin=1                 $ hold while a3 is high
Ntkp3 k3 a1 x3 vdd pmos_lvt l=20n nfin=1
Nkn3 k3 e3 vss vss nmos_lvt l=20n nfin=1
Nkp3 k3 e3 vdd vdd pmos_lvt l=20n nfin=1
Nen3a e3 x3 vss vss nmos_lvt l=20n nfin=1                $ e3 = NOR(x3, enb)
Nen3b e3 enb vss vss nmos_lvt l=20n nfin=1
Nep3a t3 enb vdd vdd pmos_lvt l=20n nfin=2
Nep3b e3 x3 t3 vdd pmos_lvt l=20n nfin=2

* gate every path with a NAND, the latched en on the slicer clocks and en_err on ck_err
* en low holds all four clocks low, so every StrongARM precharges at DC and the DFE loop
* through the odd slicer is open. Otherwise the loop has no latched DC solution.
* Each input inverter drives two NANDs (live and dummy) so that all four paths see the same load.
Npn0a g0 a0 vdd vdd pmos_lvt l=20n nfin=2               $ drives the 14-fin output stage
Npn0b g0 e0 vdd vdd pmos_lvt l=20n nfin=2
Nn0a g0 a0 s0 vss nmos_lvt l=20n nfin=3                 $ 1.5x for the two-high stack
Nn0b s0 e0 vss vss nmos_lvt l=20n nfin=3
Npnea ge a0 vdd vdd pmos_lvt l=20n nfin=2
Npneb ge en_err vdd vdd pmos_lvt l=20n nfin=2
Nnea ge a0 se vss nmos_lvt l=20n nfin=3
Nneb se en_err vss vss nmos_lvt l=20n nfin=3
Npn1a g1 a1 vdd vdd pmos_lvt l=20n nfin=2
Npn1b g1 e1 vdd vdd pmos_lvt l=20n nfin=2
Nn1a g1 a1 s1 vss nmos_lvt l=20n nfin=3
Nn1b s1 e1 vss vss nmos_lvt l=20n nfin=3
Npn1xa gx1 a1 vdd vdd pmos_lvt l=20n nfin=2
Npn1xb gx1 vss vdd vdd pmos_lvt l=20n nfin=2
Nn1xa gx1 a1 s1x vss nmos_lvt l=20n nfin=3
Nn1xb s1x vss vss vss nmos_lvt l=20n nfin=3
Npn2a g2 a2 vdd vdd pmos_lvt l=20n nfin=2
Npn2b g2 e2 vdd vdd pmos_lvt l=20n nfin=2
Nn2a g2 a2 s2 vss nmos_lvt l=20n nfin=3
Nn2b s2 e2 vss vss nmos_lvt l=20n nfin=3
Npn2xa gx2 a2 vdd vdd pmos_lvt l=20n nfin=2
Npn2xb gx2 vss vdd vdd pmos_lvt l=20n nfin=2
Nn2xa gx2 a2 s2x vss nmos_lvt l=20n nfin=3
Nn2xb s2x vss vss vss nmos_lvt l=20n nfin=3
Npn3a g3 a3 vdd vdd pmos_lvt l=20n nfin=2
Npn3b g3 e3 vdd vdd pmos_lvt l=20n nfin=2
Nn3a g3 a3 s3 vss nmos_lvt l=20n nfin=3
Nn3b s3 e3 vss vss nmos_lvt l=20n nfin=3
Npn3xa gx3 a3 vdd vdd pmos_lvt l=20n nfin=2
Npn3xb gx3 vss vdd vdd pmos_lvt l=20n nfin=2
Nn3xa gx3 a3 s3x vss nmos_lvt l=20n nfin=3
Nn3xb s3x vss vss vss nmos_lvt l=20n nfin=3

* drive the slicer clocks
No0 ck0 g0 vss vss nmos_lvt l=20n nfin=6                $ 12.2 ps rise into the lane's ck0 load at tt
Npo0 ck0 g0 vdd vdd pmos_lvt l=20n nfin=8
No1 ck90 g1 vss vss nmos_lvt l=20n nfin=6
Npo1 ck90 g1 vdd vdd pmos_lvt l=20n nfin=8
No2 ck180 g2 vss vss nmos_lvt l=20n nfin=6
Npo2 ck180 g2 vdd vdd pmos_lvt l=20n nfin=8
No3 ck270 g3 vss vss nmos_lvt l=20n nfin=6
Npo3 ck270 g3 vdd vdd pmos_lvt l=20n nfin=8

* drive ck_err with a third of the ck0 driver
No_e ck_err ge vss vss nmos_lvt l=20n nfin=2            $ 2 of 6 NMOS and 3 of 8 PMOS fins, 0.4 ps after ck0 at tt
Npo_e ck_err ge vdd vdd pmos_lvt l=20n nfin=3
Nl_e dl ge vss vss nmos_lvt l=20n nfin=4                $ dummy, makes the ge load equal to g0
Npl_e dl ge vdd vdd pmos_lvt l=20n nfin=5

* balance the clock loads
* The demux and phase detector hang about 100 more fins of gate on ck0 and ck180 than on
* ck90 and ck270. A 32/32 dummy inverter on each edge clock and a 10/10 one on ck_err bring
* the quadrature error to 0.6 ps and ck_err to 0.04 ps ahead of ck0 at tt, from 5.3 ps and
* 4.5 ps ahead. Inverters, not MOS capacitors, because a device with drain, source and bulk
* on one rail left singular internal nodes in the lane.
Ndm1n dk1 ck90 vss vss nmos_lvt l=20n nfin=32
Ndm1p dk1 ck90 vdd vdd pmos_lvt l=20n nfin=32
Ndm3n dk3 ck270 vss vss nmos_lvt l=20n nfin=32
Ndm3p dk3 ck270 vdd vdd pmos_lvt l=20n nfin=32
Ndmen dke ck_err vss vss nmos_lvt l=20n nfin=10
Ndmep dke ck_err vdd vdd pmos_lvt l=20n nfin=10

* load the dummy outputs
* On wire load alone these outputs switched in 1.5 to 2.5 ps (20-80%) at ff_cold, and the lane and
* the model's clock deck lost their time step on those edges. With these loads they take 4 to 5 ps,
* near the 6 to 8 ps of the live gate outputs g0 to g3.
Cl_dl dl vss {2f*cscale}                                $ 4/5 fins
Cl_dk1 dk1 vss {6f*cscale}                              $ 32/32 fins
Cl_dk3 dk3 vss {6f*cscale}
Cl_dke dke vss {2f*cscale}                              $ 10/10 fins

* add wire load
Cw_a0 a0 vss {0.15f*cscale}
Cw_a1 a1 vss {0.15f*cscale}
Cw_a2 a2 vss {0.15f*cscale}
Cw_a3 a3 vss {0.15f*cscale}
Cw_d1 d1 vss {0.15f*cscale}
Cw_d3 d3 vss {0.15f*cscale}
Cw_d5 d5 vss {0.15f*cscale}
Cw_d7 d7 vss {0.15f*cscale}
Cw_g0 g0 vss {0.15f*cscale}
Cw_g1 g1 vss {0.15f*cscale}
Cw_g2 g2 vss {0.15f*cscale}
Cw_g3 g3 vss {0.15f*cscale}
Cw_ge ge vss {0.15f*cscale}
Cw_gx1 gx1 vss {0.15f*cscale}
Cw_gx2 gx2 vss {0.15f*cscale}
Cw_gx3 gx3 vss {0.15f*cscale}
Cw_dl dl vss {0.15f*cscale}
Cw_dk1 dk1 vss {0.15f*cscale}
Cw_dk3 dk3 vss {0.15f*cscale}
Cw_dke dke vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_se se vss {0.15f*cscale}
Cw_s1x s1x vss {0.15f*cscale}
Cw_s2x s2x vss {0.15f*cscale}
Cw_s3x s3x vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}
Cw_x0 x0 vss {0.15f*cscale}
Cw_k0 k0 vss {0.15f*cscale}
Cw_e0 e0 vss {0.15f*cscale}
Cw_t0 t0 vss {0.15f*cscale}
Cw_x1 x1 vss {0.15f*cscale}
Cw_k1 k1 vss {0.15f*cscale}
Cw_e1 e1 vss {0.15f*cscale}
Cw_t1 t1 vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_k2 k2 vss {0.15f*cscale}
Cw_e2 e2 vss {0.15f*cscale}
Cw_t2 t2 vss {0.15f*cscale}
Cw_x3 x3 vss {0.15f*cscale}
Cw_k3 k3 vss {0.15f*cscale}
Cw_e3 e3 vss {0.15f*cscale}
Cw_t3 t3 vss {0.15f*cscale}

.ends clkbuf
