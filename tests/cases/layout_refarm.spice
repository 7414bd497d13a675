* reference arm with legs of two kit widths in use
.subckt refarm IN OUT VSS
XRP1 IN VSS VSS sky130_fd_pr__res_high_po_5p73 L=15.810 mult=1
XRS IN OUT VSS sky130_fd_pr__res_high_po_5p73 L=5.750 mult=1
XRP2 OUT VSS VSS sky130_fd_pr__res_high_po_5p73 L=15.810 mult=1
.ends
