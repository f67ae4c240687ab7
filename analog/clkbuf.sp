* Slicer clock buffers

.subckt clkbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vdd vss

* decide each edge on a complementary ring pair
* bN falls when phN rises. The ring swings only from 0 to vring (0.38 to 0.48 V), so a plain
* inverter trips near its top. Here each output edge is set by the rising edge of one phase of
* the pair, and ph4(t) = ph0(t + T/2) then gives 50% duty at any trip level, as long as both
* halves and their loads are matched. The pair crosses at 0.20 to 0.235 V, below the Vgs of an
* NMOS pair and too low for a tail at 0.665 V, so the sources sit on vss.
Nb0 b0 ph0 vss vss nmos_slvt l=20n nfin=6               $ slvt, 6 fins set b0 low with the ring 70 mV under its top at ff_cold
Npu0 u0 ph0 vdd vdd pmos_lvt l=20n nfin=1               $ fades as ph0 rises, 20 mV lower trip than a load on vdd
Npb0 b0 b4 u0 vdd pmos_lvt l=20n nfin=1                 $ weakest load that restores b0 within a quarter period at ss
Nb4 b4 ph4 vss vss nmos_slvt l=20n nfin=6
Npu4 u4 ph4 vdd vdd pmos_lvt l=20n nfin=1
Npb4 b4 b0 u4 vdd pmos_lvt l=20n nfin=1
Nb2 b2 ph2 vss vss nmos_slvt l=20n nfin=6
Npu2 u2 ph2 vdd vdd pmos_lvt l=20n nfin=1
Npb2 b2 b6 u2 vdd pmos_lvt l=20n nfin=1
Nb6 b6 ph6 vss vss nmos_slvt l=20n nfin=6
Npu6 u6 ph6 vdd vdd pmos_lvt l=20n nfin=1
Npb6 b6 b2 u6 vdd pmos_lvt l=20n nfin=1

* odd phases as dummies, so every ring phase carries the same load
Nb1 b1 ph1 vss vss nmos_slvt l=20n nfin=6
Npu1 u1 ph1 vdd vdd pmos_lvt l=20n nfin=1
Npb1 b1 b5 u1 vdd pmos_lvt l=20n nfin=1
Nb5 b5 ph5 vss vss nmos_slvt l=20n nfin=6
Npu5 u5 ph5 vdd vdd pmos_lvt l=20n nfin=1
Npb5 b5 b1 u5 vdd pmos_lvt l=20n nfin=1
Nb3 b3 ph3 vss vss nmos_slvt l=20n nfin=6
Npu3 u3 ph3 vdd vdd pmos_lvt l=20n nfin=1
Npb3 b3 b7 u3 vdd pmos_lvt l=20n nfin=1
Nb7 b7 ph7 vss vss nmos_slvt l=20n nfin=6
Npu7 u7 ph7 vdd vdd pmos_lvt l=20n nfin=1
Npb7 b7 b3 u7 vdd pmos_lvt l=20n nfin=1

* restore to full swing
* Each b node falls fast through its NMOS and rises slowly through the weak loads. An inverter
* on b0 alone holds a0 high 3 to 4% too long, and one on inverted b4 holds it low as much too
* long. a0 is driven by both, 3/3 fins from b0 and 2/2 from n4, so the two errors cancel to
* within 0.7% from ss_hot to ff_cold.
Nn0 n0 b0 vss vss nmos_lvt l=20n nfin=2                 $ 2/1 sets the weight of the second path on a2
Npn0 n0 b0 vdd vdd pmos_lvt l=20n nfin=1
Nn4 n4 b4 vss vss nmos_lvt l=20n nfin=2
Npn4 n4 b4 vdd vdd pmos_lvt l=20n nfin=1
Nn2 n2 b2 vss vss nmos_lvt l=20n nfin=2
Npn2 n2 b2 vdd vdd pmos_lvt l=20n nfin=1
Nn6 n6 b6 vss vss nmos_lvt l=20n nfin=2
Npn6 n6 b6 vdd vdd pmos_lvt l=20n nfin=1
Ni0 a0 b0 vss vss nmos_lvt l=20n nfin=3                 $ 3/3 against 2/2 from n4, duty 49.4 to 50.7% over the corners
Npi0 a0 b0 vdd vdd pmos_lvt l=20n nfin=3
Nj0 a0 n4 vss vss nmos_lvt l=20n nfin=2
Npj0 a0 n4 vdd vdd pmos_lvt l=20n nfin=2
Ni2 a2 b4 vss vss nmos_lvt l=20n nfin=3
Npi2 a2 b4 vdd vdd pmos_lvt l=20n nfin=3
Nj2 a2 n0 vss vss nmos_lvt l=20n nfin=2
Npj2 a2 n0 vdd vdd pmos_lvt l=20n nfin=2
Ni1 a1 b2 vss vss nmos_lvt l=20n nfin=3
Npi1 a1 b2 vdd vdd pmos_lvt l=20n nfin=3
Nj1 a1 n6 vss vss nmos_lvt l=20n nfin=2
Npj1 a1 n6 vdd vdd pmos_lvt l=20n nfin=2
Ni3 a3 b6 vss vss nmos_lvt l=20n nfin=3
Npi3 a3 b6 vdd vdd pmos_lvt l=20n nfin=3
Nj3 a3 n2 vss vss nmos_lvt l=20n nfin=2
Npj3 a3 n2 vdd vdd pmos_lvt l=20n nfin=2

