* Clock divider and error-clock enable

.subckt clkdiv ck0 clk1g clk500 en_err en vdd vss

* buffer both clock phases
Nninb ckb ck0 vss vss nmos_lvt l=20n nfin=1             $ small, ck0 also clocks the slicers
Npinb ckb ck0 vdd vdd pmos_lvt l=20n nfin=2
Nninp ckp ckb vss vss nmos_lvt l=20n nfin=2
Npinp ckp ckb vdd vdd pmos_lvt l=20n nfin=3

* count ck0 in a two-stage Johnson counter
* Static master-slave flip-flops are used because the dynamic TSPC nodes float at DC.
* Every state of the counter is in its cycle, so it starts from any state. While en is low,
* qa, qbn and every master keeper output are NANDs forced high, so the divider has one DC state.
Npama tamp qb vdd vdd pmos_lvt l=20n nfin=2             $ ck0 to clk1g 55 ps at tt
Npamb mba ckp tamp vdd pmos_lvt l=20n nfin=2
Nnamb mba ckb tamn vss nmos_lvt l=20n nfin=2
Nnama tamn qb vss vss nmos_lvt l=20n nfin=2
Npaka takp ma vdd vdd pmos_lvt l=20n nfin=1             $ feedback at minimum size
Npakb mba ckb takp vdd pmos_lvt l=20n nfin=1
Nnakb mba ckp takn vss nmos_lvt l=20n nfin=1
Nnaka takn ma vss vss nmos_lvt l=20n nfin=1
Npasa tasp mba vdd vdd pmos_lvt l=20n nfin=2
Npasb sa ckb tasp vdd pmos_lvt l=20n nfin=2
Nnasb sa ckp tasn vss nmos_lvt l=20n nfin=2
Nnasa tasn mba vss vss nmos_lvt l=20n nfin=2
Npala talp qa vdd vdd pmos_lvt l=20n nfin=1
Npalb sa ckp talp vdd pmos_lvt l=20n nfin=1
Nnalb sa ckb taln vss nmos_lvt l=20n nfin=1
Nnala taln qa vss vss nmos_lvt l=20n nfin=1
Nnam ma mba xma vss nmos_lvt l=20n nfin=1
Nname xma en vss vss nmos_lvt l=20n nfin=1
Npam ma mba vdd vdd pmos_lvt l=20n nfin=1
Npame ma en vdd vdd pmos_lvt l=20n nfin=1
Nnas qa sa xqa vss nmos_lvt l=20n nfin=2
Nnase xqa en vss vss nmos_lvt l=20n nfin=2
Npas qa sa vdd vdd pmos_lvt l=20n nfin=2
Npase qa en vdd vdd pmos_lvt l=20n nfin=1
Npbma tbmp qa vdd vdd pmos_lvt l=20n nfin=2
Npbmb mbb ckp tbmp vdd pmos_lvt l=20n nfin=2
Nnbmb mbb ckb tbmn vss nmos_lvt l=20n nfin=2
Nnbma tbmn qa vss vss nmos_lvt l=20n nfin=2
Npbka tbkp mb vdd vdd pmos_lvt l=20n nfin=1
Npbkb mbb ckb tbkp vdd pmos_lvt l=20n nfin=1
Nnbkb mbb ckp tbkn vss nmos_lvt l=20n nfin=1
Nnbka tbkn mb vss vss nmos_lvt l=20n nfin=1
Npbsa tbsp mbb vdd vdd pmos_lvt l=20n nfin=2
Npbsb sb ckb tbsp vdd pmos_lvt l=20n nfin=2
Nnbsb sb ckp tbsn vss nmos_lvt l=20n nfin=2
Nnbsa tbsn mbb vss vss nmos_lvt l=20n nfin=2
Npbla tblp qbn vdd vdd pmos_lvt l=20n nfin=1
Npblb sb ckp tblp vdd pmos_lvt l=20n nfin=1
Nnblb sb ckb tbln vss nmos_lvt l=20n nfin=1
Nnbla tbln qbn vss vss nmos_lvt l=20n nfin=1
Nnbm mb mbb xmb vss nmos_lvt l=20n nfin=1
Nnbme xmb en vss vss nmos_lvt l=20n nfin=1
Npbm mb mbb vdd vdd pmos_lvt l=20n nfin=1
Npbme mb en vdd vdd pmos_lvt l=20n nfin=1
Nnbs qbn sb xqbn vss nmos_lvt l=20n nfin=2
Nnbse xqbn en vss vss nmos_lvt l=20n nfin=2
Npbs qbn sb vdd vdd pmos_lvt l=20n nfin=2
Npbse qbn en vdd vdd pmos_lvt l=20n nfin=1
Nnqb qb qbn vss vss nmos_lvt l=20n nfin=2
Npqb qb qbn vdd vdd pmos_lvt l=20n nfin=2

