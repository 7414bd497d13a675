* shifter that connects the pi network by one node
.subckt pgd_pi p1 p2
CP1 p1 0 1.42p
LP p1 p2 4.95n
CP2 p2 0 1.42p
.ends pgd_pi

.subckt shifter in out
XP in pgd_pi
.ends shifter
