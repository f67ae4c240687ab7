* StrongARM error slicer

.subckt err_slicer in_p in_n clk q h0 h1 h2 h3 h4 h5 h6 en vdd vss params: dvt=0

* clocked tail and input pair
* same core as the data slicer: 6-fin tail at 38 uA/fin, input pair at gm/ID 5 and 20 uA/fin
Ntail tl clk vss vss nmos_lvt l=20n nfin=6
* dvt is the input-referred offset from the mismatch table. In this kit's model a
* positive delvtrand on Nin_p lowers the trip point, so Nin_p takes -dvt/2 and a
* positive dvt raises the trip point of in_p - in_n (slicer bench, trip_per_dvt).
Nin_p dip in_p tl vss nmos_lvt l=20n nfin=4 delvtrand={-dvt/2}
Nin_n din in_n tl vss nmos_lvt l=20n nfin=4 delvtrand={dvt/2}

* threshold pair
* as wide as the input pair, so 3.45 mV of gate difference a code moves the threshold
* about 3.3 mV at tt and code 63 lands within 0.3 LSB of a straight line
Nthr_p dip gtp tl vss nmos_lvt l=20n nfin=4
Nthr_n din gtn tl vss nmos_lvt l=20n nfin=4

* regenerative latch
Nlat_p fp fn dip vss nmos_lvt l=20n nfin=2
Nlat_n fn fp din vss nmos_lvt l=20n nfin=2
Nplat_p fp fn vdd vdd pmos_lvt l=20n nfin=2
Nplat_n fn fp vdd vdd pmos_lvt l=20n nfin=2

* precharge while clk is low
Npre_fp fp clk vdd vdd pmos_lvt l=20n nfin=1
Npre_fn fn clk vdd vdd pmos_lvt l=20n nfin=1
Npre_dp dip clk vdd vdd pmos_lvt l=20n nfin=1
Npre_dn din clk vdd vdd pmos_lvt l=20n nfin=1

* return-to-zero pulses
* these drive only the output latch, so half the data slicer sizes
Nprz_p rzp fp vdd vdd pmos_lvt l=20n nfin=2
Nrz_p rzp fp vss vss nmos_lvt l=20n nfin=1
Nprz_n rzn fn vdd vdd pmos_lvt l=20n nfin=2
Nrz_n rzn fn vss vss nmos_lvt l=20n nfin=1

* hold the decision
Nset qlb rzp vss vss nmos_lvt l=20n nfin=2
Nrst ql rzn vss vss nmos_lvt l=20n nfin=2
* The ql keeper is a NAND with en, so q = 1 while en is low and the latch has one DC state.
Nphq ql qlb vdd vdd pmos_lvt l=20n nfin=1
Nphqe ql en vdd vdd pmos_lvt l=20n nfin=1
Nhq ql qlb hq vss nmos_lvt l=20n nfin=1
Nhqe hq en vss vss nmos_lvt l=20n nfin=1
Nphqb qlb ql vdd vdd pmos_lvt l=20n nfin=1
Nhqb qlb ql vss vss nmos_lvt l=20n nfin=1
Npq q qlb vdd vdd pmos_lvt l=20n nfin=2
Nq q qlb vss vss nmos_lvt l=20n nfin=2

* buffer the threshold code
* 1 fin throughout, since the code is static
Nps0 sb h6 vdd vdd pmos_lvt l=20n nfin=1
Ns0 sb h6 vss vss nmos_lvt l=20n nfin=1
Nps1 s sb vdd vdd pmos_lvt l=20n nfin=1
Ns1 s sb vss vss nmos_lvt l=20n nfin=1

