* expect: 6: MN1: floating gate: net bb is not a port and no source or drain drives it
.SUBCKT nand2 A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
* the second gate is on a typo'd net
MN1 n1 bb VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ENDS
