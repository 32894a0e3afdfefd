* xor2_1's circuit under the name xnor2_1
.SUBCKT xnor2_1 A B VGND VNB VPB VPWR X
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
* nor
MPNOR1 ps B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNOR2 n1 A ps VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNOR1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNOR2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* aoi21
MPAOI1 m A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI2 m B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI3 X n1 m VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNAOI1 X A ns VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI2 ns B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI3 X n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ENDS