* restore the dummy pairs the same way
Nn1 n1 b1 vss vss nmos_lvt l=20n nfin=2
Npn1 n1 b1 vdd vdd pmos_lvt l=20n nfin=1
Nn5 n5 b5 vss vss nmos_lvt l=20n nfin=2
Npn5 n5 b5 vdd vdd pmos_lvt l=20n nfin=1
Nn3 n3 b3 vss vss nmos_lvt l=20n nfin=2
Npn3 n3 b3 vdd vdd pmos_lvt l=20n nfin=1
Nn7 n7 b7 vss vss nmos_lvt l=20n nfin=2
Npn7 n7 b7 vdd vdd pmos_lvt l=20n nfin=1
Nd1 d1 b1 vss vss nmos_lvt l=20n nfin=3
Npd1 d1 b1 vdd vdd pmos_lvt l=20n nfin=3
Nk1 d1 n5 vss vss nmos_lvt l=20n nfin=2
Npk1 d1 n5 vdd vdd pmos_lvt l=20n nfin=2
Nd5 d5 b5 vss vss nmos_lvt l=20n nfin=3
Npd5 d5 b5 vdd vdd pmos_lvt l=20n nfin=3
Nk5 d5 n1 vss vss nmos_lvt l=20n nfin=2
Npk5 d5 n1 vdd vdd pmos_lvt l=20n nfin=2
Nd3 d3 b3 vss vss nmos_lvt l=20n nfin=3
Npd3 d3 b3 vdd vdd pmos_lvt l=20n nfin=3
Nk3 d3 n7 vss vss nmos_lvt l=20n nfin=2
Npk3 d3 n7 vdd vdd pmos_lvt l=20n nfin=2
Nd7 d7 b7 vss vss nmos_lvt l=20n nfin=3
Npd7 d7 b7 vdd vdd pmos_lvt l=20n nfin=3
Nk7 d7 n3 vss vss nmos_lvt l=20n nfin=2
Npk7 d7 n3 vdd vdd pmos_lvt l=20n nfin=2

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
No0 ck0 g0 vss vss nmos_lvt l=20n nfin=6                $ 20.2 ps rise (20-80%) into the lane's ck0 load at tt
Npo0 ck0 g0 vdd vdd pmos_lvt l=20n nfin=8
No1 ck90 g1 vss vss nmos_lvt l=20n nfin=6
Npo1 ck90 g1 vdd vdd pmos_lvt l=20n nfin=8
No2 ck180 g2 vss vss nmos_lvt l=20n nfin=6
Npo2 ck180 g2 vdd vdd pmos_lvt l=20n nfin=8
No3 ck270 g3 vss vss nmos_lvt l=20n nfin=6
Npo3 ck270 g3 vdd vdd pmos_lvt l=20n nfin=8

* drive ck_err with a third of the ck0 driver
No_e ck_err ge vss vss nmos_lvt l=20n nfin=2            $ 2 of 6 NMOS and 3 of 8 PMOS fins, for the error slicer alone
Npo_e ck_err ge vdd vdd pmos_lvt l=20n nfin=3
Nl_e dl ge vss vss nmos_lvt l=20n nfin=4                $ dummy, makes the ge load equal to g0
Npl_e dl ge vdd vdd pmos_lvt l=20n nfin=5

