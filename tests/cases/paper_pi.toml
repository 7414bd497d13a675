# the NGD phase shifter paper's own targets (its abstract), pi form, ideal elements
kit = "sky130"
block = "paper"

[conditions]
f0 = 1.9e9
f_low = 1.85e9
f_high = 1.95e9
r0 = 50.0

[shifter]
phi0_deg = -90.0
