* a stand-in for the kit's cell sky130_fd_sc_hs__xnor3_1 in the comparison tests, holding nothing of the kit's cell: the schematic
* of tests/cases/charz/xor3_1.spice under the name standin_xor3, written here with sed -e '1d' -e 's/ xor3_1/ standin_xor3/', and an inverter
.subckt standin_xor3 A B C VGND VNB VPB VPWR X
XPNOR1 ps1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPNOR2 n1 A ps1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNNOR1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNNOR2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPAOI1 m1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPAOI2 m1 B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPAOI3 t n1 m1 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAOI1 t A ns1 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNAOI2 ns1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNAOI3 t n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPNOR3 ps2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPNOR4 n2 t ps2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNNOR3 n2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNNOR4 n2 t VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XPAOI4 m2 t VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPAOI5 m2 C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XPAOI6 X n2 m2 VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNAOI4 X t ns2 VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNAOI5 ns2 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XNAOI6 X n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
.ends standin_xor3
.subckt sky130_fd_sc_hs__xnor3_1 A B C VGND VNB VPB VPWR X
x1 A B C VGND VNB VPB VPWR n standin_xor3
XPINV X n VPWR VPB sky130_fd_pr__pfet_01v8 w=1.12 l=0.15
XNINV X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
.ends sky130_fd_sc_hs__xnor3_1
