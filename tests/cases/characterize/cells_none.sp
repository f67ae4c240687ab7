* no subcircuit at all
R1 a 0 1k
