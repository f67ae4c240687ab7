* Channel S21

.include trace6.sp
.include trace18.sp

* Short trace between 50 ohm sides
V6p s6p 0 dc 0 ac 1
V6n s6n 0 dc 0 ac 1 180
R6sp s6p a6p 50
R6sn s6n a6n 50
X6 a6p a6n b6p b6n trace6
R6lp b6p 0 50
R6ln b6n 0 50

* Long trace between 50 ohm sides
V18p s18p 0 dc 0 ac 1
V18n s18n 0 dc 0 ac 1 180
R18sp s18p a18p 50
R18sn s18n a18n 50
X18 a18p a18n b18p b18n trace18
R18lp b18p 0 50
R18ln b18n 0 50

.control
ac lin 4000 10meg 40g

* Form S21 from a 2 V differential source, so it equals the output
let s21_6 = v(b6p) - v(b6n)
let s21_18 = v(b18p) - v(b18n)
let il6 = -db(s21_6)
let il18 = -db(s21_18)
meas ac loss6_db find il6 at=4g
meas ac loss18_db find il18 at=4g

set wr_singlescale
set wr_vecnames
wrdata s21_trace6.txt s21_6
wrdata s21_trace18.txt s21_18
.endc

.end
