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
* as wide as the input pair, so 2.44 mV of gate difference a code moves the threshold
* 1.97 mV and code 63 lands within 2% of a straight line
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
* The n ladder takes the code and the p ladder its complement plus one LSB, so the
* two gates sit at 64+k and 64-k and the threshold is zero at either sign of k = 0.
Nmp0a lp0 sb b0b vss nmos_lvt l=20n nfin=1
Npmp0a lp0 s b0b vdd pmos_lvt l=20n nfin=1
Nmp0b lp0 s b0 vss nmos_lvt l=20n nfin=1
Npmp0b lp0 sb b0 vdd pmos_lvt l=20n nfin=1
Nmn0a ln0 sb b0 vss nmos_lvt l=20n nfin=1
Npmn0a ln0 s b0 vdd pmos_lvt l=20n nfin=1
Nmn0b ln0 s b0b vss nmos_lvt l=20n nfin=1
Npmn0b ln0 sb b0b vdd pmos_lvt l=20n nfin=1
Nmp1a lp1 sb b1b vss nmos_lvt l=20n nfin=1
Npmp1a lp1 s b1b vdd pmos_lvt l=20n nfin=1
Nmp1b lp1 s b1 vss nmos_lvt l=20n nfin=1
Npmp1b lp1 sb b1 vdd pmos_lvt l=20n nfin=1
Nmn1a ln1 sb b1 vss nmos_lvt l=20n nfin=1
Npmn1a ln1 s b1 vdd pmos_lvt l=20n nfin=1
Nmn1b ln1 s b1b vss nmos_lvt l=20n nfin=1
Npmn1b ln1 sb b1b vdd pmos_lvt l=20n nfin=1
Nmp2a lp2 sb b2b vss nmos_lvt l=20n nfin=1
Npmp2a lp2 s b2b vdd pmos_lvt l=20n nfin=1
Nmp2b lp2 s b2 vss nmos_lvt l=20n nfin=1
Npmp2b lp2 sb b2 vdd pmos_lvt l=20n nfin=1
Nmn2a ln2 sb b2 vss nmos_lvt l=20n nfin=1
Npmn2a ln2 s b2 vdd pmos_lvt l=20n nfin=1
Nmn2b ln2 s b2b vss nmos_lvt l=20n nfin=1
Npmn2b ln2 sb b2b vdd pmos_lvt l=20n nfin=1
Nmp3a lp3 sb b3b vss nmos_lvt l=20n nfin=1
Npmp3a lp3 s b3b vdd pmos_lvt l=20n nfin=1
Nmp3b lp3 s b3 vss nmos_lvt l=20n nfin=1
Npmp3b lp3 sb b3 vdd pmos_lvt l=20n nfin=1
Nmn3a ln3 sb b3 vss nmos_lvt l=20n nfin=1
Npmn3a ln3 s b3 vdd pmos_lvt l=20n nfin=1
Nmn3b ln3 s b3b vss nmos_lvt l=20n nfin=1
Npmn3b ln3 sb b3b vdd pmos_lvt l=20n nfin=1
Nmp4a lp4 sb b4b vss nmos_lvt l=20n nfin=1
Npmp4a lp4 s b4b vdd pmos_lvt l=20n nfin=1
Nmp4b lp4 s b4 vss nmos_lvt l=20n nfin=1
Npmp4b lp4 sb b4 vdd pmos_lvt l=20n nfin=1
Nmn4a ln4 sb b4 vss nmos_lvt l=20n nfin=1
Npmn4a ln4 s b4 vdd pmos_lvt l=20n nfin=1
Nmn4b ln4 s b4b vss nmos_lvt l=20n nfin=1
Npmn4b ln4 sb b4b vdd pmos_lvt l=20n nfin=1
Nmp5a lp5 sb b5b vss nmos_lvt l=20n nfin=1
Npmp5a lp5 s b5b vdd pmos_lvt l=20n nfin=1
Nmp5b lp5 s b5 vss nmos_lvt l=20n nfin=1
Npmp5b lp5 sb b5 vdd pmos_lvt l=20n nfin=1
Nmn5a ln5 sb b5 vss nmos_lvt l=20n nfin=1
Npmn5a ln5 s b5 vdd pmos_lvt l=20n nfin=1
Nmn5b ln5 s b5b vss nmos_lvt l=20n nfin=1
Npmn5b ln5 sb b5b vdd pmos_lvt l=20n nfin=1

