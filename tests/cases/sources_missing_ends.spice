* pi network whose .ends was lost
.subckt ngd_branch a
RN a n1 60.36
CN n1 n2 0.85p
LN n2 0 8.25n
.ends ngd_branch

.subckt pgd_pi p1 p2
CP1 p1 0 1.42p
LP p1 p2 4.95n
CP2 p2 0 1.42p
