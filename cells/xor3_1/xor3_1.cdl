* xor3_1: X = A ^ B ^ C, two static XOR stages in series, each a NOR feeding an AOI21
.SUBCKT xor3_1 A B C VGND VNB VPB VPWR X
*.PININFO A:I B:I C:I VGND:I VNB:I VPB:I VPWR:I X:O
* first stage, t = A ^ B
MPNOR1 ps1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNOR2 n1 A ps1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNOR1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNOR2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MPAOI1 m1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI2 m1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI3 t n1 m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNAOI1 t A ns1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI2 ns1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI3 t n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* second stage, X = t ^ C
MPNOR3 ps2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNOR4 n2 t ps2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNOR3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNOR4 n2 t VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MPAOI4 m2 t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI5 m2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI6 X n2 m2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNAOI4 X t ns2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI5 ns2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI6 X n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ENDS
