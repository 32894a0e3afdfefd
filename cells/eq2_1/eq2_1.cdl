* eq2_1: EQ = !(A0 ^ B0) & !(A1 ^ B1), the NOR of two static XOR stages, each a NOR feeding an AOI21
.SUBCKT eq2_1 A0 A1 B0 B1 VGND VNB VPB VPWR EQ
*.PININFO A0:I A1:I B0:I B1:I VGND:I VNB:I VPB:I VPWR:I EQ:O
* x0 = A0 ^ B0
MPNOR1 ps0 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNOR2 n0 A0 ps0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNOR1 n0 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNOR2 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MPAOI1 m0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI2 m0 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI3 x0 n0 m0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNAOI1 x0 A0 ns0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI2 ns0 B0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI3 x0 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* x1 = A1 ^ B1
MPNOR3 ps1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNOR4 n1 A1 ps1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNOR3 n1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNOR4 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MPAOI4 m1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI5 m1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPAOI6 x1 n1 m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNAOI4 x1 A1 ns1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI5 ns1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNAOI6 x1 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* EQ = !(x0 | x1)
MPOUT1 pq x0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOUT2 EQ x1 pq VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNOUT1 EQ x0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOUT2 EQ x1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ENDS
