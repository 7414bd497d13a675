* stub that ends in a floating node
.subckt stub in out
LP in out 4.95n
R1 in x 100
.ends stub
