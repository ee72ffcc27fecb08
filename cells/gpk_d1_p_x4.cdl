* amrail__gpk_d1_p_x4: gpk_d1_p, variant x4, written by amrail.cells.drive from cells/gpk_d1_p.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__gpk_d1_p: output p of the 1-of-3-hot GPK as a cell of its own, footed (D1) domino
* (hand-written schematic):  p = clk (a_h b_l + a_l b_h)
* Clocked precharge pfet on the dynamic node d_p, the evaluate network on a clocked foot, an
* output inverter, a long-L (0.5 um) keeper pfet fed back from the output.
.SUBCKT amrail__gpk_d1_p_x4 a_h a_l b_h b_l clk p VGND VNB VPB VPWR
*.PININFO a_h:I a_l:I b_h:I b_l:I clk:I p:O VGND:B VNB:B VPB:B VPWR:B
MPRE_P d_p clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MP1 d_p a_h np1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MP2 np1 b_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MP3 d_p a_l np2 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MP4 np2 b_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MKP_P d_p p VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_P p d_p VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_P p d_p VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
