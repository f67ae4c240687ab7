* IIR DFE tap

.subckt iir_tap d db w0 w1 w2 w3 w4 w5 sgn t0 t1 t2 t3 hold sum_p sum_n vbn vdd vss params: dvt=0 dvs=0

* Invert sign and hold
Nsgn_n sgnb sgn vss vss nmos_lvt l=20n nfin=1       $ static
Nsgn_p sgnb sgn vdd vdd pmos_lvt l=20n nfin=1
Nhold_n holdb hold vss vss nmos_lvt l=20n nfin=1    $ static
Nhold_p holdb hold vdd vdd pmos_lvt l=20n nfin=1

* Select d (seld) or db (selx) for the positive side, neither while held
Nseld_na seld sgn vss vss nmos_lvt l=20n nfin=1     $ seld = not (sgn or hold)
Nseld_nb seld hold vss vss nmos_lvt l=20n nfin=1
Nseld_pa seld_m sgn vdd vdd pmos_lvt l=20n nfin=1
Nseld_pb seld hold seld_m vdd pmos_lvt l=20n nfin=1
Nselx_na selx sgnb vss vss nmos_lvt l=20n nfin=1    $ selx = not (sgnb or hold)
Nselx_nb selx hold vss vss nmos_lvt l=20n nfin=1
Nselx_pa selx_m sgnb vdd vdd pmos_lvt l=20n nfin=1
Nselx_pb selx hold selx_m vdd pmos_lvt l=20n nfin=1
Nseldb_n seldb seld vss vss nmos_lvt l=20n nfin=1
Nseldb_p seldb seld vdd vdd pmos_lvt l=20n nfin=1
Nselxb_n selxb selx vss vss nmos_lvt l=20n nfin=1
Nselxb_p selxb selx vdd vdd pmos_lvt l=20n nfin=1

* Swap d and db for negative weights
Nmux_pn0 d seld gp vss nmos_lvt l=20n nfin=2        $ drives 4 fins, off the DFE loop
Nmux_pp0 d seldb gp vdd pmos_lvt l=20n nfin=2
Nmux_pn1 db selx gp vss nmos_lvt l=20n nfin=2
Nmux_pp1 db selxb gp vdd pmos_lvt l=20n nfin=2
Nmux_nn0 db seld gn vss nmos_lvt l=20n nfin=2
Nmux_np0 db seldb gn vdd pmos_lvt l=20n nfin=2
Nmux_nn1 d selx gn vss nmos_lvt l=20n nfin=2
Nmux_np1 d selxb gn vdd pmos_lvt l=20n nfin=2

* Hold both steering gates high
* The tail then splits evenly and f_p and f_n sit at their mid level, 3 to 6 mV below the
* static operating mid level and up to 10 mV below the mean under PRBS, so a Gm offset reads
* up to 0.5 mV high in hold for 10 mV. The mux keeps its sizes, so d and db see only the
* pull-up drains, through the switch that is on.
Nhup gp holdb vdd vdd pmos_lvt l=20n nfin=1         $ settles well within calibration's 128 ns
Nhun gn holdb vdd vdd pmos_lvt l=20n nfin=1

* Short the filter while held
* With both gates high the steering pair is balanced, and its own offset would split the tail
* and set the held state at about -5 mV at the summer per 10 mV. The short keeps a 30 mV
* steering offset to about -1 mV, and both gates stay high to hold the common mode.
Nhsh f_p holdb f_n vdd pmos_lvt l=20n nfin=8        $ 4 fins left -2.3 mV at tt

* Filter steering stage
Nftail ft vbn vss vss nmos_lvt l=20n nfin=4         $ 40 uA
Nfstp f_n gp ft vss nmos_lvt l=20n nfin=4 delvtrand={-dvs/2}    $ full switch from CMOS d
Nfstn f_p gn ft vss nmos_lvt l=20n nfin=4 delvtrand={dvs/2}
Rfp vdd f_p {5k*rscale}                             $ 0.2 V swing a side, Gm gates at 0.5 to 0.7 V
Rfn vdd f_n {5k*rscale}

