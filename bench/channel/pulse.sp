* Channel pulse response

.include trace6.sp
.include trace18.sp

* Stretch the linear edge so that 20 to 80% takes 25 ps
.param ui=125p
.param edge={25p/0.6}
.param top={ui-edge}

* Drive one UI with 25 ps 20-80 edges, 0.8 V incident differential
Vp sp 0 pulse(0 0.8 100p {edge} {edge} {top} 1)
Vn sn 0 pulse(0 -0.8 100p {edge} {edge} {top} 1)

* Load the source alone to give the incident wave
Rip sp ip 50
Rin sn in 50
Rilp ip 0 50
Riln in 0 50

* Short trace between 50 ohm sides
R6sp sp a6p 50
R6sn sn a6n 50
X6 a6p a6n b6p b6n trace6
R6lp b6p 0 50
R6ln b6n 0 50

* Long trace between 50 ohm sides
R18sp sp a18p 50
R18sn sn a18n 50
X18 a18p a18n b18p b18n trace18
R18lp b18p 0 50
R18ln b18n 0 50

.control
tran 0.5p 6n 0 0.5p

let inc = v(ip) - v(in)
let out6 = v(b6p) - v(b6n)
let out18 = v(b18p) - v(b18n)

set wr_singlescale
set wr_vecnames
wrdata pulse_trace6.txt inc out6
wrdata pulse_trace18.txt inc out18
.endc

.end
