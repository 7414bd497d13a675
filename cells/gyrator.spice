* gyrator: grounded gyrator-C inductor
* provisional sizes, to be replaced by the output of andros size
.subckt gyrator P NB PB VR VDD VSS
XMT S NB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 m=6
XMA VDD P S VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 m=4
XMB X VR S VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 m=4
XMC P X VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.3 m=8
XMPX X PB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=3
XMPP P PB VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 m=12
.ends
