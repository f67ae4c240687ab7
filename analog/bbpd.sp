* Bang-bang phase detector

.subckt bbpd qe qx qo qy ck0 ck90 ck180 ck270 up0 dn0 up1 dn1 en vdd vss

* Static master-slave flop, rising edge of ck
* The complement comes from the opposite clock phase, so no local inverter skews the pair.
* 1-fin devices with a 2-fin output driver give 13 ps clock to q at tt and 16 ps at ss_cold.
.subckt pd_flop d ck ckb q qb en enb vdd vss
Nmtn d ckb m vss nmos_lvt l=20n nfin=1                 $ master passes while ck is low
Nmtp d ck m vdd pmos_lvt l=20n nfin=1
Nmin mb m vss vss nmos_lvt l=20n nfin=1
Nmip mb m vdd vdd pmos_lvt l=20n nfin=1
Nmrn mr mb mrx vss nmos_lvt l=20n nfin=1                $ master keeper is a NAND with en, m = 1 while en is low
Nmrne mrx en vss vss nmos_lvt l=20n nfin=1
Nmrp mr mb vdd vdd pmos_lvt l=20n nfin=1
Nmrpe mr en vdd vdd pmos_lvt l=20n nfin=1
Nmfn mr ck m vss nmos_lvt l=20n nfin=1                 $ master holds while ck is high
Nmfp mr ckb m vdd pmos_lvt l=20n nfin=1
Nstn mb ck s vss nmos_lvt l=20n nfin=1                 $ slave passes while ck is high
Nstp mb ckb s vdd pmos_lvt l=20n nfin=1
Nqn q s vss vss nmos_lvt l=20n nfin=2                  $ 2 fins drive the next flop and wire
Nqp q s vdd vdd pmos_lvt l=20n nfin=2
Nqbn qb q vss vss nmos_lvt l=20n nfin=1                 $ slave keeper is a NOR with enb, s = 0 and q = 1 while en is low
Nqbne qb enb vss vss nmos_lvt l=20n nfin=1
Nqbp qb q qbx vdd pmos_lvt l=20n nfin=2                 $ 2-fin series pair rises like the 1-fin inverter into the vote gates
Nqbpe qbx enb vdd vdd pmos_lvt l=20n nfin=2
Nsfn qb ckb s vss nmos_lvt l=20n nfin=1                $ slave holds while ck is low
Nsfp qb ck s vdd pmos_lvt l=20n nfin=1
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mr mr vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_mrx mrx vss {0.15f*cscale}
Cw_qbx qbx vss {0.15f*cscale}
.ends pd_flop

* Four-input NAND, first input nearest the output
.subckt pd_nand4 a b c d y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Npc y c vdd vdd pmos_lvt l=20n nfin=1
Npd y d vdd vdd pmos_lvt l=20n nfin=1
Nna y a s1 vss nmos_lvt l=20n nfin=1                   $ 1-fin gates settle 52 ps after ck90 at ss_cold, of 187 ps
Nnb s1 b s2 vss nmos_lvt l=20n nfin=1
Nnc s2 c s3 vss nmos_lvt l=20n nfin=1
Nnd s3 d vss vss nmos_lvt l=20n nfin=1
Cw_s1 s1 vss {0.15f*cscale}
Cw_s2 s2 vss {0.15f*cscale}
Cw_s3 s3 vss {0.15f*cscale}
.ends pd_nand4

* Two-input NAND
.subckt pd_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=1
Npb y b vdd vdd pmos_lvt l=20n nfin=1
Nna y a s1 vss nmos_lvt l=20n nfin=1
Nnb s1 b vss vss nmos_lvt l=20n nfin=1
Cw_s1 s1 vss {0.15f*cscale}
.ends pd_nand2

* invert en for the flop keepers
Nenb enb en vss vss nmos_lvt l=20n nfin=1                  $ static, 12 keeper gates
Npenb enb en vdd vdd pmos_lvt l=20n nfin=1

* retime each sample mid-window
Xfea qe ck270 ck90 ea eab en enb vdd vss pd_flop
Xfx qx ck0 ck180 x xb en enb vdd vss pd_flop
Xfo qo ck90 ck270 o ob en enb vdd vss pd_flop
Xfy qy ck180 ck0 y yb en enb vdd vss pd_flop

* move even data to ck90
* A direct step from ck270 to ck0 would leave only 62.5 ps minus clock to q for set-up.
Xfeb ea ck90 ck270 e eb en enb vdd vss pd_flop

* hold the previous bits on ck0
Xfod o ck0 ck180 od odb en enb vdd vss pd_flop
Xfed e ck0 ck180 ed edb en enb vdd vss pd_flop
Xfyd y ck0 ck180 yd ydb en enb vdd vss pd_flop

