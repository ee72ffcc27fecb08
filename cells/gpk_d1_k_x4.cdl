* amrail__gpk_d1_k_x4: gpk_d1_k, variant x4, written by amrail.cells.drive from cells/gpk_d1_k.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__gpk_d1_k: output k of the 1-of-3-hot GPK as a cell of its own, footed (D1) domino
* (hand-written schematic):  k = clk a_l b_l
* Clocked precharge pfet on the dynamic node d_k, the evaluate stack on a clocked foot, an
* output inverter, a long-L (0.5 um) keeper pfet fed back from the output.
.SUBCKT amrail__gpk_d1_k_x4 a_l b_l clk k VGND VNB VPB VPWR
*.PININFO a_l:I b_l:I clk:I k:O VGND:B VNB:B VPB:B VPWR:B
MPRE_K d_k clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MK1 d_k a_l nk VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MK2 nk b_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MKP_K d_k k VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_K k d_k VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_K k d_k VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
