kit = "nokit"
[conditions]
f0 = 1.9e9