* drive clk1g into the demux
Nng1 g1 qbn vss vss nmos_lvt l=20n nfin=2
Npg1 g1 qbn vdd vdd pmos_lvt l=20n nfin=3
Nng2 g2 g1 vss vss nmos_lvt l=20n nfin=3
Npg2 g2 g1 vdd vdd pmos_lvt l=20n nfin=4
Nng3 clk1g g2 vss vss nmos_lvt l=20n nfin=8             $ 8 ps rise into 17 flops at tt
Npg3 clk1g g2 vdd vdd pmos_lvt l=20n nfin=11

* toggle on clk1g for clk500
Npcma tcmp tq vdd vdd pmos_lvt l=20n nfin=1
Npcmb mbc g1 tcmp vdd pmos_lvt l=20n nfin=1
Nncmb mbc g2 tcmn vss nmos_lvt l=20n nfin=1
Nncma tcmn tq vss vss nmos_lvt l=20n nfin=1
Npcka tckp mc vdd vdd pmos_lvt l=20n nfin=1
Npckb mbc g2 tckp vdd pmos_lvt l=20n nfin=1
Nnckb mbc g1 tckn vss nmos_lvt l=20n nfin=1
Nncka tckn mc vss vss nmos_lvt l=20n nfin=1
Npcsa tcsp mbc vdd vdd pmos_lvt l=20n nfin=1
Npcsb sc g2 tcsp vdd pmos_lvt l=20n nfin=1
Nncsb sc g1 tcsn vss nmos_lvt l=20n nfin=1
Nncsa tcsn mbc vss vss nmos_lvt l=20n nfin=1
Npcla tclp tq vdd vdd pmos_lvt l=20n nfin=1
Npcle tclp en vdd vdd pmos_lvt l=20n nfin=1
Npclb sc g1 tclp vdd pmos_lvt l=20n nfin=1
Nnclb sc g2 tcln vss nmos_lvt l=20n nfin=1
Nncla tcln tq xcl vss nmos_lvt l=20n nfin=1
Nncle xcl en vss vss nmos_lvt l=20n nfin=1
Nncm mc mbc xmc vss nmos_lvt l=20n nfin=1
Nncme xmc en vss vss nmos_lvt l=20n nfin=1
Npcm mc mbc vdd vdd pmos_lvt l=20n nfin=1
Npcme mc en vdd vdd pmos_lvt l=20n nfin=1
Nncs tq sc vss vss nmos_lvt l=20n nfin=1
Npcs tq sc vdd vdd pmos_lvt l=20n nfin=1
Nnh1 h1 tq vss vss nmos_lvt l=20n nfin=1
Nph1 h1 tq vdd vdd pmos_lvt l=20n nfin=2
Nnh2 clk500 h1 vss vss nmos_lvt l=20n nfin=2
Nph2 clk500 h1 vdd vdd pmos_lvt l=20n nfin=3

* decode the cycle before qb rises
Npd1 en_n qa vdd vdd pmos_lvt l=20n nfin=2              $ qa high and qb low
Npd2 en_n qbn vdd vdd pmos_lvt l=20n nfin=2
Nnd1 en_n qa sd vss nmos_lvt l=20n nfin=2
Nnd2 sd qbn vss vss nmos_lvt l=20n nfin=2

* retime on the falling edge of ck0
* This keeps en_err stable while ck0 is high, so ck_err is never cut short. It changes about 60 ps after the falling edge.
Npema temp en_n vdd vdd pmos_lvt l=20n nfin=1
Npemb mbe ckb temp vdd pmos_lvt l=20n nfin=1
Nnemb mbe ckp temn vss nmos_lvt l=20n nfin=1
Nnema temn en_n vss vss nmos_lvt l=20n nfin=1
Npeka tekp me vdd vdd pmos_lvt l=20n nfin=1
Npekb mbe ckp tekp vdd pmos_lvt l=20n nfin=1
Nnekb mbe ckb tekn vss nmos_lvt l=20n nfin=1
Nneka tekn me vss vss nmos_lvt l=20n nfin=1
Npesa tesp mbe vdd vdd pmos_lvt l=20n nfin=1
Npesb se ckp tesp vdd pmos_lvt l=20n nfin=1
Nnesb se ckb tesn vss nmos_lvt l=20n nfin=1
Nnesa tesn mbe vss vss nmos_lvt l=20n nfin=1
Npela telp enr vdd vdd pmos_lvt l=20n nfin=1
Npele telp en vdd vdd pmos_lvt l=20n nfin=1
Npelb se ckb telp vdd pmos_lvt l=20n nfin=1
Nnelb se ckp teln vss nmos_lvt l=20n nfin=1
Nnela teln enr xel vss nmos_lvt l=20n nfin=1
Nnele xel en vss vss nmos_lvt l=20n nfin=1
Nnem me mbe xme vss nmos_lvt l=20n nfin=1
Nneme xme en vss vss nmos_lvt l=20n nfin=1
Npem me mbe vdd vdd pmos_lvt l=20n nfin=1
Npeme me en vdd vdd pmos_lvt l=20n nfin=1
Nnes enr se vss vss nmos_lvt l=20n nfin=1
Npes enr se vdd vdd pmos_lvt l=20n nfin=1
Nnk1 k1 enr vss vss nmos_lvt l=20n nfin=1
Npk1 k1 enr vdd vdd pmos_lvt l=20n nfin=2
Nnk2 en_err k1 vss vss nmos_lvt l=20n nfin=1            $ en_err drives one NAND input, and 2/3 fins gave a 3 ps edge that collapsed the lane's step at ff_cold
Npk2 en_err k1 vdd vdd pmos_lvt l=20n nfin=1

