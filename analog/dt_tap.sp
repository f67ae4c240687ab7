* DT DFE tap

.subckt dt_tap d db w0 w1 w2 w3 w4 w5 sgn sum_p sum_n vbn vdd vss params: dvt=0 wfb=2

* Invert sign
Nsgn_n sgnb sgn vss vss nmos_lvt l=20n nfin=1       $ static
Nsgn_p sgnb sgn vdd vdd pmos_lvt l=20n nfin=1

* Swap d and db for negative weights
Nmux_pn0 d sgnb gp vss nmos_lvt l=20n nfin=8        $ 2 ps into 63 fins of steering gates
Nmux_pp0 d sgn gp vdd pmos_lvt l=20n nfin=8
Nmux_pn1 db sgn gp vss nmos_lvt l=20n nfin=8
Nmux_pp1 db sgnb gp vdd pmos_lvt l=20n nfin=8
Nmux_nn0 db sgnb gn vss nmos_lvt l=20n nfin=8
Nmux_np0 db sgn gn vdd pmos_lvt l=20n nfin=8
Nmux_nn1 d sgn gn vss nmos_lvt l=20n nfin=8
Nmux_np1 d sgnb gn vdd pmos_lvt l=20n nfin=8

* Weight bits
* dvt sits on the steering and split pairs of every bit, and a positive dvt raises
* sum_p - sum_n as a positive summer input would. With a bit set its pair switches fully, so
* the offset that remains comes from the split pairs of the clear bits. A positive delvtrand
* lowers the threshold in these models, so the sum_n side takes +dvt/2. At tt and weight 0,
* dvt = 10 mV moved sum_p - sum_n by +3.2 mV in an op run.
* A clear bit sends its tail through the split pair, half into each load, so the summer
* common mode is the same at every weight.

* Bit 0, 10 uA
Nwinv_n0 wb0 w0 vss vss nmos_lvt l=20n nfin=1       $ static
Nwinv_p0 wb0 w0 vdd vdd pmos_lvt l=20n nfin=1
Ntail0 tl0 vbn vss vss nmos_lvt l=20n nfin=1        $ 10 uA/fin from vbn
Nsel0 cs0 w0 tl0 vss nmos_lvt l=20n nfin=1          $ 0.08 V drop at gate vdd
Ndump0 dm0 wb0 tl0 vss nmos_lvt l=20n nfin=1        $ same fins as select
Nstp0 sum_p gp cs0 vss nmos_lvt l=20n nfin=1 delvtrand={-dvt/2}        $ 10 uA/fin, Vgs 0.4 V at gate vdd
Nstn0 sum_n gn cs0 vss nmos_lvt l=20n nfin=1 delvtrand={dvt/2}
Nsplp0 sum_p vdd dm0 vss nmos_lvt l=20n nfin=1 delvtrand={-dvt/2}      $ half the bit a side, Vgs as steering
Nspln0 sum_n vdd dm0 vss nmos_lvt l=20n nfin=1 delvtrand={dvt/2}

* Bit 1, 20 uA
Nwinv_n1 wb1 w1 vss vss nmos_lvt l=20n nfin=1
Nwinv_p1 wb1 w1 vdd vdd pmos_lvt l=20n nfin=1
Ntail1 tl1 vbn vss vss nmos_lvt l=20n nfin=2
Nsel1 cs1 w1 tl1 vss nmos_lvt l=20n nfin=2
Ndump1 dm1 wb1 tl1 vss nmos_lvt l=20n nfin=2
Nstp1 sum_p gp cs1 vss nmos_lvt l=20n nfin=2 delvtrand={-dvt/2}
Nstn1 sum_n gn cs1 vss nmos_lvt l=20n nfin=2 delvtrand={dvt/2}
Nsplp1 sum_p vdd dm1 vss nmos_lvt l=20n nfin=1 delvtrand={-dvt/2}
Nspln1 sum_n vdd dm1 vss nmos_lvt l=20n nfin=1 delvtrand={dvt/2}

* Bit 2, 40 uA
Nwinv_n2 wb2 w2 vss vss nmos_lvt l=20n nfin=1
Nwinv_p2 wb2 w2 vdd vdd pmos_lvt l=20n nfin=1
Ntail2 tl2 vbn vss vss nmos_lvt l=20n nfin=4
Nsel2 cs2 w2 tl2 vss nmos_lvt l=20n nfin=4
Ndump2 dm2 wb2 tl2 vss nmos_lvt l=20n nfin=4
Nstp2 sum_p gp cs2 vss nmos_lvt l=20n nfin=4 delvtrand={-dvt/2}
Nstn2 sum_n gn cs2 vss nmos_lvt l=20n nfin=4 delvtrand={dvt/2}
Nsplp2 sum_p vdd dm2 vss nmos_lvt l=20n nfin=2 delvtrand={-dvt/2}
Nspln2 sum_n vdd dm2 vss nmos_lvt l=20n nfin=2 delvtrand={dvt/2}

