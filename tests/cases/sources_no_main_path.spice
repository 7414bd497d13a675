* two shunt capacitors and nothing between the ports
.subckt cut in out
C1 in 0 1p
C2 out 0 1p
.ends cut
