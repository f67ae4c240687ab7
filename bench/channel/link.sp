* Host links, far-end pads to receiver pads

.include trace6.sp
.include trace18.sp

* Short link
.subckt link6 src_p src_n pad_p pad_n
Csp src_p 0 200f
Csn src_n 0 200f
Xtrace src_p src_n end_p end_n trace6
Cacp end_p pad_p 100n
Cacn end_n pad_n 100n
Cpp pad_p 0 200f
Cpn pad_n 0 200f
.ends

* Long link
.subckt link18 src_p src_n pad_p pad_n
Csp src_p 0 200f
Csn src_n 0 200f
Xtrace src_p src_n end_p end_n trace18
Cacp end_p pad_p 100n
Cacn end_n pad_n 100n
Cpp pad_p 0 200f
Cpn pad_n 0 200f
.ends
