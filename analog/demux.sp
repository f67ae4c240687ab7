* Sample demultiplexer 1:4

.subckt demux qe qx qo qy qerr ck0 ck90 ck180 ck270 clk1g
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq en vdd vss

* Static master-slave flop, rising edge of ck
* ckb comes from the flop's own inverter. A complement taken from the opposite VCO phase
* leaves both clocks high for tens of ps while the duty is above 50%, and the flop is then
* transparent. The local inverter overlaps ck and ckb for only 4 to 8 ps, less than the 10 ps
* clock to q at ff_cold, so the next bit cannot race through, and the pass devices fight their
* 1-fin keepers only that long.
* 1-fin devices with a 2-fin output driver give 13 to 16 ps clock to q at tt and 16 to 20 ps at ss_cold.
.subckt dmx_flop d ck q qb en enb vdd vss
Nckn ckb ck vss vss nmos_lvt l=20n nfin=1               $ 1 fin for 4 gates, ckb 5.5 ps after ck at tt, 6.9 ps at ss_cold
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=1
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
Nqbp qb q qbx vdd pmos_lvt l=20n nfin=1
Nqbpe qbx enb vdd vdd pmos_lvt l=20n nfin=1
Nsfn qb ckb s vss nmos_lvt l=20n nfin=1                $ slave holds while ck is low
Nsfp qb ck s vdd pmos_lvt l=20n nfin=1
Cw_ckb ckb vss {0.15f*cscale}
Cw_m m vss {0.15f*cscale}
Cw_mb mb vss {0.15f*cscale}
Cw_mr mr vss {0.15f*cscale}
Cw_s s vss {0.15f*cscale}
Cw_mrx mrx vss {0.15f*cscale}
Cw_qbx qbx vss {0.15f*cscale}
.ends dmx_flop

* invert en for the flop keepers
Nenb enb en vss vss nmos_lvt l=20n nfin=2                  $ static, 42 keeper gates
Npenb enb en vdd vdd pmos_lvt l=20n nfin=2

* retime each stream mid-window
Xfea qe ck270 ea eab en enb vdd vss dmx_flop
Xfxa qx ck0 xa xab en enb vdd vss dmx_flop
Xfoa qo ck90 oa oab en enb vdd vss dmx_flop
Xfra qerr ck270 ra rab en enb vdd vss dmx_flop

* move odd data to ck0 on the way to ck180
* A direct step from ck90 to ck180 would leave only 62.5 ps minus clock to q for set-up.
Xfob oa ck0 ob obb en enb vdd vss dmx_flop

* shift even data on ck180
Xfe0 ea ck180 e0 e0b en enb vdd vss dmx_flop
Xfe1 e0 ck180 e1 e1b en enb vdd vss dmx_flop
Xfe2 e1 ck180 e2 e2b en enb vdd vss dmx_flop
Xfe3 e2 ck180 e3 e3b en enb vdd vss dmx_flop
Xfe4 e3 ck180 e4 e4b en enb vdd vss dmx_flop

* shift first edge on ck180
Xfx0 xa ck180 x0 x0b en enb vdd vss dmx_flop
Xfx1 x0 ck180 x1 x1b en enb vdd vss dmx_flop
Xfx2 x1 ck180 x2 x2b en enb vdd vss dmx_flop
Xfx3 x2 ck180 x3 x3b en enb vdd vss dmx_flop
Xfx4 x3 ck180 x4 x4b en enb vdd vss dmx_flop

* shift odd data on ck180
* One stage shorter, because the odd bit arrives one ck180 cycle after the others.
Xfo0 ob ck180 o0 o0b en enb vdd vss dmx_flop
Xfo1 o0 ck180 o1 o1b en enb vdd vss dmx_flop
Xfo2 o1 ck180 o2 o2b en enb vdd vss dmx_flop
Xfo3 o2 ck180 o3 o3b en enb vdd vss dmx_flop

* shift second edge on ck180
Xfy0 qy ck180 y0 y0b en enb vdd vss dmx_flop
Xfy1 y0 ck180 y1 y1b en enb vdd vss dmx_flop
Xfy2 y1 ck180 y2 y2b en enb vdd vss dmx_flop
Xfy3 y2 ck180 y3 y3b en enb vdd vss dmx_flop
Xfy4 y3 ck180 y4 y4b en enb vdd vss dmx_flop

* move the error bit to ck180
Xfr0 ra ck180 r0 r0b en enb vdd vss dmx_flop

* load the word on clk1g, oldest bit in dout0
* The chains shift on ck180, about 140 ps after the ck0 edge that raises clk1g, so the load has
* about 80 ps of hold and 170 ps of set-up at tt. errq carries the error decision from that same
* ck0 edge one word later, so it pairs with the even bit in dout2.
Xfdout0 e4 clk1g dout0 dout0b en enb vdd vss dmx_flop
Xfdout1 e3 clk1g dout1 dout1b en enb vdd vss dmx_flop
Xfdout2 e2 clk1g dout2 dout2b en enb vdd vss dmx_flop
Xfdout3 e1 clk1g dout3 dout3b en enb vdd vss dmx_flop
Xfdout4 o3 clk1g dout4 dout4b en enb vdd vss dmx_flop
Xfdout5 o2 clk1g dout5 dout5b en enb vdd vss dmx_flop
Xfdout6 o1 clk1g dout6 dout6b en enb vdd vss dmx_flop
Xfdout7 o0 clk1g dout7 dout7b en enb vdd vss dmx_flop
Xfdout8 x4 clk1g dout8 dout8b en enb vdd vss dmx_flop
Xfdout9 x3 clk1g dout9 dout9b en enb vdd vss dmx_flop
Xfdout10 x2 clk1g dout10 dout10b en enb vdd vss dmx_flop
Xfdout11 x1 clk1g dout11 dout11b en enb vdd vss dmx_flop
Xfdout12 y4 clk1g dout12 dout12b en enb vdd vss dmx_flop
Xfdout13 y3 clk1g dout13 dout13b en enb vdd vss dmx_flop
Xfdout14 y2 clk1g dout14 dout14b en enb vdd vss dmx_flop
Xfdout15 y1 clk1g dout15 dout15b en enb vdd vss dmx_flop
Xferrq r0 clk1g errq errqb en enb vdd vss dmx_flop