* p ladder, R-2R
* 200k and 400k keep the 1-fin switches near 1% of a branch
Rpt sb rp0 {400k*rscale}
Rp0 lp0 rp0 {400k*rscale}
Rp01 rp0 rp1 {200k*rscale}
Rp1 lp1 rp1 {400k*rscale}
Rp12 rp1 rp2 {200k*rscale}
Rp2 lp2 rp2 {400k*rscale}
Rp23 rp2 rp3 {200k*rscale}
Rp3 lp3 rp3 {400k*rscale}
Rp34 rp3 rp4 {200k*rscale}
Rp4 lp4 rp4 {400k*rscale}
Rp45 rp4 rp5 {200k*rscale}
Rp5 lp5 rp5 {400k*rscale}
Rp56 rp5 rp6 {200k*rscale}
Rp6 s rp6 {400k*rscale}

* n ladder, R-2R
Rnt s rn0 {400k*rscale}
Rn0 ln0 rn0 {400k*rscale}
Rn01 rn0 rn1 {200k*rscale}
Rn1 ln1 rn1 {400k*rscale}
Rn12 rn1 rn2 {200k*rscale}
Rn2 ln2 rn2 {400k*rscale}
Rn23 rn2 rn3 {200k*rscale}
Rn3 ln3 rn3 {400k*rscale}
Rn34 rn3 rn4 {200k*rscale}
Rn4 ln4 rn4 {400k*rscale}
Rn45 rn4 rn5 {200k*rscale}
Rn5 ln5 rn5 {400k*rscale}
Rn56 rn5 rn6 {200k*rscale}
Rn6 sb rn6 {400k*rscale}

* scale the threshold and add the input common mode
* The threshold gates follow the input common mode, as in the data slicer, so the
* threshold pair keeps its gm ratio to the input pair.
* 600k against two 460k passes 0.223 of the ladder, 2.44 mV a code at the gates
* 20 fF holds each gate against kickback through its pair
Rap rp6 gtp {600k*rscale}
Rbpp in_p gtp {460k*rscale}
Rbpn in_n gtp {460k*rscale}
Cgp gtp vss {20f*cscale}
Ran rn6 gtn {600k*rscale}
Rbnp in_p gtn {460k*rscale}
Rbnn in_n gtn {460k*rscale}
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
Cw_lp0 lp0 vss {0.15f*cscale}
Cw_lp1 lp1 vss {0.15f*cscale}
Cw_lp2 lp2 vss {0.15f*cscale}
Cw_lp3 lp3 vss {0.15f*cscale}
Cw_lp4 lp4 vss {0.15f*cscale}
Cw_lp5 lp5 vss {0.15f*cscale}
Cw_ln0 ln0 vss {0.15f*cscale}
Cw_ln1 ln1 vss {0.15f*cscale}
Cw_ln2 ln2 vss {0.15f*cscale}
Cw_ln3 ln3 vss {0.15f*cscale}
Cw_ln4 ln4 vss {0.15f*cscale}
Cw_ln5 ln5 vss {0.15f*cscale}
Cw_rp0 rp0 vss {0.15f*cscale}
Cw_rp1 rp1 vss {0.15f*cscale}
Cw_rp2 rp2 vss {0.15f*cscale}
Cw_rp3 rp3 vss {0.15f*cscale}
Cw_rp4 rp4 vss {0.15f*cscale}
Cw_rp5 rp5 vss {0.15f*cscale}
Cw_rp6 rp6 vss {0.15f*cscale}
Cw_rn0 rn0 vss {0.15f*cscale}
Cw_rn1 rn1 vss {0.15f*cscale}
Cw_rn2 rn2 vss {0.15f*cscale}
Cw_rn3 rn3 vss {0.15f*cscale}
Cw_rn4 rn4 vss {0.15f*cscale}
Cw_rn5 rn5 vss {0.15f*cscale}
Cw_rn6 rn6 vss {0.15f*cscale}

.ends err_slicer
