* The lane with an iir_hold port whose tap has its hold tied low

.subckt iir_tap d db sgn hold sum_p sum_n vdd vss params: dvt=0
.ends iir_tap

.subckt rx_lane pad_p pad_n iir_hold vdd vss
Xiir d db sgn vss sum_p sum_n vdd vss iir_tap dvt=0
.ends rx_lane
