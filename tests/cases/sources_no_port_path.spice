* tank that connects to nothing but ground
.subckt island in out
LP in out 4.95n
LQ q 0 1n
CQ q 0 1p
.ends island
