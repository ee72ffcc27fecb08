* amrail__i3_d1_l_x4: i3_d1_l, variant x4, written by amrail.cells.drive from cells/i3_d1_l.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__i3_d1_l: I3:1_l = T3' + T2' + T1', l rail, footed (D1) domino (hand-written schematic)
* The complement rail of the three-bit pseudo-propagate (i3_d1_h): three stacks a_l b_l in parallel.
* i3_l = clk (a3_l b3_l + a2_l b2_l + a1_l b1_l)
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output.
.SUBCKT amrail__i3_d1_l_x4 a1_l b1_l a2_l b2_l a3_l b3_l clk i3_l VGND VNB VPB VPWR
*.PININFO a1_l:I b1_l:I a2_l:I b2_l:I a3_l:I b3_l:I clk:I i3_l:O VGND:B VNB:B VPB:B VPWR:B
ML1 d_i3 a3_l s3 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 s3 b3_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML3 d_i3 a2_l s2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML4 s2 b2_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML5 d_i3 a1_l s1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML6 s1 b1_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPRE_I3 d_i3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_I3 d_i3 i3_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_I3 i3_l d_i3 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_I3 i3_l d_i3 VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
