* StrongARM data slicer

.subckt slicer in_p in_n clk rz_p rz_n q qb t0 t1 t2 t3 t4 t5 en vdd vss params: dvt=0

* clocked tail and input pair
* tail at 38 uA/fin with full gate drive, 6 fins for 28 ps clk to rz at 10 mV
Ntail tl clk vss vss nmos_lvt l=20n nfin=6
* input pair at gm/ID 5 and 20 uA/fin (Vgs 0.5 V), 0.12 fF measured input in reset
* dvt is the input-referred offset from the mismatch table. In this kit's model a
* positive delvtrand on Nin_p lowers the trip point, so Nin_p takes -dvt/2 and a
* positive dvt raises the trip point of in_p - in_n (slicer bench, trip_per_dvt).
Nin_p dip in_p tl vss nmos_lvt l=20n nfin=4 delvtrand={-dvt/2}
Nin_n din in_n tl vss nmos_lvt l=20n nfin=4 delvtrand={dvt/2}

* trim pair
* 3 fins against 4, so the 2.95 mV of gate difference a code gives moves the trip point 1.97 mV
Ntrim_p dip gtp tl vss nmos_lvt l=20n nfin=3
Ntrim_n din gtn tl vss nmos_lvt l=20n nfin=3

* regenerative latch
* 2 fins each for 28 ps clk to rz at 10 mV and 22 ps at 100 mV
Nlat_p fp fn dip vss nmos_lvt l=20n nfin=2
Nlat_n fn fp din vss nmos_lvt l=20n nfin=2
Nplat_p fp fn vdd vdd pmos_lvt l=20n nfin=2
Nplat_n fn fp vdd vdd pmos_lvt l=20n nfin=2

* precharge while clk is low
* 1 fin at 30 uA/fin, enough to clear rz within the 125 ps low phase
Npre_fp fp clk vdd vdd pmos_lvt l=20n nfin=1
Npre_fn fn clk vdd vdd pmos_lvt l=20n nfin=1
Npre_dp dip clk vdd vdd pmos_lvt l=20n nfin=1
Npre_dn din clk vdd vdd pmos_lvt l=20n nfin=1

* return-to-zero outputs
* 4-fin pull-up drives dfe_sel and 3 fF, and the 2-fin pull-down keeps the switching
* point low, so the losing side shows at most 11 mV on its rz
Nprz_p rz_p fp vdd vdd pmos_lvt l=20n nfin=4
Nrz_p rz_p fp vss vss nmos_lvt l=20n nfin=2
Nprz_n rz_n fn vdd vdd pmos_lvt l=20n nfin=4
Nrz_n rz_n fn vss vss nmos_lvt l=20n nfin=2

* hold the decision
* The latch hangs on rz_p/rz_n and not on fp/fn, because its state-dependent gate load
* on fp/fn showed up as a 10 mV offset that followed the previous bit.
* 2-fin set and reset overpower the 1-fin keeper, 2-fin outputs for demux and bbpd
* The ql keeper is a NAND with en, so q = 1 while en is low and the latch has one DC state.
Nset qlb rz_p vss vss nmos_lvt l=20n nfin=2
Nrst ql rz_n vss vss nmos_lvt l=20n nfin=2
Nphq ql qlb vdd vdd pmos_lvt l=20n nfin=1
Nphqe ql en vdd vdd pmos_lvt l=20n nfin=1
Nhq ql qlb hq vss nmos_lvt l=20n nfin=1
Nhqe hq en vss vss nmos_lvt l=20n nfin=1
Nphqb qlb ql vdd vdd pmos_lvt l=20n nfin=1
Nhqb qlb ql vss vss nmos_lvt l=20n nfin=1
Npq q qlb vdd vdd pmos_lvt l=20n nfin=2
Nq q qlb vss vss nmos_lvt l=20n nfin=2
Npqb qb ql vdd vdd pmos_lvt l=20n nfin=2
Nqb qb ql vss vss nmos_lvt l=20n nfin=2

