* gyrator, extracted by Magic
.subckt gyrator P NB PB VR VDD VSS
X0 VDD PB P VDD sky130_fd_pr__pfet_01v8 ad=0.7105 pd=5.19 as=0.7105 ps=5.19 w=4.9 l=0.5
Cw0 NB P 1.054e-17
Cw1 NB VR four
.ends