* Both votes need d[n-1] = d[n], so the DT tap's feedback is the same on both sides of the edge.

* vote 0 on d[2m-1], d[2m], edge, d[2m+1], late when the edge sample equals the new bit
Xgu0a od e xb ob u0a vdd vss pd_nand4
Xgu0b odb eb x o u0b vdd vss pd_nand4
Xgu0 u0a u0b u0 vdd vss pd_nand2

* vote 0 on d[2m-1], d[2m], edge, d[2m+1], early when the edge sample equals the old bit
Xgd0a od e x ob d0a vdd vss pd_nand4
Xgd0b odb eb xb o d0b vdd vss pd_nand4
Xgd0 d0a d0b d0 vdd vss pd_nand2

* vote 1 on d[2m], d[2m+1], edge, d[2m+2], late when the edge sample equals the new bit
Xgu1a ed od ydb eb u1a vdd vss pd_nand4
Xgu1b edb odb yd e u1b vdd vss pd_nand4
Xgu1 u1a u1b u1 vdd vss pd_nand2

* vote 1 on d[2m], d[2m+1], edge, d[2m+2], early when the edge sample equals the old bit
Xgd1a ed od yd eb d1a vdd vss pd_nand4
Xgd1b edb odb ydb e d1b vdd vss pd_nand4
Xgd1 d1a d1b d1 vdd vss pd_nand2

* load the vote gate outputs
* Three of the four inputs of a vote gate come from ck0 flops and can fall together. The bare
* output then rose in 1.4 ps at ff_cold, and the lane lost its time step on such an edge of d1b
* at 2.30 ns. 0.15 fF is the least load tried that lets the lane run through at ff_cold. It
* slows that edge only to 1.7 ps (gate alone), so it works on the step sequence more than on the
* edge rate, and it costs the 4-high pull-down.
Cl_u0a u0a vss {0.15f*cscale}
Cl_u0b u0b vss {0.15f*cscale}
Cl_d0a d0a vss {0.15f*cscale}
Cl_d0b d0b vss {0.15f*cscale}
Cl_u1a u1a vss {0.15f*cscale}
Cl_u1b u1b vss {0.15f*cscale}
Cl_d1a d1a vss {0.15f*cscale}
Cl_d1b d1b vss {0.15f*cscale}

* register the votes on ck0, one period a vote
Xfup0 u0 ck0 ck180 up0 upb0 en enb vdd vss pd_flop
Xfdn0 d0 ck0 ck180 dn0 dnb0 en enb vdd vss pd_flop
Xfup1 u1 ck0 ck180 up1 upb1 en enb vdd vss pd_flop
Xfdn1 d1 ck0 ck180 dn1 dnb1 en enb vdd vss pd_flop

* add wire load
Cw_ea ea vss {0.15f*cscale}
Cw_eab eab vss {0.15f*cscale}
Cw_x x vss {0.15f*cscale}
Cw_xb xb vss {0.15f*cscale}
Cw_o o vss {0.15f*cscale}
Cw_ob ob vss {0.15f*cscale}
Cw_y y vss {0.15f*cscale}
Cw_yb yb vss {0.15f*cscale}
Cw_e e vss {0.15f*cscale}
Cw_eb eb vss {0.15f*cscale}
Cw_od od vss {0.15f*cscale}
Cw_odb odb vss {0.15f*cscale}
Cw_ed ed vss {0.15f*cscale}
Cw_edb edb vss {0.15f*cscale}
Cw_yd yd vss {0.15f*cscale}
Cw_ydb ydb vss {0.15f*cscale}
Cw_u0a u0a vss {0.15f*cscale}
Cw_u0b u0b vss {0.15f*cscale}
Cw_u0 u0 vss {0.15f*cscale}
Cw_d0a d0a vss {0.15f*cscale}
Cw_d0b d0b vss {0.15f*cscale}
Cw_d0 d0 vss {0.15f*cscale}
Cw_u1a u1a vss {0.15f*cscale}
Cw_u1b u1b vss {0.15f*cscale}
Cw_u1 u1 vss {0.15f*cscale}
Cw_d1a d1a vss {0.15f*cscale}
Cw_d1b d1b vss {0.15f*cscale}
Cw_d1 d1 vss {0.15f*cscale}
Cw_upb0 upb0 vss {0.15f*cscale}
Cw_dnb0 dnb0 vss {0.15f*cscale}
Cw_upb1 upb1 vss {0.15f*cscale}
Cw_dnb1 dnb1 vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}

.ends bbpd