* Filter capacitors
* The fixed part and about 7 fF of Gm gate and wiring give 0.56 UI at t = 0. Each code step
* adds 0.42 UI, and the switches stay under a tenth of the filter resistance.
Cf0p f_p vss {8f*cscale}                            $ with Gm gates, 0.56 UI at tt
Cf0n f_n vss {8f*cscale}
Ctp0 f_p cbp0 {10.8f*cscale}                        $ 0.42 UI at 5 kohm
Ntswp0 cbp0 t0 vss vss nmos_lvt l=20n nfin=2        $ 2 fins per 10 fF
Ctn0 f_n cbn0 {10.8f*cscale}
Ntswn0 cbn0 t0 vss vss nmos_lvt l=20n nfin=2
Ctp1 f_p cbp1 {21.6f*cscale}
Ntswp1 cbp1 t1 vss vss nmos_lvt l=20n nfin=4
Ctn1 f_n cbn1 {21.6f*cscale}
Ntswn1 cbn1 t1 vss vss nmos_lvt l=20n nfin=4
Ctp2 f_p cbp2 {43.2f*cscale}
Ntswp2 cbp2 t2 vss vss nmos_lvt l=20n nfin=8
Ctn2 f_n cbn2 {43.2f*cscale}
Ntswn2 cbn2 t2 vss vss nmos_lvt l=20n nfin=8
Ctp3 f_p cbp3 {86.4f*cscale}
Ntswp3 cbp3 t3 vss vss nmos_lvt l=20n nfin=16
Ctn3 f_n cbn3 {86.4f*cscale}
Ntswn3 cbn3 t3 vss vss nmos_lvt l=20n nfin=16

* Degenerated Gm pair
* A positive dvt raises sum_p - sum_n, as a positive summer input would. A positive
* delvtrand lowers the threshold in these models, so Ngmn takes +dvt/2. At tt and full
* weight, dvt = 10 mV moved sum_p - sum_n by +3.3 mV in an op run.
Ngmp sum_p f_p sp vss nmos_lvt l=20n nfin=144 delvtrand={-dvt/2}       $ 4.4 uA/fin at full weight, gm/ID 15
Ngmn sum_n f_n sn vss nmos_lvt l=20n nfin=144 delvtrand={dvt/2}

* Degeneration switched with the weight
* Each weight bit adds its own conductance between sp and sn, so tail current times
* degeneration stays at 0.23 V and the pair keeps the same linear range at every weight.
* With a fixed resistor a low weight clipped the filter swing into a delayed step.
* Each switch sits between the halves of its resistor and scales with it, so the ratio holds.
Rdp0 sp dg0a {11.34k*rscale}                        $ 22.7 kohm, 360 ohm times 63
Ndg0 dg0a w0 dg0b vss nmos_lvt l=20n nfin=1         $ fins binary like the resistors
Rdn0 dg0b sn {11.34k*rscale}
Rdp1 sp dg1a {5.67k*rscale}
Ndg1 dg1a w1 dg1b vss nmos_lvt l=20n nfin=2
Rdn1 dg1b sn {5.67k*rscale}
Rdp2 sp dg2a {2.835k*rscale}
Ndg2 dg2a w2 dg2b vss nmos_lvt l=20n nfin=4
Rdn2 dg2b sn {2.835k*rscale}
Rdp3 sp dg3a {1.4175k*rscale}
Ndg3 dg3a w3 dg3b vss nmos_lvt l=20n nfin=8
Rdn3 dg3b sn {1.4175k*rscale}
Rdp4 sp dg4a {708.75*rscale}
Ndg4 dg4a w4 dg4b vss nmos_lvt l=20n nfin=16
Rdn4 dg4b sn {708.75*rscale}
Rdp5 sp dg5a {354.375*rscale}
Ndg5 dg5a w5 dg5b vss nmos_lvt l=20n nfin=32
Rdn5 dg5b sn {354.375*rscale}

* Weight bits
* Each side has its own binary tail. A clear bit dumps each side's current straight into that
* side's load. The dump devices are narrower than the tails so that the tail drain sits near
* 0.22 V in both paths, because channel-length modulation would otherwise move the summer
* common mode with the weight.

* Bit 0, 10 uA a side
Nwinv_n0 wb0 w0 vss vss nmos_lvt l=20n nfin=1       $ static
Nwinv_p0 wb0 w0 vdd vdd pmos_lvt l=20n nfin=1
Ntailp0 tp0 vbn vss vss nmos_lvt l=20n nfin=1       $ 10 uA/fin from vbn
Nselp0 sp w0 tp0 vss nmos_lvt l=20n nfin=2          $ twice the tail, 0.035 V drop
Ndumpp0 sum_p wb0 tp0 vss nmos_lvt l=20n nfin=1     $ 18 uA/fin, Vgs 0.47 V
Ntailn0 tn0 vbn vss vss nmos_lvt l=20n nfin=1
Nseln0 sn w0 tn0 vss nmos_lvt l=20n nfin=2
Ndumpn0 sum_n wb0 tn0 vss nmos_lvt l=20n nfin=1

* Bit 1, 20 uA a side
Nwinv_n1 wb1 w1 vss vss nmos_lvt l=20n nfin=1
Nwinv_p1 wb1 w1 vdd vdd pmos_lvt l=20n nfin=1
Ntailp1 tp1 vbn vss vss nmos_lvt l=20n nfin=2
Nselp1 sp w1 tp1 vss nmos_lvt l=20n nfin=4
Ndumpp1 sum_p wb1 tp1 vss nmos_lvt l=20n nfin=1
Ntailn1 tn1 vbn vss vss nmos_lvt l=20n nfin=2
Nseln1 sn w1 tn1 vss nmos_lvt l=20n nfin=4
Ndumpn1 sum_n wb1 tn1 vss nmos_lvt l=20n nfin=1

* Bit 2, 40 uA a side
Nwinv_n2 wb2 w2 vss vss nmos_lvt l=20n nfin=1
Nwinv_p2 wb2 w2 vdd vdd pmos_lvt l=20n nfin=1
Ntailp2 tp2 vbn vss vss nmos_lvt l=20n nfin=4
Nselp2 sp w2 tp2 vss nmos_lvt l=20n nfin=8
Ndumpp2 sum_p wb2 tp2 vss nmos_lvt l=20n nfin=3
Ntailn2 tn2 vbn vss vss nmos_lvt l=20n nfin=4
Nseln2 sn w2 tn2 vss nmos_lvt l=20n nfin=8
Ndumpn2 sum_n wb2 tn2 vss nmos_lvt l=20n nfin=3

* Bit 3, 80 uA a side
Nwinv_n3 wb3 w3 vss vss nmos_lvt l=20n nfin=1
Nwinv_p3 wb3 w3 vdd vdd pmos_lvt l=20n nfin=1
Ntailp3 tp3 vbn vss vss nmos_lvt l=20n nfin=8
Nselp3 sp w3 tp3 vss nmos_lvt l=20n nfin=16
Ndumpp3 sum_p wb3 tp3 vss nmos_lvt l=20n nfin=4
Ntailn3 tn3 vbn vss vss nmos_lvt l=20n nfin=8
Nseln3 sn w3 tn3 vss nmos_lvt l=20n nfin=16
Ndumpn3 sum_n wb3 tn3 vss nmos_lvt l=20n nfin=4

* Bit 4, 160 uA a side
Nwinv_n4 wb4 w4 vss vss nmos_lvt l=20n nfin=1
Nwinv_p4 wb4 w4 vdd vdd pmos_lvt l=20n nfin=1
Ntailp4 tp4 vbn vss vss nmos_lvt l=20n nfin=16
Nselp4 sp w4 tp4 vss nmos_lvt l=20n nfin=32
Ndumpp4 sum_p wb4 tp4 vss nmos_lvt l=20n nfin=9
Ntailn4 tn4 vbn vss vss nmos_lvt l=20n nfin=16
Nseln4 sn w4 tn4 vss nmos_lvt l=20n nfin=32
Ndumpn4 sum_n wb4 tn4 vss nmos_lvt l=20n nfin=9