* balance the clock loads
* Each flop loads only its own clock, 6 gate fins with its inverter. Gate fins on the clocks
* before and after the local inverters, without the dummies below:
*   ck0 88 to 12, ck180 88 to 120, ck90 12 to 6, ck270 12 to 12, clk1g 72 to 102.
* The dummies bring ck0 to 120 and ck90 to 12, so each opposite pair carries equal demux load
* again, as clkbuf expects. Inverters, not MOS capacitors, as in clkbuf.
Ndk0n dk0 ck0 vss vss nmos_lvt l=20n nfin=54              $ 108 fins, the 18 flops more on ck180
Ndk0p dk0 ck0 vdd vdd pmos_lvt l=20n nfin=54
Ndk90n dk90 ck90 vss vss nmos_lvt l=20n nfin=3            $ 6 fins, the one flop more on ck270
Ndk90p dk90 ck90 vdd vdd pmos_lvt l=20n nfin=3

* add wire load
Cw_dk0 dk0 vss {0.15f*cscale}
Cw_dk90 dk90 vss {0.15f*cscale}
Cw_ea ea vss {0.15f*cscale}
Cw_eab eab vss {0.15f*cscale}
Cw_xa xa vss {0.15f*cscale}
Cw_xab xab vss {0.15f*cscale}
Cw_oa oa vss {0.15f*cscale}
Cw_oab oab vss {0.15f*cscale}
Cw_ra ra vss {0.15f*cscale}
Cw_rab rab vss {0.15f*cscale}
Cw_ob ob vss {0.15f*cscale}
Cw_obb obb vss {0.15f*cscale}
Cw_e0 e0 vss {0.15f*cscale}
Cw_e0b e0b vss {0.15f*cscale}
Cw_e1 e1 vss {0.15f*cscale}
Cw_e1b e1b vss {0.15f*cscale}
Cw_e2 e2 vss {0.15f*cscale}
Cw_e2b e2b vss {0.15f*cscale}
Cw_e3 e3 vss {0.15f*cscale}
Cw_e3b e3b vss {0.15f*cscale}
Cw_e4 e4 vss {0.15f*cscale}
Cw_e4b e4b vss {0.15f*cscale}
Cw_x0 x0 vss {0.15f*cscale}
Cw_x0b x0b vss {0.15f*cscale}
Cw_x1 x1 vss {0.15f*cscale}
Cw_x1b x1b vss {0.15f*cscale}
Cw_x2 x2 vss {0.15f*cscale}
Cw_x2b x2b vss {0.15f*cscale}
Cw_x3 x3 vss {0.15f*cscale}
Cw_x3b x3b vss {0.15f*cscale}
Cw_x4 x4 vss {0.15f*cscale}
Cw_x4b x4b vss {0.15f*cscale}
Cw_o0 o0 vss {0.15f*cscale}
Cw_o0b o0b vss {0.15f*cscale}
Cw_o1 o1 vss {0.15f*cscale}
Cw_o1b o1b vss {0.15f*cscale}
Cw_o2 o2 vss {0.15f*cscale}
Cw_o2b o2b vss {0.15f*cscale}
Cw_o3 o3 vss {0.15f*cscale}
Cw_o3b o3b vss {0.15f*cscale}
Cw_y0 y0 vss {0.15f*cscale}
Cw_y0b y0b vss {0.15f*cscale}
Cw_y1 y1 vss {0.15f*cscale}
Cw_y1b y1b vss {0.15f*cscale}
Cw_y2 y2 vss {0.15f*cscale}
Cw_y2b y2b vss {0.15f*cscale}
Cw_y3 y3 vss {0.15f*cscale}
Cw_y3b y3b vss {0.15f*cscale}
Cw_y4 y4 vss {0.15f*cscale}
Cw_y4b y4b vss {0.15f*cscale}
Cw_r0 r0 vss {0.15f*cscale}
Cw_r0b r0b vss {0.15f*cscale}
Cw_enb enb vss {0.15f*cscale}
Cw_errqb errqb vss {0.15f*cscale}
Cw_dout0b dout0b vss {0.15f*cscale}
Cw_dout1b dout1b vss {0.15f*cscale}
Cw_dout2b dout2b vss {0.15f*cscale}
Cw_dout3b dout3b vss {0.15f*cscale}
Cw_dout4b dout4b vss {0.15f*cscale}
Cw_dout5b dout5b vss {0.15f*cscale}
Cw_dout6b dout6b vss {0.15f*cscale}
Cw_dout7b dout7b vss {0.15f*cscale}
Cw_dout8b dout8b vss {0.15f*cscale}
Cw_dout9b dout9b vss {0.15f*cscale}
Cw_dout10b dout10b vss {0.15f*cscale}
Cw_dout11b dout11b vss {0.15f*cscale}
Cw_dout12b dout12b vss {0.15f*cscale}
Cw_dout13b dout13b vss {0.15f*cscale}
Cw_dout14b dout14b vss {0.15f*cscale}
Cw_dout15b dout15b vss {0.15f*cscale}

.ends demux
