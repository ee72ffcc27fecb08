* Gate-contact channel proof (src/amrail/proof/channels.py): a static NOR2 whose series pfets
* stand alone in their columns; the proof puts their gate contacts in the lower channel (the
* n row's hole below them) and the first nfet's in the bottom channel beside them, at the
* least gap licon.14 allows.
* 4 transistors.
.SUBCKT ch_lb A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
MPA m1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MPB Y B m1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MNA Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MNB Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS
