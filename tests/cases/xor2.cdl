* Static XOR2, X = A xor B = !(A B + !(A + B)): a NOR2 into an AOI21.
* Nearest hs cell: sky130_fd_sc_hs__xor2_1.
.SUBCKT xor2 A B X VGND VNB VPB VPWR
*.PININFO A:I B:I X:O VGND:G VNB:G VPB:P VPWR:P
* NOR2: nr = !(A + B)
MN0 nr A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MN1 nr B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MP0 q1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MP1 nr B q1 VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* AOI21: X = !(A B + nr)
MN2 X A n1 VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN3 n1 B VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MN4 X nr VGND VNB sky130_fd_pr__nfet_01v8 W=0.74 L=0.15
MP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP3 p1 B VPWR VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
MP4 X nr p1 VPB sky130_fd_pr__pfet_01v8 W=1.12 L=0.15
.ENDS
