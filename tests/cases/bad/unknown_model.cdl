* expect: 5: unknown model 'sky130_fd_pr__nfet_01v8_lvt'
.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15
.ENDS
