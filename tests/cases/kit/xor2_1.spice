* xor2_1 written from its CDL with round capacitances, the left side of the comparison cases
.subckt xor2_1 A B VGND VNB VPB VPWR X
X0 ps B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 n1 A ps VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X3 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X4 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 m B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X6 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X7 X A ns VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X8 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X9 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
C0 A B 0.2f
C1 A VNB 0.2f
C2 B VNB 0.25f
C3 n1 X 0.18f
C4 n1 VGND 0.12f
C5 X VGND 0.13f
C6 X VNB 0.1f
C7 m VPWR 0.09f
C8 VPWR VNB 0.4f
C9 VPB VNB 0.8f
C10 ps VPWR 0.01f
C11 ns VGND 0.008f
C12 VGND VNB 0.45f
.ends xor2_1
