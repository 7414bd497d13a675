* bridging chain from the input to the output
.subckt bridged in out
LP in out 4.95n
R1 in x 100
C1 x out 1p
.ends bridged
