* amrail__g3_d1_l_x4: g3_d1_l, variant x4, written by amrail.cells.drive from cells/g3_d1_l.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__g3_d1_l: G3:1_l = G3' (T3' + G2' (T2' + G1')), l rail, footed (D1) domino (hand-written schematic)
* The complement rail of the three-bit group generate (G3H4I4's G3:1, H8's G7:5).
* G' = a_l + b_l (parallel pair), T' = a_l b_l (stack).
* g3_l = clk (a3_l + b3_l)(a3_l b3_l + (a2_l + b2_l)(a2_l b2_l + a1_l + b1_l))
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
* The internal stack node m3 (of the stack nodes next to the dynamic node, the one with the most diffusion) is precharged by a clocked
* pfet (MPI_*): the keeper tests need it (docs/domino.md, "Sizing", internal precharge).
.SUBCKT amrail__g3_d1_l_x4 a1_l b1_l a2_l b2_l a3_l b3_l clk g3_l VGND VNB VPB VPWR
*.PININFO a1_l:I b1_l:I a2_l:I b2_l:I a3_l:I b3_l:I clk:I g3_l:O VGND:B VNB:B VPB:B VPWR:B
ML1 d_g3 a3_l m3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 d_g3 b3_l m3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML3 m3 a3_l m3t VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML4 m3t b3_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML5 m3 a2_l m2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML6 m3 b2_l m2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML7 m2 a2_l m2t VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML8 m2t b2_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML9 m2 a1_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML10 m2 b1_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPI_M3 m3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPRE_G3 d_g3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_G3 d_g3 g3_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_G3 g3_l d_g3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_G3 g3_l d_g3 VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
