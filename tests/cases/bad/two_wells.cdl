* expect: 5: MP1: pfet bulks on several nets (VPB, VPWR); the row has one n-well
.SUBCKT inv A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MP1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
