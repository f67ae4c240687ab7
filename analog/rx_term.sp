* Receiver termination

.subckt rx_term pad_p pad_n in_p in_n vcm cal chg vbn vdd vss

* terminate the pads
Rtp pad_p vcm {50*rscale}
Rtn pad_n vcm {50*rscale}

* invert cal
Ncaln calb cal vss vss nmos_lvt l=20n nfin=1
Ncalp calb cal vdd vdd pmos_lvt l=20n nfin=1

* pass the pads while cal is low
* An nmos half would sit below threshold at the 0.51 V common mode, so the switch is pmos only.
Nspp pad_p cal in_p vdd pmos_slvt l=20n nfin=48  $ 150 ohm against 4.5 kohm of CTLE input, flat to 12 GHz
Nspn pad_n cal in_n vdd pmos_slvt l=20n nfin=48

* tie the CTLE inputs to vcm in cal
Ntnp in_p cal vcm vss nmos_slvt l=20n nfin=4
Ntpp in_p calb vcm vdd pmos_slvt l=20n nfin=4
Ntnn in_n cal vcm vss nmos_slvt l=20n nfin=4
Ntpn in_n calb vcm vdd pmos_slvt l=20n nfin=4

* mirror vbn to pmos
Nmref vbp vbn vss vss nmos_lvt l=20n nfin=2       $ 20 uA, 10 uA/fin
Nmdio vbp vbp vdd vdd pmos_lvt l=20n nfin=4       $ 5 uA/fin
Nmout vcm vbp vdd vdd pmos_lvt l=20n nfin=4       $ 20 uA into the replica

* replicate tail plus Vgs
Nrep vcm vcm rs vss nmos_lvt l=20n nfin=4         $ 5 uA/fin, the CTLE input density
Rrep rs vss {8.2k*rscale}                         $ 0.17 V, the CTLE tail at rest
Cvcm vcm vss {2p*cscale}

* copy the replica as charge target
Ntout vtgt vbp vdd vdd pmos_lvt l=20n nfin=4
Ntrep vtgt vtgt ts vss nmos_lvt l=20n nfin=4
Rtrep ts vss {8.2k*rscale}
Cvtgt vtgt vss {0.5p*cscale}

* compare vcm with the target while chg is high
Nbsw bt chg vss vss nmos_lvt l=20n nfin=8
Nbtl bs vbn bt vss nmos_lvt l=20n nfin=4          $ 40 uA
Nbip bm vcm bs vss nmos_lvt l=20n nfin=8          $ 2.5 uA/fin
Nbin drv vtgt bs vss nmos_lvt l=20n nfin=8
Nbmd bm bm vdd vdd pmos_lvt l=20n nfin=16         $ 1.25 uA/fin, bm near the settled drv to null the offset
Nbmo drv bm vdd vdd pmos_lvt l=20n nfin=16
Nbpu drv chg vdd vdd pmos_lvt l=20n nfin=4        $ parks the driver off while chg is low
Cdrv drv vss {1p*cscale}                          $ dominant pole, the pads see 25 ohm of source once the capacitors conduct

* drive the pads
* They drive the pads rather than vcm to keep the termination out of the charging time constant.
Ndrp pad_p drv vdd vdd pmos_lvt l=20n nfin=200    $ about 5 mA each at full drive
Ndrn pad_n drv vdd vdd pmos_lvt l=20n nfin=200
Nksw kt chg vss vss nmos_lvt l=20n nfin=20
Nkskp pad_p vbn kt vss nmos_lvt l=20n nfin=10      $ 100 uA a side keeps the drivers in their linear range near the target
Nkskn pad_n vbn kt vss nmos_lvt l=20n nfin=10

* add wire load
Cw1 calb vss {0.15f*cscale}
Cw2 vbp vss {0.15f*cscale}
Cw3 rs vss {0.15f*cscale}
Cw4 vtgt vss {0.15f*cscale}
Cw5 ts vss {0.15f*cscale}
Cw6 bt vss {0.15f*cscale}
Cw7 bs vss {0.15f*cscale}
Cw8 bm vss {0.15f*cscale}
Cw9 drv vss {0.15f*cscale}
Cw10 kt vss {0.15f*cscale}
.ends