* balance the clock loads
* With every flop of the demux making its own complement, ck0 and ck180 each carry about 120
* demux gate fins against 12 on ck90 and ck270, besides the phase detector and slicers. Equal
* fins are not equal loads, because the demux dummy on ck0 is an inverter whose output swings
* against its gate. These dummies were sized in the clock path testbench at tt with every block
* that the lane hangs on the clocks: quadrature error 0.12 ps, ck180 0.12 ps early, ck_err
* 1.1 ps ahead of ck0 on the rise and 0.9 ps behind on the fall. Inverters, not MOS capacitors,
* because a device with drain, source and bulk on one rail left singular internal nodes in the lane.
Ndm1n dk1 ck90 vss vss nmos_lvt l=20n nfin=68              $ +2.15 ps on ck90 for each 16/16
Ndm1p dk1 ck90 vdd vdd pmos_lvt l=20n nfin=68
Ndm3n dk3 ck270 vss vss nmos_lvt l=20n nfin=68
Ndm3p dk3 ck270 vdd vdd pmos_lvt l=20n nfin=68
Ndm2n dk2 ck180 vss vss nmos_lvt l=20n nfin=18             $ ck180 was 2.4 ps early without it
Ndm2p dk2 ck180 vdd vdd pmos_lvt l=20n nfin=18
Ndmen dke ck_err vss vss nmos_lvt l=20n nfin=22            $ splits the rise and fall skews
Ndmep dke ck_err vdd vdd pmos_lvt l=20n nfin=22

* load the dummy outputs
* On wire load alone these outputs switched in 1.5 to 2.5 ps (20-80%) at ff_cold, and the lane and
* the model's clock deck lost their time step on those edges. With these loads they take 4 to 5 ps,
* near the 6 to 8 ps of the live gate outputs g0 to g3. Each load scales with its dummy's fins.
Cl_dl dl vss {2f*cscale}                                $ 4/5 fins
Cl_dk1 dk1 vss {13f*cscale}
Cl_dk3 dk3 vss {13f*cscale}
Cl_dk2 dk2 vss {3.5f*cscale}
Cl_dke dke vss {4.4f*cscale}
Cl_d1 d1 vss {1f*cscale}                                $ about the latch and NAND gates on a1
Cl_d3 d3 vss {1f*cscale}
Cl_d5 d5 vss {1f*cscale}
Cl_d7 d7 vss {1f*cscale}

* add wire load
Cw_a0 a0 vss {0.15f*cscale}
Cw_a1 a1 vss {0.15f*cscale}
Cw_a2 a2 vss {0.15f*cscale}
Cw_a3 a3 vss {0.15f*cscale}
Cw_b0 b0 vss {0.15f*cscale}
Cw_b1 b1 vss {0.15f*cscale}
Cw_b2 b2 vss {0.15f*cscale}
Cw_b3 b3 vss {0.15f*cscale}
Cw_b4 b4 vss {0.15f*cscale}
Cw_b5 b5 vss {0.15f*cscale}
Cw_b6 b6 vss {0.15f*cscale}
Cw_b7 b7 vss {0.15f*cscale}
Cw_u0 u0 vss {0.15f*cscale}
Cw_u1 u1 vss {0.15f*cscale}
Cw_u2 u2 vss {0.15f*cscale}
Cw_u3 u3 vss {0.15f*cscale}
Cw_u4 u4 vss {0.15f*cscale}
Cw_u5 u5 vss {0.15f*cscale}
Cw_u6 u6 vss {0.15f*cscale}
Cw_u7 u7 vss {0.15f*cscale}
Cw_n0 n0 vss {0.15f*cscale}
Cw_n1 n1 vss {0.15f*cscale}
Cw_n2 n2 vss {0.15f*cscale}
Cw_n3 n3 vss {0.15f*cscale}
Cw_n4 n4 vss {0.15f*cscale}
Cw_n5 n5 vss {0.15f*cscale}
Cw_n6 n6 vss {0.15f*cscale}
Cw_n7 n7 vss {0.15f*cscale}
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
Cw_dk2 dk2 vss {0.15f*cscale}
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
