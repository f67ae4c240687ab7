* Summer with shared tap loads

.subckt summer in_p in_n sum_p sum_n vbn vdd vss params: dvt=0 wfb=2

* Loads shared with both taps
Rlp vdd sum_p {135*rscale}                         $ 1.48 mA a side drops 0.20 V, CM 0.50 V at tt
Rln vdd sum_n {135*rscale}

* Input pair
* dvt is the pair offset referred to the input, positive like in_p above in_n.
* A positive delvtrand lowers the threshold in these models, so Nip takes +dvt/2.
* At tt, dvt = 10 mV moved sum_p - sum_n by +10.3 mV in an op run.
Nip sum_n in_p tail vss nmos_lvt l=20n nfin=160 delvtrand={dvt/2}    $ 2.9 uA/fin at gm/ID 18, gain 1.06
Nin sum_p in_n tail vss nmos_lvt l=20n nfin=160 delvtrand={-dvt/2}

* Tail
* The tail is cut to 86 fins so that the common mode stays inside the slicers' window
* with margin, because the tap tails, not the pair, set most of the load drop.
Ntail tail vbn vss vss nmos_lvt l=20n nfin=86      $ 0.93 mA, 0.2 V across it

* Wire load
* Every local net of the summer carries wfb times 0.15 fF, 0.30 fF in the product (see rx_lane).
Cw_tail tail vss {0.15f*cscale*wfb}

.ends summer
