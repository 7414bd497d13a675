* refarm without its series leg, which the layout refuses
.subckt refarm IN OUT VSS
XRP1 IN VSS VSS sky130_fd_pr__res_high_po_5p73 L=15.810 mult=1
XRP2 OUT VSS VSS sky130_fd_pr__res_high_po_5p73 L=15.810 mult=1
.ends