* buffer the magnitude bits
Npb00 b0b h0 vdd vdd pmos_lvt l=20n nfin=1
Nb00 b0b h0 vss vss nmos_lvt l=20n nfin=1
Npb01 b0 b0b vdd vdd pmos_lvt l=20n nfin=1
Nb01 b0 b0b vss vss nmos_lvt l=20n nfin=1
Npb10 b1b h1 vdd vdd pmos_lvt l=20n nfin=1
Nb10 b1b h1 vss vss nmos_lvt l=20n nfin=1
Npb11 b1 b1b vdd vdd pmos_lvt l=20n nfin=1
Nb11 b1 b1b vss vss nmos_lvt l=20n nfin=1
Npb20 b2b h2 vdd vdd pmos_lvt l=20n nfin=1
Nb20 b2b h2 vss vss nmos_lvt l=20n nfin=1
Npb21 b2 b2b vdd vdd pmos_lvt l=20n nfin=1
Nb21 b2 b2b vss vss nmos_lvt l=20n nfin=1
Npb30 b3b h3 vdd vdd pmos_lvt l=20n nfin=1
Nb30 b3b h3 vss vss nmos_lvt l=20n nfin=1
Npb31 b3 b3b vdd vdd pmos_lvt l=20n nfin=1
Nb31 b3 b3b vss vss nmos_lvt l=20n nfin=1
Npb40 b4b h4 vdd vdd pmos_lvt l=20n nfin=1
Nb40 b4b h4 vss vss nmos_lvt l=20n nfin=1
Npb41 b4 b4b vdd vdd pmos_lvt l=20n nfin=1
Nb41 b4 b4b vss vss nmos_lvt l=20n nfin=1
Npb50 b5b h5 vdd vdd pmos_lvt l=20n nfin=1
Nb50 b5b h5 vss vss nmos_lvt l=20n nfin=1
Npb51 b5 b5b vdd vdd pmos_lvt l=20n nfin=1
Nb51 b5 b5b vss vss nmos_lvt l=20n nfin=1

* steer each bit by sign
* up_k and un_k feed the inverting leg drivers, so up_k is the code bit when the sign is
* positive and its complement when negative, and un_k the opposite. The n ladder then takes
* the code and the p ladder its complement plus one LSB, so the two gates sit at 64+k and
* 64-k and the threshold is zero at either sign of k = 0.
Nmp0a up0 sb b0 vss nmos_lvt l=20n nfin=1
Npmp0a up0 s b0 vdd pmos_lvt l=20n nfin=1
Nmp0b up0 s b0b vss nmos_lvt l=20n nfin=1
Npmp0b up0 sb b0b vdd pmos_lvt l=20n nfin=1
Nmn0a un0 sb b0b vss nmos_lvt l=20n nfin=1
Npmn0a un0 s b0b vdd pmos_lvt l=20n nfin=1
Nmn0b un0 s b0 vss nmos_lvt l=20n nfin=1
Npmn0b un0 sb b0 vdd pmos_lvt l=20n nfin=1
Nmp1a up1 sb b1 vss nmos_lvt l=20n nfin=1
Npmp1a up1 s b1 vdd pmos_lvt l=20n nfin=1
Nmp1b up1 s b1b vss nmos_lvt l=20n nfin=1
Npmp1b up1 sb b1b vdd pmos_lvt l=20n nfin=1
Nmn1a un1 sb b1b vss nmos_lvt l=20n nfin=1
Npmn1a un1 s b1b vdd pmos_lvt l=20n nfin=1
Nmn1b un1 s b1 vss nmos_lvt l=20n nfin=1
Npmn1b un1 sb b1 vdd pmos_lvt l=20n nfin=1
Nmp2a up2 sb b2 vss nmos_lvt l=20n nfin=1
Npmp2a up2 s b2 vdd pmos_lvt l=20n nfin=1
Nmp2b up2 s b2b vss nmos_lvt l=20n nfin=1
Npmp2b up2 sb b2b vdd pmos_lvt l=20n nfin=1
Nmn2a un2 sb b2b vss nmos_lvt l=20n nfin=1
Npmn2a un2 s b2b vdd pmos_lvt l=20n nfin=1
Nmn2b un2 s b2 vss nmos_lvt l=20n nfin=1
Npmn2b un2 sb b2 vdd pmos_lvt l=20n nfin=1
Nmp3a up3 sb b3 vss nmos_lvt l=20n nfin=1
Npmp3a up3 s b3 vdd pmos_lvt l=20n nfin=1
Nmp3b up3 s b3b vss nmos_lvt l=20n nfin=1
Npmp3b up3 sb b3b vdd pmos_lvt l=20n nfin=1
Nmn3a un3 sb b3b vss nmos_lvt l=20n nfin=1
Npmn3a un3 s b3b vdd pmos_lvt l=20n nfin=1
Nmn3b un3 s b3 vss nmos_lvt l=20n nfin=1
Npmn3b un3 sb b3 vdd pmos_lvt l=20n nfin=1
Nmp4a up4 sb b4 vss nmos_lvt l=20n nfin=1
Npmp4a up4 s b4 vdd pmos_lvt l=20n nfin=1
Nmp4b up4 s b4b vss nmos_lvt l=20n nfin=1
Npmp4b up4 sb b4b vdd pmos_lvt l=20n nfin=1
Nmn4a un4 sb b4b vss nmos_lvt l=20n nfin=1
Npmn4a un4 s b4b vdd pmos_lvt l=20n nfin=1
Nmn4b un4 s b4 vss nmos_lvt l=20n nfin=1
Npmn4b un4 sb b4 vdd pmos_lvt l=20n nfin=1
Nmp5a up5 sb b5 vss nmos_lvt l=20n nfin=1
Npmp5a up5 s b5 vdd pmos_lvt l=20n nfin=1
Nmp5b up5 s b5b vss nmos_lvt l=20n nfin=1
Npmp5b up5 sb b5b vdd pmos_lvt l=20n nfin=1
Nmn5a un5 sb b5b vss nmos_lvt l=20n nfin=1
Npmn5a un5 s b5b vdd pmos_lvt l=20n nfin=1
Nmn5b un5 s b5 vss nmos_lvt l=20n nfin=1
Npmn5b un5 sb b5 vdd pmos_lvt l=20n nfin=1

