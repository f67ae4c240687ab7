* Proportional charge pump

.subckt cp up0 dn0 up1 dn1 gear vbc iprop vdd vss

* bias the steps at 2 uA/fin
* vbc fins copy 5 uA each, and a unity pmos mirror feeds a 5-fin diode (vs 287 mV at tt)
Nbsrc pb vbc vss vss nmos_lvt l=20n nfin=2     $ 10 uA
Nbdio pb pb vdd vdd pmos_lvt l=20n nfin=2      $ 5 uA/fin, same as the mirror
Nbmir vs pb vdd vdd pmos_lvt l=20n nfin=2      $ 10 uA into the diode
Nvsdio vs vs vss vss nmos_lvt l=20n nfin=5     $ 2 uA/fin, the tracking step per fin

* sink the fixed part of the base
* The idle down steps carry the other 16 uA of I0, so the base is 20 uA in both gears.
Nbase iprop vs vss vss nmos_lvt l=20n nfin=2   $ 4 uA, 20.3 to 21.3 uA total over iprop 0.3 to 0.45 V

* invert the controls, 1 fin for a few fF of switch gate
Ngbn gearb gear vss vss nmos_lvt l=20n nfin=1
Ngbp gearb gear vdd vdd pmos_lvt l=20n nfin=1
Nu0bn upb0 up0 vss vss nmos_lvt l=20n nfin=1
Nu0bp upb0 up0 vdd vdd pmos_lvt l=20n nfin=1
Nu1bn upb1 up1 vss vss nmos_lvt l=20n nfin=1
Nu1bp upb1 up1 vdd vdd pmos_lvt l=20n nfin=1
Nd0bn dnb0 dn0 vss vss nmos_lvt l=20n nfin=1
Nd0bp dnb0 dn0 vdd vdd pmos_lvt l=20n nfin=1
Nd1bn dnb1 dn1 vss vss nmos_lvt l=20n nfin=1
Nd1bp dnb1 dn1 vdd vdd pmos_lvt l=20n nfin=1

* add the vote 0 up step
* Every source always conducts, to iprop when its vote is asserted and to vdd otherwise.
Nut0src ut0d vs vss vss nmos_lvt l=20n nfin=1   $ 2 uA, tracking step
Nut0on iprop up0 ut0d vss nmos_lvt l=20n nfin=1
Nut0off vdd upb0 ut0d vss nmos_lvt l=20n nfin=1   $ keeps the source on while unused
Nua0gp1 ua0gb up0 vdd vdd pmos_lvt l=20n nfin=1
Nua0gp2 ua0gb gear vdd vdd pmos_lvt l=20n nfin=1
Nua0gn1 ua0gb up0 ua0gx vss nmos_lvt l=20n nfin=1
Nua0gn2 ua0gx gear vss vss nmos_lvt l=20n nfin=1
Nua0in ua0g ua0gb vss vss nmos_lvt l=20n nfin=1
Nua0ip ua0g ua0gb vdd vdd pmos_lvt l=20n nfin=1
Nua0src ua0d vs vss vss nmos_lvt l=20n nfin=3   $ 6 uA, acquisition part of the 8 uA step
Nua0on iprop ua0g ua0d vss nmos_lvt l=20n nfin=1
Nua0off vdd ua0gb ua0d vss nmos_lvt l=20n nfin=1

* add the vote 0 down step, sunk while dn is low
Ndt0src dt0d vs vss vss nmos_lvt l=20n nfin=1   $ 2 uA, tracking step
Ndt0on iprop dnb0 dt0d vss nmos_lvt l=20n nfin=1
Ndt0off vdd dn0 dt0d vss nmos_lvt l=20n nfin=1
Nda0gp1 da0gb dnb0 vdd vdd pmos_lvt l=20n nfin=1
Nda0gp2 da0gb gear vdd vdd pmos_lvt l=20n nfin=1
Nda0gn1 da0gb dnb0 da0gx vss nmos_lvt l=20n nfin=1
Nda0gn2 da0gx gear vss vss nmos_lvt l=20n nfin=1
Nda0in da0g da0gb vss vss nmos_lvt l=20n nfin=1
Nda0ip da0g da0gb vdd vdd pmos_lvt l=20n nfin=1
Nda0src da0d vs vss vss nmos_lvt l=20n nfin=3   $ 6 uA, acquisition part of the 8 uA step
Nda0on iprop da0g da0d vss nmos_lvt l=20n nfin=1
Nda0off vdd da0gb da0d vss nmos_lvt l=20n nfin=1

