* expect: 4: MN0: nf=1.5: must be a whole number >= 1
.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1.5
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
