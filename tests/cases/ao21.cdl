* Static AO21, X = A1 A2 + B1: an AOI21 and an output inverter whose pfet
* (2.0 um, one finger as written) is wider than the row and must be folded.
* Nearest hs cell: sky130_fd_sc_hs__a21o_1.
.SUBCKT ao21 A1 A2 B1 X VGND VNB VPB VPWR
*.PININFO A1:I A2:I B1:I X:O VGND:G VNB:G VPB:P VPWR:P
MN0 y A1 n1 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN1 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN2 y B1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP0 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP1 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 y B1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MN3 X y VGND VNB sky130_fd_pr__nfet_01v8 W=1.0 L=0.15
MP3 X y VPWR VPB sky130_fd_pr__pfet_01v8 W=2.0 L=0.15
.ENDS
