* shifter that calls a misspelt branch
.subckt ngd_branch a
RN a n1 60.36
CN n1 n2 0.85p
LN n2 0 8.25n
.ends ngd_branch

.subckt shifter in out
XN1 in ngd_brunch
LP in out 4.95n
.ends shifter
