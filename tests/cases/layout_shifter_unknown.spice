* shifter whose CS1 is a cap_mim_m3_2, a device that the layout does not draw
.subckt shifter IN OUT L1 NB1 PB1 VR1 NBT PBT VRT NB3 PB3 VR3 VDD VSS
XRN1 IN A1 VSS sky130_fd_pr__res_high_po_5p73 L=3.940 mult=1
XRN3 OUT A3 VSS sky130_fd_pr__res_high_po_5p73 L=3.940 mult=1
XCN1 L1 A1 sky130_fd_pr__cap_mim_m3_1 W=9.270 L=9.280 mult=1
XCS1 T IN sky130_fd_pr__cap_mim_m3_2 W=12.520 L=12.520 mult=1
XCS2 T OUT sky130_fd_pr__cap_mim_m3_1 W=12.520 L=12.520 mult=1
XCN3 L3 A3 sky130_fd_pr__cap_mim_m3_1 W=9.270 L=9.280 mult=1
XG1 L1 NB1 PB1 VR1 VDD VSS gyrator_ngd
XGT T NBT PBT VRT VDD VSS gyrator_tee
XG3 L3 NB3 PB3 VR3 VDD VSS gyrator_ngd
.ends
