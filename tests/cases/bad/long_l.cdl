* expect: 5: MKP: L=9 um is longer than the 8.0 um the FET PCell draws
.SUBCKT inv A Y VGND VNB VPB VPWR
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MKP Y Y VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=9
.ENDS
