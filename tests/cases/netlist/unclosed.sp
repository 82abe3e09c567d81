* subcircuit without .ends
.subckt open_cell a b
R1 a b 1k
.end
