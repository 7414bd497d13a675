* ngd branch with a garbled capacitance
.subckt ngd_branch a
RN a n1 60.36
CN n1 n2 8.5x-13
LN n2 0 8.25e-09
.ends ngd_branch
