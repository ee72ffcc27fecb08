* Static NOR3, Y = !(A + B + C).  Nearest hs cell: sky130_fd_sc_hs__nor3_1.
.SUBCKT nor3 A B C Y VGND VNB VPB VPWR
*.PININFO A:I B:I C:I Y:O VGND:G VNB:G VPB:P VPWR:P
.param wn=0.64 wp=1.12
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
MN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
MN2 Y C VGND VNB sky130_fd_pr__nfet_01v8 W=wn L=0.15
MP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MP1 p2 B p1 VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
MP2 Y C p2 VPB sky130_fd_pr__pfet_01v8 W=wp L=0.15
.ENDS
