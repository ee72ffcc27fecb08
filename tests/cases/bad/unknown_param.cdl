* expect: 5: MP0: w=wpp: unknown parameter 'wpp'
.SUBCKT inv A Y VGND VNB VPB VPWR
.param wp=0.84
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=wpp L=0.15
.ENDS
