* expect: 5: MP0: w=0.8.4: bad number or expression '0.8.4'
.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.8.4
.ENDS
