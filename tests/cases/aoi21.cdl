* Static AOI21, Y = !(A1 A2 + B1).  Nearest hs cell: sky130_fd_sc_hs__a21oi_1.
* CDL style: X cards, SI units, a continuation line.
.SUBCKT aoi21 A1 A2 B1 Y VGND VNB VPB VPWR
*.PININFO A1:I A2:I B1:I Y:O VGND:G VNB:G VPB:P VPWR:P
XN0 Y A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u
XN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.74u L=0.15u
XN2 Y B1 VGND VNB sky130_fd_pr__nfet_01v8
+ W=0.74u L=150n
XP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12u L=0.15u
XP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12u L=0.15u
XP2 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.12u L=0.15u
.ENDS
