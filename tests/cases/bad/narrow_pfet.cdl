* expect: 5: MP0: W=0.36 um is below the minimum transistor width 0.42 um of rule difftap.2 for a pfet
.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.36 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.36 L=0.15
.ENDS
