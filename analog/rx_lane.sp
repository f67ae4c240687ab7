* RX lane top

.subckt rx_lane pad_p pad_n iref refclk
+ cal chg en gear
+ dw0 dw1 dw2 dw3 dw4 dw5 dsgn
+ iw0 iw1 iw2 iw3 iw4 iw5 isgn it0 it1 it2 it3
+ et0 et1 et2 et3 et4 et5 ot0 ot1 ot2 ot3 ot4 ot5
+ xt0 xt1 xt2 xt3 xt4 xt5 yt0 yt1 yt2 yt3 yt4 yt5
+ h0 h1 h2 h3 h4 h5 h6
+ b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq clk1g clk500
+ vdd vss

* bias
Xbias iref vbn vbc vdd vss bias

* front end
Xterm pad_p pad_n in_p in_n vcm cal chg vbn vdd vss rx_term
Xctle in_p in_n ctle_p ctle_n vbn vdd vss ctle

* summer and first post-cursor taps
Xsum ctle_p ctle_n sum_p sum_n vbn vdd vss summer
Xdt d db dw0 dw1 dw2 dw3 dw4 dw5 dsgn sum_p sum_n vbn vdd vss dt_tap
Xiir d db iw0 iw1 iw2 iw3 iw4 iw5 isgn it0 it1 it2 it3 sum_p sum_n vbn vdd vss iir_tap

* data and edge slicers
Xse sum_p sum_n ck0 rze_p rze_n qe qeb et0 et1 et2 et3 et4 et5 vdd vss slicer
Xsx sum_p sum_n ck90 rzx_p rzx_n qx qxb xt0 xt1 xt2 xt3 xt4 xt5 vdd vss slicer
Xso sum_p sum_n ck180 rzo_p rzo_n qo qob ot0 ot1 ot2 ot3 ot4 ot5 vdd vss slicer
Xsy sum_p sum_n ck270 rzy_p rzy_n qy qyb yt0 yt1 yt2 yt3 yt4 yt5 vdd vss slicer
Xerr sum_p sum_n ck_err qerr h0 h1 h2 h3 h4 h5 h6 vdd vss err_slicer
Xsel rze_p rze_n rzo_p rzo_n d db vdd vss dfe_sel

* clock generation
Xvco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vdd vss vco
Xdac f0 f1 f2 f3 f4 f5 f6 f7 vbc ifine vdd vss idac
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err vdd vss clkbuf
Xdiv ck0 clk1g clk500 en_err vdd vss clkdiv

* clock recovery
Xpd qe qx qo qy ck0 ck90 ck180 ck270 up0 dn0 up1 dn1 vdd vss bbpd
Xcp up0 dn0 up1 dn1 gear vbc iprop vdd vss cp

* demultiplexer
Xdmx qe qx qo qy qerr ck0 ck90 ck180 ck270 clk1g
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq vdd vss demux

* wire load on every joining net
Cw_vbn vbn vss {0.15f*cscale}
Cw_vbc vbc vss {0.15f*cscale}
Cw_in_p in_p vss {0.15f*cscale}
Cw_in_n in_n vss {0.15f*cscale}
Cw_vcm vcm vss {0.15f*cscale}
Cw_ctle_p ctle_p vss {0.15f*cscale}
Cw_ctle_n ctle_n vss {0.15f*cscale}
Cw_sum_p sum_p vss {0.15f*cscale}
Cw_sum_n sum_n vss {0.15f*cscale}
Cw_d d vss {0.15f*cscale}
Cw_db db vss {0.15f*cscale}
Cw_rze_p rze_p vss {0.15f*cscale}
Cw_rze_n rze_n vss {0.15f*cscale}
Cw_rzo_p rzo_p vss {0.15f*cscale}
Cw_rzo_n rzo_n vss {0.15f*cscale}
Cw_rzx_p rzx_p vss {0.15f*cscale}
Cw_rzx_n rzx_n vss {0.15f*cscale}
Cw_rzy_p rzy_p vss {0.15f*cscale}
Cw_rzy_n rzy_n vss {0.15f*cscale}
Cw_qe qe vss {0.15f*cscale}
Cw_qx qx vss {0.15f*cscale}
Cw_qo qo vss {0.15f*cscale}
Cw_qy qy vss {0.15f*cscale}
Cw_qeb qeb vss {0.15f*cscale}
Cw_qxb qxb vss {0.15f*cscale}
Cw_qob qob vss {0.15f*cscale}
Cw_qyb qyb vss {0.15f*cscale}
Cw_qerr qerr vss {0.15f*cscale}
Cw_ifine ifine vss {0.15f*cscale}
Cw_iprop iprop vss {0.15f*cscale}
Cw_ph0 ph0 vss {0.15f*cscale}
Cw_ph1 ph1 vss {0.15f*cscale}
Cw_ph2 ph2 vss {0.15f*cscale}
Cw_ph3 ph3 vss {0.15f*cscale}
Cw_ph4 ph4 vss {0.15f*cscale}
Cw_ph5 ph5 vss {0.15f*cscale}
Cw_ph6 ph6 vss {0.15f*cscale}
Cw_ph7 ph7 vss {0.15f*cscale}
Cw_ck0 ck0 vss {0.15f*cscale}
Cw_ck90 ck90 vss {0.15f*cscale}
Cw_ck180 ck180 vss {0.15f*cscale}
Cw_ck270 ck270 vss {0.15f*cscale}
Cw_ck_err ck_err vss {0.15f*cscale}
Cw_en_err en_err vss {0.15f*cscale}
Cw_up0 up0 vss {0.15f*cscale}
Cw_dn0 dn0 vss {0.15f*cscale}
Cw_up1 up1 vss {0.15f*cscale}
Cw_dn1 dn1 vss {0.15f*cscale}
Cw_clk1g clk1g vss {0.15f*cscale}
Cw_refclk refclk vss {0.15f*cscale}
.ends rx_lane