* drive every ladder leg from its own inverter
* Every leg, the end legs included, sees one driver of the same size, so the ladder stays
* binary. Drivers shared with the sign and end legs moved the LSB by a quarter, because their
* drop changed with the code.
Ndpt lpt s vss vss nmos_lvt l=20n nfin=3                $ about 1.8 kOhm at tt, 1.5% of a series resistor
Npdpt lpt s vdd vdd pmos_lvt l=20n nfin=4               $ 4 fins to match the NMOS
Ndp0 lp0 up0 vss vss nmos_lvt l=20n nfin=3
Npdp0 lp0 up0 vdd vdd pmos_lvt l=20n nfin=4
Ndp1 lp1 up1 vss vss nmos_lvt l=20n nfin=3
Npdp1 lp1 up1 vdd vdd pmos_lvt l=20n nfin=4
Ndp2 lp2 up2 vss vss nmos_lvt l=20n nfin=3
Npdp2 lp2 up2 vdd vdd pmos_lvt l=20n nfin=4
Ndp3 lp3 up3 vss vss nmos_lvt l=20n nfin=3
Npdp3 lp3 up3 vdd vdd pmos_lvt l=20n nfin=4
Ndp4 lp4 up4 vss vss nmos_lvt l=20n nfin=3
Npdp4 lp4 up4 vdd vdd pmos_lvt l=20n nfin=4
Ndp5 lp5 up5 vss vss nmos_lvt l=20n nfin=3
Npdp5 lp5 up5 vdd vdd pmos_lvt l=20n nfin=4
Ndp6 lp6 sb vss vss nmos_lvt l=20n nfin=3
Npdp6 lp6 sb vdd vdd pmos_lvt l=20n nfin=4
Ndnt lnt sb vss vss nmos_lvt l=20n nfin=3
Npdnt lnt sb vdd vdd pmos_lvt l=20n nfin=4
Ndn0 ln0 un0 vss vss nmos_lvt l=20n nfin=3
Npdn0 ln0 un0 vdd vdd pmos_lvt l=20n nfin=4
Ndn1 ln1 un1 vss vss nmos_lvt l=20n nfin=3
Npdn1 ln1 un1 vdd vdd pmos_lvt l=20n nfin=4
Ndn2 ln2 un2 vss vss nmos_lvt l=20n nfin=3
Npdn2 ln2 un2 vdd vdd pmos_lvt l=20n nfin=4
Ndn3 ln3 un3 vss vss nmos_lvt l=20n nfin=3
Npdn3 ln3 un3 vdd vdd pmos_lvt l=20n nfin=4
Ndn4 ln4 un4 vss vss nmos_lvt l=20n nfin=3
Npdn4 ln4 un4 vdd vdd pmos_lvt l=20n nfin=4
Ndn5 ln5 un5 vss vss nmos_lvt l=20n nfin=3
Npdn5 ln5 un5 vdd vdd pmos_lvt l=20n nfin=4
Ndn6 ln6 s vss vss nmos_lvt l=20n nfin=3
Npdn6 ln6 s vdd vdd pmos_lvt l=20n nfin=4

