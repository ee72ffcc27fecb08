* Gate-contact channel proof (src/amrail/proof/channels.py): a static NAND2 whose gate columns
* each hold an nfet and a pfet (paired); the proof puts B's gate contact in the top channel
* over its pfet, of the widest W a top pad allows, beside A's middle pad.
* 4 transistors.
.SUBCKT ch_ptmax A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
MNA Y A x VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MNB x B VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.755 L=0.15
.ENDS
