* amrail__manchester3or_d1_l_s2: manchester3or_d1_l, variant s2, written by amrail.cells.drive from cells/manchester3or_d1_l.cdl
* (the same schematic; widths: eval x2, foot x4, pre x2, keeper x2, pint x2, invp x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__manchester3or_d1_l: length-3 Manchester carry chain whose carry in is an OR, l rail, footed (D1) domino (hand-written schematic)
* The Manchester stage of manchester3_d1_l with its carry in gin = gina + ginb drawn into the
* chain (manchester3or_d1_h): on the l rail the OR's complement, gina_l ginb_l.
* c_j_l = clk (k_j + p_j c_(j-1)_l), c_(-1)_l = gina_l ginb_l: two series nfets on top of p_0.
* Chain nodes x0..x2, each a dynamic node: the kill k_j pulldown (MKj), the pass nfet p_j (MPS_j)
* to the node below, the carry in on top of the first pass nfet (the latest input, next to the
* dynamic node x0). The 1-of-3-hot triple makes p_j and the pulldown of node j exclusive, so a
* pass nfet never joins a node to ground from above.
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
.SUBCKT amrail__manchester3or_d1_l_s2 gina_l ginb_l p0 k0 p1 k1 p2 k2 clk c0_l c1_l c2_l VGND VNB VPB VPWR
*.PININFO gina_l:I ginb_l:I p0:I k0:I p1:I k1:I p2:I k2:I clk:I c0_l:O c1_l:O c2_l:O VGND:B VNB:B VPB:B VPWR:B
ML1 x0 gina_l zm VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
ML2 zm ginb_l zin VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MPS_0 zin p0 ft VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MK1 x0 k0 ft VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MK2 x1 k1 ft VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MPS_1 x1 p1 x0 VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MK3 x2 k2 ft VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MPS_2 x2 p2 x1 VNB sky130_fd_pr__nfet_01v8 W=2 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPRE_0 x0 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_0 x0 c0_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
MIN_0 c0_l x0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_0 c0_l x0 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MPRE_1 x1 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_1 x1 c1_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
MIN_1 c1_l x1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_1 c1_l x1 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MPRE_2 x2 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_2 x2 c2_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.5
MIN_2 c2_l x2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_2 c2_l x2 VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
.ENDS
