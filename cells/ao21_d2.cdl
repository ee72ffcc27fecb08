* amrail__ao21_d2: dual-rail AO21 (y = a b + c), unfooted (D2) domino (hand-written schematic)
*   y_h = clk (a_h b_h + c_h),  y_l = clk (a_l + b_l) c_l
* Per rail: clocked precharge pfet on the dynamic node (d_h, d_l), the evaluate network
* to VGND, an output inverter, a long-L (0.5 um) keeper pfet fed back from the output.
* No foot: the inputs are domino rails, low in precharge (docs/domino.md, "Forms").
.SUBCKT amrail__ao21_d2 a_h a_l b_h b_l c_h c_l clk y_h y_l VGND VNB VPB VPWR
*.PININFO a_h:I a_l:I b_h:I b_l:I c_h:I c_l:I clk:I y_h:O y_l:O VGND:B VNB:B VPB:B VPWR:B
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
MH1 d_h a_h nh VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MH2 nh b_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MH3 d_h c_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
ML1 d_l c_l nl VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
ML2 nl a_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
ML3 nl b_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.8 L=0.15
MKP_L d_l y_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L y_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L y_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=1.18 L=0.15
.ENDS
