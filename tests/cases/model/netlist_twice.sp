* The IIR tap defined twice

.subckt iir_tap d db hold vdd vss
.ends iir_tap

.subckt iir_tap d db vdd vss
.ends iir_tap
