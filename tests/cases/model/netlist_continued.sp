* Cards continued across comment and blank lines, as ngspice joins them

.subckt iir_tap d db sgn
* the hold port
+ hold sum_p sum_n

+ vdd vss params: dvt=0
.ends iir_tap

.subckt rx_lane pad_p pad_n
* control
+ cal iir_hold   $ from rx_ctrl
+ vdd vss
Xiir d db
* the hold position
+ sgn iir_hold sum_p sum_n vdd vss iir_tap
+ dvt=0
.ends rx_lane
