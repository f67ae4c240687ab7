* The IIR tap without its hold port

.subckt iir_tap d db sgn t0 sum_p sum_n vdd vss params: dvt=0
.ends iir_tap

.subckt rx_lane pad_p pad_n iir_hold vdd vss
.ends rx_lane
