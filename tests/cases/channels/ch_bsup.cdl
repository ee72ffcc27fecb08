* Gate-contact channel proof (src/amrail/proof/channels.py): a static NOR3 (as ch_t042.cdl)
* whose nfet B the proof puts beside a VGND strip it shares with nfet C, its gate contact
* in the bottom channel: the strip widens until its li1 to the rail keeps li.3 from the pad.
* 6 transistors.
.SUBCKT ch_bsup A B C Y VGND VNB VPB VPWR
*.PININFO A:I B:I C:I Y:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wp=0.42 wn=0.42
MPA m1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MPB m2 B m1 VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MPC Y C m2 VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
MNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
MNC Y C VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
.ENDS
