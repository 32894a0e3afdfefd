* eq2_1: EQ = !(A0 ^ B0) & !(A1 ^ B1), one complex gate EQ = !((A0|B0)&m0 | (A1|B1)&m1) fed by m0 = NAND(A0, B0) and m1 = NAND(A1, B1)
.SUBCKT eq2_1 A0 A1 B0 B1 VGND VNB VPB VPWR EQ
*.PININFO A0:I A1:I B0:I B1:I VGND:I VNB:I VPB:I VPWR:I EQ:O
* m0 = !(A0 & B0)
MPNAND1 m0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNAND2 m0 B0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNAND1 m0 B0 s0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNAND2 s0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* m1 = !(A1 & B1)
MPNAND3 m1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPNAND4 m1 B1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MNNAND3 m1 A1 s1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNNAND4 s1 B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
* pull-up: (A0 then B0, beside m0) from VPWR to u, then (A1 then B1, beside m1) from u to EQ
MPOUT1 t0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOUT2 u B0 t0 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOUT3 u m0 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOUT4 t1 A1 u VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOUT5 EQ B1 t1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
MPOUT6 EQ m1 u VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* pull-down: (A0 beside B0) over m0, beside (A1 beside B1) over m1
MNOUT1 EQ A0 k0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOUT2 EQ B0 k0 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOUT3 k0 m0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOUT4 EQ A1 k1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOUT5 EQ B1 k1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
MNOUT6 k1 m1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ENDS
