* The IIR tap alone, for a second definition

.subckt iir_tap d db sgn hold sum_p sum_n vdd vss
.ends iir_tap
