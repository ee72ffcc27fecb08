* amrail__carry_select_d1: the dual-rail carry-select gate, footed (D1) domino (hand-written schematic)
* The adder's carry out in one stage: Cout = G8 + P8 (Cin_l G^0_7:0 + Cin_h G^1_7:0), the
* Manchester step of bit 8 on the carry that Cin selects (docs/equations.md):
* co_h = clk (g + p C_h),  co_l = clk (k + p C_l),
* C_h = cin_l c0_h + cin_h c1_h,  C_l = cin_l c0_l + cin_h c1_l.
* Inputs by arrival from the dynamic nodes down (docs/domino.md, "Sizing for the load"): the
* latest (c0, c1: the G7:0 pair) next to the dynamic nodes, p under them, cin at the foot. The
* select is shared by both rails: c0_h and c0_l meet on node y0 over p and cin_l, c1_h and c1_l
* on y1 over p and cin_h; two dynamic nodes join only through both rails of one pair, never in a
* valid code. g and k pull their rail down alone.
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output. One clocked foot under both rails.
.SUBCKT amrail__carry_select_d1 cin_h cin_l c0_h c0_l c1_h c1_l g p k clk co_h co_l VGND VNB VPB VPWR
*.PININFO cin_h:I cin_l:I c0_h:I c0_l:I c1_h:I c1_l:I g:I p:I k:I clk:I co_h:O co_l:O VGND:B VNB:B VPB:B VPWR:B
MH1 d_h g ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 d_h c0_h y0 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH3 d_h c1_h y1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML1 d_l k ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 d_l c0_l y0 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML3 d_l c1_l y1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG1 y0 p w0 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG2 y1 p w1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG3 w0 cin_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG4 w1 cin_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MKP_H d_h co_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H co_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H co_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MKP_L d_l co_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L co_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L co_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
