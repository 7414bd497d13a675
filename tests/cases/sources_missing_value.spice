* ngd branch with the resistance left out
.subckt ngd_branch a
RN a n1
CN n1 n2 8.5e-13
LN n2 0 8.25e-09
.ends ngd_branch
