* gyrator: grounded gyrator-C inductor, resized to check the layout generator
* every m doubled, every W set to 3 um and L of MT set to 1 um
.subckt gyrator P NB PB VR VDD VSS
XMT S NB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=1 m=12
XMA VDD P S VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 m=8
XMB X VR S VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 m=8
XMC P X VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 m=16
XMPX X PB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 m=6
XMPP P PB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 m=24
.ends
