* Gate-contact channel proof (src/amrail/proof/channels.py): a static NAND2 whose gate columns
* each hold an nfet and a pfet (paired); the proof puts A's gate contact in the bottom channel
* under its nfet, of the widest W a bottom pad allows, beside B's middle pad.
* 4 transistors.
.SUBCKT ch_pbmax A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
MNA Y A x VNB sky130_fd_pr__nfet_01v8 W=0.705 L=0.15
MNB x B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MPA Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MPB Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
