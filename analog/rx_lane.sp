* RX lane top

.subckt rx_lane pad_p pad_n iref refclk
+ cal chg en gear iir_hold
+ dw0 dw1 dw2 dw3 dw4 dw5 dsgn
+ iw0 iw1 iw2 iw3 iw4 iw5 isgn it0 it1 it2 it3
+ et0 et1 et2 et3 et4 et5 ot0 ot1 ot2 ot3 ot4 ot5
+ xt0 xt1 xt2 xt3 xt4 xt5 yt0 yt1 yt2 yt3 yt4 yt5
+ h0 h1 h2 h3 h4 h5 h6
+ b0 b1 b2 b3 b4 f0 f1 f2 f3 f4 f5 f6 f7
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq clk1g clk500
+ vdd vss
+ params: dvt_xctle=0 dvt_xsum=0 dvt_xdt=0 dvt_xiir=0 dvt_xse=0 dvt_xso=0 dvt_xsx=0 dvt_xsy=0 dvt_xerr=0 wfb=2

* bias
Xbias iref vbn vbc vdd vss bias

* front end
Xterm pad_p pad_n in_p in_n vcm cal chg vbn vdd vss rx_term
Xctle in_p in_n ctle_p ctle_n vbn vdd vss ctle dvt={dvt_xctle}

* summer and first post-cursor taps
Xsum ctle_p ctle_n sum_p sum_n vbn vdd vss summer dvt={dvt_xsum} wfb={wfb}
Xdt d db dw0 dw1 dw2 dw3 dw4 dw5 dsgn sum_p sum_n vbn vdd vss dt_tap dvt={dvt_xdt} wfb={wfb}
Xiir d db iw0 iw1 iw2 iw3 iw4 iw5 isgn it0 it1 it2 it3 iir_hold sum_p sum_n vbn vdd vss iir_tap dvt={dvt_xiir}

* data and edge slicers
Xse sum_p sum_n ck0 rze_p rze_n qe qeb et0 et1 et2 et3 et4 et5 en vdd vss slicer dvt={dvt_xse}
Xsx sum_p sum_n ck90 rzx_p rzx_n qx qxb xt0 xt1 xt2 xt3 xt4 xt5 en vdd vss slicer dvt={dvt_xsx}
Xso sum_p sum_n ck180 rzo_p rzo_n qo qob ot0 ot1 ot2 ot3 ot4 ot5 en vdd vss slicer dvt={dvt_xso}
Xsy sum_p sum_n ck270 rzy_p rzy_n qy qyb yt0 yt1 yt2 yt3 yt4 yt5 en vdd vss slicer dvt={dvt_xsy}
Xerr sum_p sum_n ck_err qerr h0 h1 h2 h3 h4 h5 h6 en vdd vss err_slicer dvt={dvt_xerr}
Xsel rze_p rze_n rzo_p rzo_n d db en vdd vss dfe_sel

* clock generation
Xvco en b0 b1 b2 b3 b4 ifine iprop ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbc vdd vss vco
Xdac f0 f1 f2 f3 f4 f5 f6 f7 vbc ifine vdd vss idac
Xbuf ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 en_err ck0 ck90 ck180 ck270 ck_err en vdd vss clkbuf
Xdiv ck0 clk1g clk500 en_err en vdd vss clkdiv

* clock recovery
Xpd qe qx qo qy ck0 ck90 ck180 ck270 up0 dn0 up1 dn1 en vdd vss bbpd
Xcp up0 dn0 up1 dn1 gear vbc iprop vdd vss cp

* demultiplexer
Xdmx qe qx qo qy qerr ck0 ck90 ck180 ck270 clk1g
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 dout12 dout13 dout14 dout15 errq en vdd vss demux

* add wire load on every joining net
* The joining nets of the summer and the DT feedback loop (sum_p, sum_n, the data slicers'
* rz outputs, d and db) carry wfb times 0.15 fF, 0.30 fF in the product: they run the
* length of the slicer row and back to the tap, so the pre-layout estimate doubles their
* load. A bench may pass wfb = 1 or 3 to scan the estimate.
Cw_vbn vbn vss {0.15f*cscale}
Cw_vbc vbc vss {0.15f*cscale}
Cw_in_p in_p vss {0.15f*cscale}
Cw_in_n in_n vss {0.15f*cscale}
Cw_vcm vcm vss {0.15f*cscale}
Cw_ctle_p ctle_p vss {0.15f*cscale}
Cw_ctle_n ctle_n vss {0.15f*cscale}
Cw_sum_p sum_p vss {0.15f*cscale*wfb}
Cw_sum_n sum_n vss {0.15f*cscale*wfb}
Cw_d d vss {0.15f*cscale*wfb}
Cw_db db vss {0.15f*cscale*wfb}
Cw_rze_p rze_p vss {0.15f*cscale*wfb}
Cw_rze_n rze_n vss {0.15f*cscale*wfb}
Cw_rzo_p rzo_p vss {0.15f*cscale*wfb}
Cw_rzo_n rzo_n vss {0.15f*cscale*wfb}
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

