* expect: 4: MN0: 4 fields after the name; a transistor needs drain gate source bulk model
.SUBCKT inv A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
