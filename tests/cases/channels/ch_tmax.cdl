* Gate-contact channel proof (src/amrail/proof/channels.py): a static NOR3 whose series
* pfets are W 0.755 um; the proof puts the gate contacts of the two pfets that stand alone in
* their columns in the top channel over the p row, at the least pitch two pads allow.
* 6 transistors.
.SUBCKT ch_tmax A B C Y VGND VNB VPB VPWR
*.PININFO A:I B:I C:I Y:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wp=0.755 wn=0.42
MPA m1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MPB m2 B m1 VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MPC Y C m2 VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
MNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
MNC Y C VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
.ENDS
