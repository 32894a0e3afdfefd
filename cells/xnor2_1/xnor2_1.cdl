* xnor2_1: Y = !(A ^ B), a NAND of A and B feeding an OAI21
.SUBCKT xnor2_1 A B VGND VNB VPB VPWR Y
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* nand
MPNAND1 n1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNAND2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNAND1 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNAND2 n1 A ns VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* oai21
MPOAI1 Y A ps VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOAI2 ps B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOAI3 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNOAI1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOAI2 m B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOAI3 Y n1 m VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ENDS
