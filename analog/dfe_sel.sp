* DFE decision select latch

.subckt dfe_sel rz_ep rz_en rz_op rz_on d db en vdd vss

* merge the set and reset pulses of both slicers
* 2 fins, only the falling edge is timed and it goes through one NMOS
Npse1 sx rz_ep vdd vdd pmos_lvt l=20n nfin=2
Npse2 setb rz_op sx vdd pmos_lvt l=20n nfin=2
Nse1 setb rz_ep vss vss nmos_lvt l=20n nfin=2
Nse2 setb rz_op vss vss nmos_lvt l=20n nfin=2
Nprs1 rx rz_en vdd vdd pmos_lvt l=20n nfin=2
Nprs2 rstb rz_on rx vdd pmos_lvt l=20n nfin=2
Nrs1 rstb rz_en vss vss nmos_lvt l=20n nfin=2
Nrs2 rstb rz_on vss vss nmos_lvt l=20n nfin=2

* drive d and db straight from the pulses
* Each output is pulled one way by the merged pulse and the other way by the raw rz of
* the opposite polarity, so d and db both switch within one gate of rz and the
* slow path through the keeper is avoided.
* 10-fin pull-up and 5-fin pull-downs move 4 fF of tap input and the doubled wire of d.
* With 6 and 4 fins, twice 0.15 fF on the feedback nets cost 2.8 ps of the DT step's time
* to 98% at ss_hot; these sizes bring every corner back ahead of the 0.15 fF figure (dfe bench).
Npd_up d setb vdd vdd pmos_lvt l=20n nfin=10
Nd_dne d rz_en vss vss nmos_lvt l=20n nfin=5
Nd_dno d rz_on vss vss nmos_lvt l=20n nfin=5
Npdb_up db rstb vdd vdd pmos_lvt l=20n nfin=10
Ndb_dne db rz_ep vss vss nmos_lvt l=20n nfin=5
Ndb_dno db rz_op vss vss nmos_lvt l=20n nfin=5

* hold d between pulses
* 1 fin, weak enough that every pulse overrides it without a fight
* The d keeper is a NAND with en, so d = 1 while en is low, as both data slicers hold q = 1.
Npk_d d db vdd vdd pmos_lvt l=20n nfin=1
Npk_den d en vdd vdd pmos_lvt l=20n nfin=1
Nk_d d db kd vss nmos_lvt l=20n nfin=1
Nk_den kd en vss vss nmos_lvt l=20n nfin=1
Npk_db db d vdd vdd pmos_lvt l=20n nfin=1
Nk_db db d vss vss nmos_lvt l=20n nfin=1

* add wire load
Cw_sx sx vss {0.15f*cscale}
Cw_rx rx vss {0.15f*cscale}
Cw_setb setb vss {0.15f*cscale}
Cw_rstb rstb vss {0.15f*cscale}
Cw_kd kd vss {0.15f*cscale}

.ends dfe_sel
