* Summer with shared tap loads

.subckt summer in_p in_n sum_p sum_n vbn vdd vss

* Loads shared with both taps
Rlp vdd sum_p {135*rscale}                         $ 2.9 mA in both loads drops 0.19 V, CM 0.51 V
Rln vdd sum_n {135*rscale}

* Input pair
Nip sum_n in_p tail vss nmos_lvt l=20n nfin=160    $ 3.75 uA/fin at gm/ID 16, gain 1.07
Nin sum_p in_n tail vss nmos_lvt l=20n nfin=160

* Tail
Ntail tail vbn vss vss nmos_lvt l=20n nfin=120     $ 1.2 mA at 10 uA/fin, 0.2 V across it

* Wire load
Cw_tail tail vss {0.15f*cscale}

.ends summer
