.subckt inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
