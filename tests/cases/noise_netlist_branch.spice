* netlist case of the noise bench: an amplifier and a divider as extraction writes them
.subckt erdlo_ea VBAT VSS VREF FB OUT VOUT vbn vbp vcp vcn ena
X0 tail FB f1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=6
X1 f2 VREF tail VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=10 l=6
X2 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=6
X3 VBAT vbp f1 VBAT sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X4 f2 vbp VBAT VBAT sky130_fd_pr__pfet_g5v0d10v5 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=8
X5 n3 c1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=8
X6 VSS c1 n4 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=8
X7 n4 VBAT sky130_fd_pr__cap_mim_m3_1 l=26.3 w=26.3
.ends erdlo_ea
.subckt erdlo_div VOUT FB VSS
X0 FB VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X1 t1 VOUT VSS sky130_fd_pr__res_high_po_1p41 l=80
X2 t1 FB VSS sky130_fd_pr__res_high_po_1p41 l=80
X3 t1 b1_1 VSS sky130_fd_pr__res_high_po_1p41 l=80
X4 rmid b1_1 VSS sky130_fd_pr__res_high_po_1p41 l=80
X5 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=80
X6 rmid b2_1 VSS sky130_fd_pr__res_high_po w=0.35 l=40
X7 b2_1 VSS VSS sky130_fd_pr__res_high_po_1p41 l=80
.ends erdlo_div
