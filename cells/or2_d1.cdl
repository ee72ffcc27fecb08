* amrail__or2_d1: dual-rail OR2, footed (D1) domino (hand-written schematic)
*   y_h = clk (a_h + b_h),  y_l = clk a_l b_l
* Per rail: clocked precharge pfet on the dynamic node (d_h, d_l), the evaluate network,
* an output inverter, a long-L (0.5 um) keeper pfet fed back from the output. One clocked foot
* under both rails: in evaluate exactly one rail conducts.
.SUBCKT amrail__or2_d1 a_h a_l b_h b_l clk y_h y_l VGND VNB VPB VPWR
*.PININFO a_h:I a_l:I b_h:I b_l:I clk:I y_h:O y_l:O VGND:B VNB:B VPB:B VPWR:B
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MH1 d_h a_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 d_h b_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
ML1 d_l a_l nl VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 nl b_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MKP_L d_l y_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L y_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L y_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
.ENDS
