* Two cells for the instance-line reader

.subckt pair a b
+ c vdd vss params: dvt=0
R1 a b 1k
R2 b c 1k
.ends

.subckt lone in out vdd vss
R1 in out 1k
.ends