* add wire load on every port
Cw_pad_p pad_p vss {0.15f*cscale}
Cw_pad_n pad_n vss {0.15f*cscale}
Cw_iref iref vss {0.15f*cscale}
Cw_cal cal vss {0.15f*cscale}
Cw_chg chg vss {0.15f*cscale}
Cw_en en vss {0.15f*cscale}
Cw_gear gear vss {0.15f*cscale}
Cw_iir_hold iir_hold vss {0.15f*cscale}
Cw_dw0 dw0 vss {0.15f*cscale}
Cw_dw1 dw1 vss {0.15f*cscale}
Cw_dw2 dw2 vss {0.15f*cscale}
Cw_dw3 dw3 vss {0.15f*cscale}
Cw_dw4 dw4 vss {0.15f*cscale}
Cw_dw5 dw5 vss {0.15f*cscale}
Cw_dsgn dsgn vss {0.15f*cscale}
Cw_iw0 iw0 vss {0.15f*cscale}
Cw_iw1 iw1 vss {0.15f*cscale}
Cw_iw2 iw2 vss {0.15f*cscale}
Cw_iw3 iw3 vss {0.15f*cscale}
Cw_iw4 iw4 vss {0.15f*cscale}
Cw_iw5 iw5 vss {0.15f*cscale}
Cw_isgn isgn vss {0.15f*cscale}
Cw_it0 it0 vss {0.15f*cscale}
Cw_it1 it1 vss {0.15f*cscale}
Cw_it2 it2 vss {0.15f*cscale}
Cw_it3 it3 vss {0.15f*cscale}
Cw_et0 et0 vss {0.15f*cscale}
Cw_et1 et1 vss {0.15f*cscale}
Cw_et2 et2 vss {0.15f*cscale}
Cw_et3 et3 vss {0.15f*cscale}
Cw_et4 et4 vss {0.15f*cscale}
Cw_et5 et5 vss {0.15f*cscale}
Cw_xt0 xt0 vss {0.15f*cscale}
Cw_xt1 xt1 vss {0.15f*cscale}
Cw_xt2 xt2 vss {0.15f*cscale}
Cw_xt3 xt3 vss {0.15f*cscale}
Cw_xt4 xt4 vss {0.15f*cscale}
Cw_xt5 xt5 vss {0.15f*cscale}
Cw_ot0 ot0 vss {0.15f*cscale}
Cw_ot1 ot1 vss {0.15f*cscale}
Cw_ot2 ot2 vss {0.15f*cscale}
Cw_ot3 ot3 vss {0.15f*cscale}
Cw_ot4 ot4 vss {0.15f*cscale}
Cw_ot5 ot5 vss {0.15f*cscale}
Cw_yt0 yt0 vss {0.15f*cscale}
Cw_yt1 yt1 vss {0.15f*cscale}
Cw_yt2 yt2 vss {0.15f*cscale}
Cw_yt3 yt3 vss {0.15f*cscale}
Cw_yt4 yt4 vss {0.15f*cscale}
Cw_yt5 yt5 vss {0.15f*cscale}
Cw_h0 h0 vss {0.15f*cscale}
Cw_h1 h1 vss {0.15f*cscale}
Cw_h2 h2 vss {0.15f*cscale}
Cw_h3 h3 vss {0.15f*cscale}
Cw_h4 h4 vss {0.15f*cscale}
Cw_h5 h5 vss {0.15f*cscale}
Cw_h6 h6 vss {0.15f*cscale}
Cw_b0 b0 vss {0.15f*cscale}
Cw_b1 b1 vss {0.15f*cscale}
Cw_b2 b2 vss {0.15f*cscale}
Cw_b3 b3 vss {0.15f*cscale}
Cw_b4 b4 vss {0.15f*cscale}
Cw_f0 f0 vss {0.15f*cscale}
Cw_f1 f1 vss {0.15f*cscale}
Cw_f2 f2 vss {0.15f*cscale}
Cw_f3 f3 vss {0.15f*cscale}
Cw_f4 f4 vss {0.15f*cscale}
Cw_f5 f5 vss {0.15f*cscale}
Cw_f6 f6 vss {0.15f*cscale}
Cw_f7 f7 vss {0.15f*cscale}
Cw_dout0 dout0 vss {0.15f*cscale}
Cw_dout1 dout1 vss {0.15f*cscale}
Cw_dout2 dout2 vss {0.15f*cscale}
Cw_dout3 dout3 vss {0.15f*cscale}
Cw_dout4 dout4 vss {0.15f*cscale}
Cw_dout5 dout5 vss {0.15f*cscale}
Cw_dout6 dout6 vss {0.15f*cscale}
Cw_dout7 dout7 vss {0.15f*cscale}
Cw_dout8 dout8 vss {0.15f*cscale}
Cw_dout9 dout9 vss {0.15f*cscale}
Cw_dout10 dout10 vss {0.15f*cscale}
Cw_dout11 dout11 vss {0.15f*cscale}
Cw_dout12 dout12 vss {0.15f*cscale}
Cw_dout13 dout13 vss {0.15f*cscale}
Cw_dout14 dout14 vss {0.15f*cscale}
Cw_dout15 dout15 vss {0.15f*cscale}
Cw_errq errq vss {0.15f*cscale}
Cw_clk500 clk500 vss {0.15f*cscale}
.ends rx_lane