* p ladder, R-2R
Rpt lpt rp0 {230k*rscale}                               $ gate at 36 kOhm, 0.8 ns on 20 fF at tt
Rp0 lp0 rp0 {230k*rscale}
Rp01 rp0 rp1 {115.9k*rscale}                            $ 115k and half a driver, so a leg is twice what it drives
Rp1 lp1 rp1 {230k*rscale}
Rp12 rp1 rp2 {115.9k*rscale}
Rp2 lp2 rp2 {230k*rscale}
Rp23 rp2 rp3 {115.9k*rscale}
Rp3 lp3 rp3 {230k*rscale}
Rp34 rp3 rp4 {115.9k*rscale}
Rp4 lp4 rp4 {230k*rscale}
Rp45 rp4 rp5 {115.9k*rscale}
Rp5 lp5 rp5 {230k*rscale}
Rp56 rp5 gtp {115.9k*rscale}
Rp6 lp6 gtp {230k*rscale}

* n ladder, R-2R
Rnt lnt rn0 {230k*rscale}
Rn0 ln0 rn0 {230k*rscale}
Rn01 rn0 rn1 {115.9k*rscale}
Rn1 ln1 rn1 {230k*rscale}
Rn12 rn1 rn2 {115.9k*rscale}
Rn2 ln2 rn2 {230k*rscale}
Rn23 rn2 rn3 {115.9k*rscale}
Rn3 ln3 rn3 {230k*rscale}
Rn34 rn3 rn4 {115.9k*rscale}
Rn4 ln4 rn4 {230k*rscale}
Rn45 rn4 rn5 {115.9k*rscale}
Rn5 ln5 rn5 {230k*rscale}
Rn56 rn5 gtn {115.9k*rscale}
Rn6 ln6 gtn {230k*rscale}

* add the input common mode
* The threshold gates follow the input common mode, as in the data slicer, so the threshold
* pair keeps its gm ratio to the input pair. The ladder centres on vdd/2 and the pull-up lifts
* each gate back near the summer's common mode (0.68 to 0.72 vdd over the corners). With the
* gates 50 mV under the input pair, a code moved the threshold half as far.
Rup_p vdd gtp {174k*rscale}                             $ centres the gate on 0.70 vdd
Rbpp in_p gtp {154k*rscale}                             $ passes 0.315 of the ladder, 3.45 mV a code at the gates
Rbpn in_n gtp {154k*rscale}                             $ in_p and in_n see 77k, 0.2% of the summer's swing
Cgp gtp vss {20f*cscale}                                $ holds the gate against kickback through its pair
Rup_n vdd gtn {174k*rscale}
Rbnp in_p gtn {154k*rscale}
Rbnn in_n gtn {154k*rscale}
Cgn gtn vss {20f*cscale}