* add wire load
Cw_ckb ckb vss {0.15f*cscale}
Cw_ckp ckp vss {0.15f*cscale}
Cw_tamp tamp vss {0.15f*cscale}
Cw_tamn tamn vss {0.15f*cscale}
Cw_takp takp vss {0.15f*cscale}
Cw_takn takn vss {0.15f*cscale}
Cw_tasp tasp vss {0.15f*cscale}
Cw_tasn tasn vss {0.15f*cscale}
Cw_talp talp vss {0.15f*cscale}
Cw_taln taln vss {0.15f*cscale}
Cw_mba mba vss {0.15f*cscale}
Cw_ma ma vss {0.15f*cscale}
Cw_sa sa vss {0.15f*cscale}
Cw_qa qa vss {0.15f*cscale}
Cw_tbmp tbmp vss {0.15f*cscale}
Cw_tbmn tbmn vss {0.15f*cscale}
Cw_tbkp tbkp vss {0.15f*cscale}
Cw_tbkn tbkn vss {0.15f*cscale}
Cw_tbsp tbsp vss {0.15f*cscale}
Cw_tbsn tbsn vss {0.15f*cscale}
Cw_tblp tblp vss {0.15f*cscale}
Cw_tbln tbln vss {0.15f*cscale}
Cw_mbb mbb vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_sb sb vss {0.15f*cscale}
Cw_qbn qbn vss {0.15f*cscale}
Cw_qb qb vss {0.15f*cscale}
Cw_g1 g1 vss {0.15f*cscale}
Cw_g2 g2 vss {0.15f*cscale}
Cw_tcmp tcmp vss {0.15f*cscale}
Cw_tcmn tcmn vss {0.15f*cscale}
Cw_tckp tckp vss {0.15f*cscale}
Cw_tckn tckn vss {0.15f*cscale}
Cw_tcsp tcsp vss {0.15f*cscale}
Cw_tcsn tcsn vss {0.15f*cscale}
Cw_tclp tclp vss {0.15f*cscale}
Cw_tcln tcln vss {0.15f*cscale}
Cw_mbc mbc vss {0.15f*cscale}
Cw_mc mc vss {0.15f*cscale}
Cw_sc sc vss {0.15f*cscale}
Cw_tq tq vss {0.15f*cscale}
Cw_h1 h1 vss {0.15f*cscale}
Cw_en_n en_n vss {0.15f*cscale}
Cw_sd sd vss {0.15f*cscale}
Cw_temp temp vss {0.15f*cscale}
Cw_temn temn vss {0.15f*cscale}
Cw_tekp tekp vss {0.15f*cscale}
Cw_tekn tekn vss {0.15f*cscale}
Cw_tesp tesp vss {0.15f*cscale}
Cw_tesn tesn vss {0.15f*cscale}
Cw_telp telp vss {0.15f*cscale}
Cw_teln teln vss {0.15f*cscale}
Cw_mbe mbe vss {0.15f*cscale}
Cw_me me vss {0.15f*cscale}
Cw_se se vss {0.15f*cscale}
Cw_enr enr vss {0.15f*cscale}
Cw_k1 k1 vss {0.15f*cscale}
Cw_xma xma vss {0.15f*cscale}
Cw_xmb xmb vss {0.15f*cscale}
Cw_xmc xmc vss {0.15f*cscale}
Cw_xme xme vss {0.15f*cscale}
Cw_xqa xqa vss {0.15f*cscale}
Cw_xqbn xqbn vss {0.15f*cscale}
Cw_xcl xcl vss {0.15f*cscale}
Cw_xel xel vss {0.15f*cscale}

.ends clkdiv
