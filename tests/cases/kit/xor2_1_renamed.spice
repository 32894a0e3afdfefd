* xor2_1.spice with the inner nets named as Magic names them, the lines in another order and
* the values in farads
.subckt xor2_1 A B VGND VNB VPB VPWR X
X0 X a_109_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X1 a_381_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X2 X A a_381_47# VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X3 X a_109_47# a_299_378# VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X4 VPWR B a_299_378# VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X5 a_299_378# A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X6 VGND A a_109_47# VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X7 a_109_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
X8 a_109_47# A a_109_378# VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X9 VPWR B a_109_378# VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
Cw0 VGND VNB 4.5e-16
Cw1 a_381_47# VGND 8e-18
Cw2 a_109_378# VPWR 1e-17
Cw3 VPB VNB 8e-16
Cw4 VPWR VNB 4e-16
Cw5 VPWR a_299_378# 9e-17
Cw6 X VNB 1e-16
Cw7 X VGND 1.3e-16
Cw8 X a_109_47# 1.8e-16
Cw9 VGND a_109_47# 1.2e-16 $ **FLOATING
Cw10 B VNB 2.5e-16
Cw11 A VNB 2e-16
Cw12 B A 2e-16
.ends
