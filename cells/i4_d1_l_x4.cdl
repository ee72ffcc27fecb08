* amrail__i4_d1_l_x4: i4_d1_l, variant x4, written by amrail.cells.drive from cells/i4_d1_l.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__i4_d1_l: I4:1_l = T3' + T2' + T1' + T0', l rail, footed (D1) domino (hand-written schematic)
* The complement rail of the four-bit pseudo-propagate: four stacks a_l b_l in parallel.
* i4_l = clk (a3_l b3_l + a2_l b2_l + a1_l b1_l + a0_l b0_l)
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
.SUBCKT amrail__i4_d1_l_x4 a0_l b0_l a1_l b1_l a2_l b2_l a3_l b3_l clk i4_l VGND VNB VPB VPWR
*.PININFO a0_l:I b0_l:I a1_l:I b1_l:I a2_l:I b2_l:I a3_l:I b3_l:I clk:I i4_l:O VGND:B VNB:B VPB:B VPWR:B
ML1 d_i4 a3_l s3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 s3 b3_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML3 d_i4 a2_l s2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML4 s2 b2_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML5 d_i4 a1_l s1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML6 s1 b1_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML7 d_i4 a0_l s0 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML8 s0 b0_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPRE_I4 d_i4 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_I4 d_i4 i4_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_I4 i4_l d_i4 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_I4 i4_l d_i4 VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
