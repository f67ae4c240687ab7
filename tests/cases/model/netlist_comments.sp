* Inline comments that name the hold, which ngspice drops

.subckt iir_tap d db sgn sum_p sum_n vdd vss $ no hold port in this cell
.ends iir_tap

.subckt rx_lane pad_p pad_n vdd vss ; iir_hold comes later
Xiir d db sgn sum_p sum_n vdd vss iir_tap
.ends rx_lane