* Bit 5, 320 uA a side
Nwinv_n5 wb5 w5 vss vss nmos_lvt l=20n nfin=1
Nwinv_p5 wb5 w5 vdd vdd pmos_lvt l=20n nfin=1
Ntailp5 tp5 vbn vss vss nmos_lvt l=20n nfin=32
Nselp5 sp w5 tp5 vss nmos_lvt l=20n nfin=64
Ndumpp5 sum_p wb5 tp5 vss nmos_lvt l=20n nfin=18
Ntailn5 tn5 vbn vss vss nmos_lvt l=20n nfin=32
Nseln5 sn w5 tn5 vss nmos_lvt l=20n nfin=64
Ndumpn5 sum_n wb5 tn5 vss nmos_lvt l=20n nfin=18

* Wire load
Cw_sgnb sgnb vss {0.15f*cscale}
Cw_holdb holdb vss {0.15f*cscale}
Cw_seld seld vss {0.15f*cscale}
Cw_seld_m seld_m vss {0.15f*cscale}
Cw_selx selx vss {0.15f*cscale}
Cw_selx_m selx_m vss {0.15f*cscale}
Cw_seldb seldb vss {0.15f*cscale}
Cw_selxb selxb vss {0.15f*cscale}
Cw_gp gp vss {0.15f*cscale}
Cw_gn gn vss {0.15f*cscale}
Cw_ft ft vss {0.15f*cscale}
Cw_f_p f_p vss {0.15f*cscale}
Cw_f_n f_n vss {0.15f*cscale}
Cw_sp sp vss {0.15f*cscale}
Cw_sn sn vss {0.15f*cscale}
Cw_dg0a dg0a vss {0.15f*cscale}
Cw_dg0b dg0b vss {0.15f*cscale}
Cw_dg1a dg1a vss {0.15f*cscale}
Cw_dg1b dg1b vss {0.15f*cscale}
Cw_dg2a dg2a vss {0.15f*cscale}
Cw_dg2b dg2b vss {0.15f*cscale}
Cw_dg3a dg3a vss {0.15f*cscale}
Cw_dg3b dg3b vss {0.15f*cscale}
Cw_dg4a dg4a vss {0.15f*cscale}
Cw_dg4b dg4b vss {0.15f*cscale}
Cw_dg5a dg5a vss {0.15f*cscale}
Cw_dg5b dg5b vss {0.15f*cscale}
Cw_cbp0 cbp0 vss {0.15f*cscale}
Cw_cbp1 cbp1 vss {0.15f*cscale}
Cw_cbp2 cbp2 vss {0.15f*cscale}
Cw_cbp3 cbp3 vss {0.15f*cscale}
Cw_cbn0 cbn0 vss {0.15f*cscale}
Cw_cbn1 cbn1 vss {0.15f*cscale}
Cw_cbn2 cbn2 vss {0.15f*cscale}
Cw_cbn3 cbn3 vss {0.15f*cscale}
Cw_wb0 wb0 vss {0.15f*cscale}
Cw_wb1 wb1 vss {0.15f*cscale}
Cw_wb2 wb2 vss {0.15f*cscale}
Cw_wb3 wb3 vss {0.15f*cscale}
Cw_wb4 wb4 vss {0.15f*cscale}
Cw_wb5 wb5 vss {0.15f*cscale}
Cw_tp0 tp0 vss {0.15f*cscale}
Cw_tp1 tp1 vss {0.15f*cscale}
Cw_tp2 tp2 vss {0.15f*cscale}
Cw_tp3 tp3 vss {0.15f*cscale}
Cw_tp4 tp4 vss {0.15f*cscale}
Cw_tp5 tp5 vss {0.15f*cscale}
Cw_tn0 tn0 vss {0.15f*cscale}
Cw_tn1 tn1 vss {0.15f*cscale}
Cw_tn2 tn2 vss {0.15f*cscale}
Cw_tn3 tn3 vss {0.15f*cscale}
Cw_tn4 tn4 vss {0.15f*cscale}
Cw_tn5 tn5 vss {0.15f*cscale}

.ends iir_tap
