* gyrator, extracted by Magic
.subckt gyrator P NB PB VR VDD VSS
X0 VDD PB P VDD sky130_fd_pr__pfet_01v8 ad=0.7105 pd=5.19 as=0.7105 ps=5.19 w=4.9 l=0.5
Cw0 P VDD 2.2370e-14
Cw1 VDD P 1.0e-15
Cw2 x VSS 3.74e-15
Cw3 P s 2.4e-16
.ends
.subckt other A B
Cw0 A B 1e-12
.ends
