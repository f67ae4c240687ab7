* The cells of bench test
.param wide=2
* inv
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends inv
* buf, two of inv
.subckt buf a y vdd vss
Xi1 a m vdd vss inv
Xi2 m y vdd vss inv
.ends buf
* amp, named by nothing in the decks
.subckt amp in out vdd vss
* a comment that names buf
Rl out vdd 1k
Nin out in vss vss nmos_lvt l=20n nfin=3
.ends amp
