* shunt branch that splits into two paths to ground
.subckt split in out
LP in out 4.95n
R1 in x 100
C1 x 0 1p
L1 x 0 1n
.ends split
