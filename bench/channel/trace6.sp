* Short host trace, 6 dB at 4 GHz

* One 5 ps section of one side, values from sections.py
* The values are nominal at every corner because the trace is a bench part.
.subckt trace6_section a b
Rdc a s0 0.05
Lext s0 s1 209.4p

* Skin effect, branch corners 0.1 to 102.4 GHz in steps of 4
Rs1 s1 s2 0.2524
Ls1 s1 s2 401.7p
Rs2 s2 s3 0.2058
Ls2 s2 s3 81.88p
Rs3 s3 s4 0.4752
Ls3 s3 s4 47.26p
Rs4 s4 s5 0.9036
Ls4 s4 s5 22.47p
Rs5 s5 s6 2.036
Ls5 s5 s6 12.66p
Rs6 s6 b 2.902
Ls6 s6 b 4.511p

* Dielectric loss, branch corners 1 to 31.6 GHz
Cext b 0 84.6f
Rd1 b d1 23.65k
Cd1 d1 0 6.728f
Rd2 b d2 7.486k
Cd2 d2 0 6.728f
Rd3 b d3 2.365k
Cd3 d3 0 6.728f
Rd4 b d4 748.6
Cd4 d4 0 6.728f
.ends

.subckt trace6_ten a b
X1 a n1 trace6_section
X2 n1 n2 trace6_section
X3 n2 n3 trace6_section
X4 n3 n4 trace6_section
X5 n4 n5 trace6_section
X6 n5 n6 trace6_section
X7 n6 n7 trace6_section
X8 n7 n8 trace6_section
X9 n8 n9 trace6_section
X10 n9 b trace6_section
.ends

* Forty sections, 200 ps
.subckt trace6_line a b
X1 a n1 trace6_ten
X2 n1 n2 trace6_ten
X3 n2 n3 trace6_ten
X4 n3 b trace6_ten
.ends

* Both sides, uncoupled
.subckt trace6 a_p a_n b_p b_n
Xp a_p b_p trace6_line
Xn a_n b_n trace6_line
.ends
