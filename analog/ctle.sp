* Input CTLE

.subckt ctle in_p in_n out_p out_n vbn vdd vss params: dvt=0

* attenuate low frequencies
Rsp in_p gp {6k*rscale}                            $ zero at 0.41 GHz with Csp
Csp in_p gp {65f*cscale}
Rsn in_n gn {6k*rscale}
Csn in_n gn {65f*cscale}
Rsh gp gn {9k*rscale}                              $ 0.43 (-7.4 dB) at low frequency

* amplify with degeneration
* dvt is the pair offset referred to the input, positive like in_p above in_n.
* A positive delvtrand lowers the threshold in these models, so Ninp takes +dvt/2.
* At tt, dvt = 10 mV moved out_p - out_n by +12.0 mV in an op run.
Ninp out_n gp sp vss nmos_lvt l=20n nfin=50 delvtrand={dvt/2}      $ 5 uA/fin, gm/ID 14
Ninn out_p gn sn vss nmos_lvt l=20n nfin=50 delvtrand={-dvt/2}
Rdeg sp sn {600*rscale}
Cdeg sp sn {75f*cscale}                            $ zero at 3.5 GHz

* bias the tails
Ntp sp vbn vss vss nmos_lvt l=20n nfin=25          $ 10 uA/fin, 0.25 mA a side
Ntn sn vbn vss vss nmos_lvt l=20n nfin=25

* load to vdd
Rlp vdd out_p {680*rscale}                         $ 0.17 V drop at 0.25 mA
Rln vdd out_n {680*rscale}

* add wire load
Cw1 gp vss {0.15f*cscale}
Cw2 gn vss {0.15f*cscale}
Cw3 sp vss {0.15f*cscale}
Cw4 sn vss {0.15f*cscale}
.ends
