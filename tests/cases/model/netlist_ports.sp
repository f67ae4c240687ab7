* Port lists for the netlist reader

.SUBCKT Tap d db
+ w0 w1 HOLD
+ vdd vss params: dvt=0 wfb=2
Rload d vss 1k
.ends tap

.subckt lane in iir_hold
+ vdd vss wfb=2
Xtap in in a b c d vdd vss tap
.ends lane

.subckt iir_tap d db sgn sum_p sum_n vdd vss params: dvt=0
.ends iir_tap

.subckt rx_lane pad_p pad_n iir_hold vdd vss
.ends rx_lane
