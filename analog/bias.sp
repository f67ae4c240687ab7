* Lane bias

.subckt bias iref vbn vbc vdd vss

* mirror iref into vbc
Nref iref iref vss vss nmos_lvt l=20n nfin=4      $ 5 uA/fin at 20 uA, Vgs 0.34 V
Rfc iref vbc {20k*rscale}
Cvbc vbc vss {1p*cscale}

* divide vdd for the drop reference
Rtop vdd vref {16k*rscale}                      $ vref 0.771 of vdd, 0.160 V below it at tt
Rbot vref vss {54k*rscale}
Cvref vref vss {0.5p*cscale}

* replicate a load and tail
Rrep vdd x {4k*rscale}                          $ 0.160 V / 4 kohm = 40 uA at tt
Ncas x x y vss nmos_lvt l=20n nfin=4             $ 10 uA/fin, holds y at 0.15 V like a CTLE tail at rest
Ntail y vbn vss vss nmos_lvt l=20n nfin=4        $ tail replica, 10 uA/fin

* amplify the replica error
Ntl ot vbc vss vss nmos_lvt l=20n nfin=2         $ 10 uA from vbc
Nip mir x ot vss nmos_lvt l=20n nfin=2           $ 2.5 uA/fin, gm/ID 20
Nin vbn vref ot vss nmos_lvt l=20n nfin=2
Npmd mir mir vdd vdd pmos_lvt l=20n nfin=2        $ 2.5 uA/fin, mirror node near vbn
Npmo vbn mir vdd vdd pmos_lvt l=20n nfin=2

* hold vbn
Cvbn vbn vss {2p*cscale}

* add wire load
Cw1 x vss {0.15f*cscale}
Cw2 y vss {0.15f*cscale}
Cw3 ot vss {0.15f*cscale}
Cw4 mir vss {0.15f*cscale}
Cw5 vref vss {0.15f*cscale}
.ends
