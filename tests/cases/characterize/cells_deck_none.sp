Deck that reaches no cell
Vdd vdd 0 0.7
R1 vdd 0 1k
.end
