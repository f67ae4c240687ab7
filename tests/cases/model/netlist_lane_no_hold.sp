* The lane top without the IIR hold port

.subckt rx_lane pad_p pad_n cal chg en gear vdd vss
.ends rx_lane