* buffer the trim code
* 1 fin throughout, since the code is static
Nps0 sb t5 vdd vdd pmos_lvt l=20n nfin=1
Ns0 sb t5 vss vss nmos_lvt l=20n nfin=1
Nps1 s sb vdd vdd pmos_lvt l=20n nfin=1
Ns1 s sb vss vss nmos_lvt l=20n nfin=1
Npb00 b0b t0 vdd vdd pmos_lvt l=20n nfin=1
Nb00 b0b t0 vss vss nmos_lvt l=20n nfin=1
Npb01 b0 b0b vdd vdd pmos_lvt l=20n nfin=1
Nb01 b0 b0b vss vss nmos_lvt l=20n nfin=1
Npb10 b1b t1 vdd vdd pmos_lvt l=20n nfin=1
Nb10 b1b t1 vss vss nmos_lvt l=20n nfin=1
Npb11 b1 b1b vdd vdd pmos_lvt l=20n nfin=1
Nb11 b1 b1b vss vss nmos_lvt l=20n nfin=1
Npb20 b2b t2 vdd vdd pmos_lvt l=20n nfin=1
Nb20 b2b t2 vss vss nmos_lvt l=20n nfin=1
Npb21 b2 b2b vdd vdd pmos_lvt l=20n nfin=1
Nb21 b2 b2b vss vss nmos_lvt l=20n nfin=1
Npb30 b3b t3 vdd vdd pmos_lvt l=20n nfin=1
Nb30 b3b t3 vss vss nmos_lvt l=20n nfin=1
Npb31 b3 b3b vdd vdd pmos_lvt l=20n nfin=1
Nb31 b3 b3b vss vss nmos_lvt l=20n nfin=1
Npb40 b4b t4 vdd vdd pmos_lvt l=20n nfin=1
Nb40 b4b t4 vss vss nmos_lvt l=20n nfin=1
Npb41 b4 b4b vdd vdd pmos_lvt l=20n nfin=1
Nb41 b4 b4b vss vss nmos_lvt l=20n nfin=1

* steer each bit by sign
* The n ladder takes the code and the p ladder its complement plus one LSB, so the
* two gates sit at 32+k and 32-k and the trim is zero at either sign of k = 0.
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
Rp5 s rp5 {400k*rscale}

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
Rn5 sb rn5 {400k*rscale}

* scale the trim and add the input common mode
* The trim gates follow the input common mode so that the trim pair keeps the same
* gm ratio to the input pair, and the step holds from 0.45 V to 0.55 V.
* 600k against two 250k passes 0.135 of the ladder, 2.95 mV a code at the gates
* 20 fF holds each gate against kickback through its pair
Rap rp5 gtp {600k*rscale}
Rbpp in_p gtp {250k*rscale}
Rbpn in_n gtp {250k*rscale}
Cgp gtp vss {20f*cscale}
Ran rn5 gtn {600k*rscale}
Rbnp in_p gtn {250k*rscale}
Rbnn in_n gtn {250k*rscale}
Cgn gtn vss {20f*cscale}

* wire load
Cw_tl tl vss {0.15f*cscale}
Cw_dip dip vss {0.15f*cscale}
Cw_din din vss {0.15f*cscale}
Cw_fp fp vss {0.15f*cscale}
Cw_fn fn vss {0.15f*cscale}
Cw_ql ql vss {0.15f*cscale}
Cw_qlb qlb vss {0.15f*cscale}
Cw_hq hq vss {0.15f*cscale}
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
Cw_lp0 lp0 vss {0.15f*cscale}
Cw_lp1 lp1 vss {0.15f*cscale}
Cw_lp2 lp2 vss {0.15f*cscale}
Cw_lp3 lp3 vss {0.15f*cscale}
Cw_lp4 lp4 vss {0.15f*cscale}
Cw_ln0 ln0 vss {0.15f*cscale}
Cw_ln1 ln1 vss {0.15f*cscale}
Cw_ln2 ln2 vss {0.15f*cscale}
Cw_ln3 ln3 vss {0.15f*cscale}
Cw_ln4 ln4 vss {0.15f*cscale}
Cw_rp0 rp0 vss {0.15f*cscale}
Cw_rp1 rp1 vss {0.15f*cscale}
Cw_rp2 rp2 vss {0.15f*cscale}
Cw_rp3 rp3 vss {0.15f*cscale}
Cw_rp4 rp4 vss {0.15f*cscale}
Cw_rp5 rp5 vss {0.15f*cscale}
Cw_rn0 rn0 vss {0.15f*cscale}
Cw_rn1 rn1 vss {0.15f*cscale}
Cw_rn2 rn2 vss {0.15f*cscale}
Cw_rn3 rn3 vss {0.15f*cscale}
Cw_rn4 rn4 vss {0.15f*cscale}
Cw_rn5 rn5 vss {0.15f*cscale}

.ends slicer
