.subckt outer a y
.subckt inner a y
R1 a y 1k
.ends inner
.ends outer
