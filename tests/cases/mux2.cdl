* Static MUX2, X = S ? A1 : A0: select inverter, AOI22, output inverter.
* Nearest hs cell: sky130_fd_sc_hs__mux2_1.
.SUBCKT mux2 A0 A1 S X VGND VNB VPB VPWR
*.PININFO A0:I A1:I S:I X:O VGND:G VNB:G VPB:P VPWR:P
MN0 sb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 sb S VPWR VPB sky130_fd_pr__pfet_01v8 W=0.64 L=0.15
* y = !(A0 sb + A1 S)
MN1 y A0 na VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN2 na sb VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN3 y A1 nb VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MN4 nb S VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MP1 p1 A0 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP2 p1 sb VPWR VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP3 y A1 p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MP4 y S p1 VPB sky130_fd_pr__pfet_01v8 W=1.0 L=0.15
MN5 X y VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP5 X y VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ENDS
