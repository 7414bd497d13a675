kit = "sky130"
[conditions
f0 = 1.9e9