* wire load
Cw_tl tl vss {0.15f*cscale}
Cw_dip dip vss {0.15f*cscale}
Cw_din din vss {0.15f*cscale}
Cw_fp fp vss {0.15f*cscale}
Cw_fn fn vss {0.15f*cscale}
* The lane at ff_cold lost its time step on ck0 edges that come with ck_err, where this
* slicer evaluates. With 0.3 fF on each latch output, the only size tried, it runs through.
Cl_fp fp vss {0.3f*cscale}
Cl_fn fn vss {0.3f*cscale}
Cw_rzp rzp vss {0.15f*cscale}
Cw_rzn rzn vss {0.15f*cscale}
Cw_ql ql vss {0.15f*cscale}
Cw_hq hq vss {0.15f*cscale}
Cw_qlb qlb vss {0.15f*cscale}
Cw_gtp gtp vss {0.15f*cscale}
Cw_gtn gtn vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_b0 b0 vss {0.15f*cscale}
Cw_b0b b0b vss {0.15f*cscale}
Cw_b1 b1 vss {0.15f*cscale}
Cw_b1b b1b vss {0.15f*cscale}
Cw_b2 b2 vss {0.15f*cscale}
Cw_b2b b2b vss {0.15f*cscale}
Cw_b3 b3 vss {0.15f*cscale}
Cw_b3b b3b vss {0.15f*cscale}
Cw_b4 b4 vss {0.15f*cscale}
Cw_b4b b4b vss {0.15f*cscale}
Cw_b5 b5 vss {0.15f*cscale}
Cw_b5b b5b vss {0.15f*cscale}
Cw_up0 up0 vss {0.15f*cscale}
Cw_up1 up1 vss {0.15f*cscale}
Cw_up2 up2 vss {0.15f*cscale}
Cw_up3 up3 vss {0.15f*cscale}
Cw_up4 up4 vss {0.15f*cscale}
Cw_up5 up5 vss {0.15f*cscale}
Cw_lpt lpt vss {0.15f*cscale}
Cw_lp0 lp0 vss {0.15f*cscale}
Cw_lp1 lp1 vss {0.15f*cscale}
Cw_lp2 lp2 vss {0.15f*cscale}
Cw_lp3 lp3 vss {0.15f*cscale}
Cw_lp4 lp4 vss {0.15f*cscale}
Cw_lp5 lp5 vss {0.15f*cscale}
Cw_lp6 lp6 vss {0.15f*cscale}
Cw_rp0 rp0 vss {0.15f*cscale}
Cw_rp1 rp1 vss {0.15f*cscale}
Cw_rp2 rp2 vss {0.15f*cscale}
Cw_rp3 rp3 vss {0.15f*cscale}
Cw_rp4 rp4 vss {0.15f*cscale}
Cw_rp5 rp5 vss {0.15f*cscale}
Cw_un0 un0 vss {0.15f*cscale}
Cw_un1 un1 vss {0.15f*cscale}
Cw_un2 un2 vss {0.15f*cscale}
Cw_un3 un3 vss {0.15f*cscale}
Cw_un4 un4 vss {0.15f*cscale}
Cw_un5 un5 vss {0.15f*cscale}
Cw_lnt lnt vss {0.15f*cscale}
Cw_ln0 ln0 vss {0.15f*cscale}
Cw_ln1 ln1 vss {0.15f*cscale}
Cw_ln2 ln2 vss {0.15f*cscale}
Cw_ln3 ln3 vss {0.15f*cscale}
Cw_ln4 ln4 vss {0.15f*cscale}
Cw_ln5 ln5 vss {0.15f*cscale}
Cw_ln6 ln6 vss {0.15f*cscale}
Cw_rn0 rn0 vss {0.15f*cscale}
Cw_rn1 rn1 vss {0.15f*cscale}
Cw_rn2 rn2 vss {0.15f*cscale}
Cw_rn3 rn3 vss {0.15f*cscale}
Cw_rn4 rn4 vss {0.15f*cscale}
Cw_rn5 rn5 vss {0.15f*cscale}

.ends err_slicer
