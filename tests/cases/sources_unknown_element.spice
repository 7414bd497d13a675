* ngd branch with a diode in place of the resistor
.subckt ngd_branch a
D1 a n1 dmod
CN n1 n2 8.5e-13
LN n2 0 8.25e-09
.ends ngd_branch