* Bit 3, 80 uA
Nwinv_n3 wb3 w3 vss vss nmos_lvt l=20n nfin=1
Nwinv_p3 wb3 w3 vdd vdd pmos_lvt l=20n nfin=1
Ntail3 tl3 vbn vss vss nmos_lvt l=20n nfin=8
Nsel3 cs3 w3 tl3 vss nmos_lvt l=20n nfin=8
Ndump3 dm3 wb3 tl3 vss nmos_lvt l=20n nfin=8
Nstp3 sum_p gp cs3 vss nmos_lvt l=20n nfin=8 delvtrand={-dvt/2}
Nstn3 sum_n gn cs3 vss nmos_lvt l=20n nfin=8 delvtrand={dvt/2}
Nsplp3 sum_p vdd dm3 vss nmos_lvt l=20n nfin=4 delvtrand={-dvt/2}
Nspln3 sum_n vdd dm3 vss nmos_lvt l=20n nfin=4 delvtrand={dvt/2}

* Bit 4, 160 uA
Nwinv_n4 wb4 w4 vss vss nmos_lvt l=20n nfin=1
Nwinv_p4 wb4 w4 vdd vdd pmos_lvt l=20n nfin=1
Ntail4 tl4 vbn vss vss nmos_lvt l=20n nfin=16
Nsel4 cs4 w4 tl4 vss nmos_lvt l=20n nfin=16
Ndump4 dm4 wb4 tl4 vss nmos_lvt l=20n nfin=16
Nstp4 sum_p gp cs4 vss nmos_lvt l=20n nfin=16 delvtrand={-dvt/2}
Nstn4 sum_n gn cs4 vss nmos_lvt l=20n nfin=16 delvtrand={dvt/2}
Nsplp4 sum_p vdd dm4 vss nmos_lvt l=20n nfin=8 delvtrand={-dvt/2}
Nspln4 sum_n vdd dm4 vss nmos_lvt l=20n nfin=8 delvtrand={dvt/2}

* Bit 5, 320 uA
Nwinv_n5 wb5 w5 vss vss nmos_lvt l=20n nfin=1
Nwinv_p5 wb5 w5 vdd vdd pmos_lvt l=20n nfin=1
Ntail5 tl5 vbn vss vss nmos_lvt l=20n nfin=32
Nsel5 cs5 w5 tl5 vss nmos_lvt l=20n nfin=32
Ndump5 dm5 wb5 tl5 vss nmos_lvt l=20n nfin=32
Nstp5 sum_p gp cs5 vss nmos_lvt l=20n nfin=32 delvtrand={-dvt/2}
Nstn5 sum_n gn cs5 vss nmos_lvt l=20n nfin=32 delvtrand={dvt/2}
Nsplp5 sum_p vdd dm5 vss nmos_lvt l=20n nfin=16 delvtrand={-dvt/2}
Nspln5 sum_n vdd dm5 vss nmos_lvt l=20n nfin=16 delvtrand={dvt/2}

* Wire load
* Every local net of the DT tap carries wfb times 0.15 fF, 0.30 fF in the product (see rx_lane).
Cw_sgnb sgnb vss {0.15f*cscale*wfb}
Cw_gp gp vss {0.15f*cscale*wfb}
Cw_gn gn vss {0.15f*cscale*wfb}
Cw_wb0 wb0 vss {0.15f*cscale*wfb}
Cw_tl0 tl0 vss {0.15f*cscale*wfb}
Cw_cs0 cs0 vss {0.15f*cscale*wfb}
Cw_dm0 dm0 vss {0.15f*cscale*wfb}
Cw_wb1 wb1 vss {0.15f*cscale*wfb}
Cw_tl1 tl1 vss {0.15f*cscale*wfb}
Cw_cs1 cs1 vss {0.15f*cscale*wfb}
Cw_dm1 dm1 vss {0.15f*cscale*wfb}
Cw_wb2 wb2 vss {0.15f*cscale*wfb}
Cw_tl2 tl2 vss {0.15f*cscale*wfb}
Cw_cs2 cs2 vss {0.15f*cscale*wfb}
Cw_dm2 dm2 vss {0.15f*cscale*wfb}
Cw_wb3 wb3 vss {0.15f*cscale*wfb}
Cw_tl3 tl3 vss {0.15f*cscale*wfb}
Cw_cs3 cs3 vss {0.15f*cscale*wfb}
Cw_dm3 dm3 vss {0.15f*cscale*wfb}
Cw_wb4 wb4 vss {0.15f*cscale*wfb}
Cw_tl4 tl4 vss {0.15f*cscale*wfb}
Cw_cs4 cs4 vss {0.15f*cscale*wfb}
Cw_dm4 dm4 vss {0.15f*cscale*wfb}
Cw_wb5 wb5 vss {0.15f*cscale*wfb}
Cw_tl5 tl5 vss {0.15f*cscale*wfb}
Cw_cs5 cs5 vss {0.15f*cscale*wfb}
Cw_dm5 dm5 vss {0.15f*cscale*wfb}

.ends dt_tap