* add the vote 1 up step
Nut1src ut1d vs vss vss nmos_lvt l=20n nfin=1   $ 2 uA, tracking step
Nut1on iprop up1 ut1d vss nmos_lvt l=20n nfin=1
Nut1off vdd upb1 ut1d vss nmos_lvt l=20n nfin=1
Nua1gp1 ua1gb up1 vdd vdd pmos_lvt l=20n nfin=1
Nua1gp2 ua1gb gear vdd vdd pmos_lvt l=20n nfin=1
Nua1gn1 ua1gb up1 ua1gx vss nmos_lvt l=20n nfin=1
Nua1gn2 ua1gx gear vss vss nmos_lvt l=20n nfin=1
Nua1in ua1g ua1gb vss vss nmos_lvt l=20n nfin=1
Nua1ip ua1g ua1gb vdd vdd pmos_lvt l=20n nfin=1
Nua1src ua1d vs vss vss nmos_lvt l=20n nfin=3   $ 6 uA, acquisition part of the 8 uA step
Nua1on iprop ua1g ua1d vss nmos_lvt l=20n nfin=1
Nua1off vdd ua1gb ua1d vss nmos_lvt l=20n nfin=1

* add the vote 1 down step, sunk while dn is low
Ndt1src dt1d vs vss vss nmos_lvt l=20n nfin=1   $ 2 uA, tracking step
Ndt1on iprop dnb1 dt1d vss nmos_lvt l=20n nfin=1
Ndt1off vdd dn1 dt1d vss nmos_lvt l=20n nfin=1
Nda1gp1 da1gb dnb1 vdd vdd pmos_lvt l=20n nfin=1
Nda1gp2 da1gb gear vdd vdd pmos_lvt l=20n nfin=1
Nda1gn1 da1gb dnb1 da1gx vss nmos_lvt l=20n nfin=1
Nda1gn2 da1gx gear vss vss nmos_lvt l=20n nfin=1
Nda1in da1g da1gb vss vss nmos_lvt l=20n nfin=1
Nda1ip da1g da1gb vdd vdd pmos_lvt l=20n nfin=1
Nda1src da1d vs vss vss nmos_lvt l=20n nfin=3   $ 6 uA, acquisition part of the 8 uA step
Nda1on iprop da1g da1d vss nmos_lvt l=20n nfin=1
Nda1off vdd da1gb da1d vss nmos_lvt l=20n nfin=1

* keep the base in the tracking gear
* The tracking gear takes over the acquisition parts of both idle down steps.
Ncmpsrc cmpd vs vss vss nmos_lvt l=20n nfin=6   $ 12 uA, both acquisition down parts
Ncmpon iprop gearb cmpd vss nmos_lvt l=20n nfin=1   $ base within 2% between gears at tt
Ncmpoff vdd gear cmpd vss nmos_lvt l=20n nfin=1

* add wire load
Cpb pb vss {0.15f*cscale}
Cvs vs vss {0.15f*cscale}
Cgearb gearb vss {0.15f*cscale}
Cupb0 upb0 vss {0.15f*cscale}
Cupb1 upb1 vss {0.15f*cscale}
Cdnb0 dnb0 vss {0.15f*cscale}
Cdnb1 dnb1 vss {0.15f*cscale}
Cut0d ut0d vss {0.15f*cscale}
Cua0gb ua0gb vss {0.15f*cscale}
Cua0gx ua0gx vss {0.15f*cscale}
Cua0g ua0g vss {0.15f*cscale}
Cua0d ua0d vss {0.15f*cscale}
Cdt0d dt0d vss {0.15f*cscale}
Cda0gb da0gb vss {0.15f*cscale}
Cda0gx da0gx vss {0.15f*cscale}
Cda0g da0g vss {0.15f*cscale}
Cda0d da0d vss {0.15f*cscale}
Cut1d ut1d vss {0.15f*cscale}
Cua1gb ua1gb vss {0.15f*cscale}
Cua1gx ua1gx vss {0.15f*cscale}
Cua1g ua1g vss {0.15f*cscale}
Cua1d ua1d vss {0.15f*cscale}
Cdt1d dt1d vss {0.15f*cscale}
Cda1gb da1gb vss {0.15f*cscale}
Cda1gx da1gx vss {0.15f*cscale}
Cda1g da1g vss {0.15f*cscale}
Cda1d da1d vss {0.15f*cscale}
Ccmpd cmpd vss {0.15f*cscale}

.ends cp
