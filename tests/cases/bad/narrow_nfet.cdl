* expect: 6: MN0: W/nf = 0.3 um is below the minimum transistor width 0.36 um of rule difftap.2.sc for a nfet
.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ L=0.15 W=0.6 nf=2
.ENDS
