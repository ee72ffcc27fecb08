* Gate-contact channel proof (src/amrail/proof/channels.py): one footless domino AND2 rail
* (clocked precharge, two evaluate nfets in series, output inverter); the proof puts both
* evaluate nfets' gate contacts in the upper channel (the p row's hole above them), beside the
* precharge pfet's diffusion and the inverter's pfet diffusion at the least gap licon.9 allows.
* 5 transistors.
.SUBCKT ch_u a b clk y VGND VNB VPB VPWR
*.PININFO a:I b:I clk:I y:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
MPRE d clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MA d a n1 VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MB n1 b VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MN y d VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP y d VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
