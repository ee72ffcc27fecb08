* Static AOI22, Y = !(A1 A2 + B1 B2).  Nearest hs cell: sky130_fd_sc_hs__a22oi_1.
.SUBCKT aoi22 A1 A2 B1 B2 Y VGND VNB VPB VPWR
*.PININFO A1:I A2:I B1:I B2:I Y:O VGND:G VNB:G VPB:P VPWR:P
MN0 Y A1 na VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN1 na A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN2 Y B1 nb VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN3 nb B2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP2 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP3 Y B2 p1 VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ENDS
