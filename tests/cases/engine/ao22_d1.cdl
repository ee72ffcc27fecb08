* A footed single-rail AO22 in domino (an engine case, not a library cell):
*   y = clk (a b + c d)
* Clocked precharge pfet on the dynamic node d, the two stacks on one clocked foot, their
* inner nodes n1 and n2 precharged by clocked pfets, an output inverter and a long-L (1.0 um)
* keeper pfet fed back from the output.
.SUBCKT ao22_d1 a b c d clk y VGND VNB VPB VPWR
*.PININFO a:I b:I c:I d:I clk:I y:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
MPRE dn clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
M1 dn a n1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
M2 n1 b ft VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
M3 dn c n2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
M4 n2 d ft VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MPI1 n1 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPI2 n2 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MKP dn y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
MIN y dn VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP y dn VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
