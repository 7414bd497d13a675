* chain that comes back to the input instead of ground
.subckt looped in out
LP in out 4.95n
R1 in x 100
R2 x y 100
C1 y in 1p
.ends looped
