* amrail__gpk_d2_k: output k of the 1-of-3-hot GPK as a cell of its own, unfooted (D2) domino
* (hand-written schematic):  k = clk a_l b_l
* Clocked precharge pfet on the dynamic node d_k, the evaluate stack to VGND (no foot: its inputs are domino rails, low in precharge), an
* output inverter, a long-L (0.5 um) keeper pfet fed back from the output.
.SUBCKT amrail__gpk_d2_k a_l b_l clk k VGND VNB VPB VPWR
*.PININFO a_l:I b_l:I clk:I k:O VGND:B VNB:B VPB:B VPWR:B
MPRE_K d_k clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
MK1 d_k a_l nk VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MK2 nk b_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MKP_K d_k k VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_K k d_k VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_K k d_k VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
.ENDS
