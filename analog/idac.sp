* Fine-tune current DAC

.subckt idac c0 c1 c2 c3 c4 c5 c6 c7 vbc iout vdd vss

* Scale vbc down to the LSB density
Nref pref vbc vss vss nmos_lvt l=20n nfin=1               $ 5 uA at vbc
Npref pref pref vdd vdd pmos_lvt l=20n nfin=32            $ 0.16 uA/fin, LSB 0.236 uA at 0.41 V out
Npcopy vlsb pref vdd vdd pmos_lvt l=20n nfin=1
Nlsb vlsb vlsb vss vss nmos_lvt l=20n nfin=1              $ subthreshold, one fin per LSB below

* Invert the code bits
Nci0 cb0 c0 vss vss nmos_lvt l=20n nfin=1
Npci0 cb0 c0 vdd vdd pmos_lvt l=20n nfin=1
Nci1 cb1 c1 vss vss nmos_lvt l=20n nfin=1
Npci1 cb1 c1 vdd vdd pmos_lvt l=20n nfin=1
Nci2 cb2 c2 vss vss nmos_lvt l=20n nfin=1
Npci2 cb2 c2 vdd vdd pmos_lvt l=20n nfin=1
Nci3 cb3 c3 vss vss nmos_lvt l=20n nfin=1
Npci3 cb3 c3 vdd vdd pmos_lvt l=20n nfin=1
Nci4 cb4 c4 vss vss nmos_lvt l=20n nfin=1
Npci4 cb4 c4 vdd vdd pmos_lvt l=20n nfin=1
Nci5 cb5 c5 vss vss nmos_lvt l=20n nfin=1
Npci5 cb5 c5 vdd vdd pmos_lvt l=20n nfin=1
Nci6 cb6 c6 vss vss nmos_lvt l=20n nfin=1
Npci6 cb6 c6 vdd vdd pmos_lvt l=20n nfin=1
Nci7 cb7 c7 vss vss nmos_lvt l=20n nfin=1
Npci7 cb7 c7 vdd vdd pmos_lvt l=20n nfin=1

* Steer each binary-weighted sink to iout or to vdd
* The sinks always conduct, so their drains stay near 0.4 V and no step couples into vlsb,
* which recovers with a time constant of about 1.6 ns through the 1-fin diode.
Nsrc0 s0 vlsb vss vss nmos_lvt l=20n nfin=1
Nsw0 iout c0 s0 vss nmos_lvt l=20n nfin=1
Ndump0 vdd cb0 s0 vss nmos_lvt l=20n nfin=1
Nsrc1 s1 vlsb vss vss nmos_lvt l=20n nfin=2
Nsw1 iout c1 s1 vss nmos_lvt l=20n nfin=1
Ndump1 vdd cb1 s1 vss nmos_lvt l=20n nfin=1
Nsrc2 s2 vlsb vss vss nmos_lvt l=20n nfin=4
Nsw2 iout c2 s2 vss nmos_lvt l=20n nfin=1
Ndump2 vdd cb2 s2 vss nmos_lvt l=20n nfin=1
Nsrc3 s3 vlsb vss vss nmos_lvt l=20n nfin=8
Nsw3 iout c3 s3 vss nmos_lvt l=20n nfin=1
Ndump3 vdd cb3 s3 vss nmos_lvt l=20n nfin=1
Nsrc4 s4 vlsb vss vss nmos_lvt l=20n nfin=16
Nsw4 iout c4 s4 vss nmos_lvt l=20n nfin=1
Ndump4 vdd cb4 s4 vss nmos_lvt l=20n nfin=1
Nsrc5 s5 vlsb vss vss nmos_lvt l=20n nfin=32
Nsw5 iout c5 s5 vss nmos_lvt l=20n nfin=2
Ndump5 vdd cb5 s5 vss nmos_lvt l=20n nfin=2
Nsrc6 s6 vlsb vss vss nmos_lvt l=20n nfin=64
Nsw6 iout c6 s6 vss nmos_lvt l=20n nfin=4
Ndump6 vdd cb6 s6 vss nmos_lvt l=20n nfin=4
Nsrc7 s7 vlsb vss vss nmos_lvt l=20n nfin=128             $ 128 LSB
Nsw7 iout c7 s7 vss nmos_lvt l=20n nfin=8                 $ 3.8 uA/fin in bits 4 to 7
Ndump7 vdd cb7 s7 vss nmos_lvt l=20n nfin=8

* Wire load
Cw_pref pref vss {0.15f*cscale}
Cw_vlsb vlsb vss {0.15f*cscale}
Cw_cb0 cb0 vss {0.15f*cscale}
Cw_cb1 cb1 vss {0.15f*cscale}
Cw_cb2 cb2 vss {0.15f*cscale}
Cw_cb3 cb3 vss {0.15f*cscale}
Cw_cb4 cb4 vss {0.15f*cscale}
Cw_cb5 cb5 vss {0.15f*cscale}
Cw_cb6 cb6 vss {0.15f*cscale}
Cw_cb7 cb7 vss {0.15f*cscale}
Cw_s0 s0 vss {0.15f*cscale}
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
Cw_s4 s4 vss {0.15f*cscale}
Cw_s5 s5 vss {0.15f*cscale}
Cw_s6 s6 vss {0.15f*cscale}
Cw_s7 s7 vss {0.15f*cscale}

.ends idac
