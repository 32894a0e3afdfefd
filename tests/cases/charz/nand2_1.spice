* nand2_1 schematic for the characterisation tests, no parasitics
.subckt nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 Y A ns VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X3 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ends nand2_1
