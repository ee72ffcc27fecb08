* amrail__sum_select_d1_x4: sum_select_d1, variant x4, written by amrail.cells.drive from cells/sum_select_d1.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__sum_select_d1: the dual-rail sum-select gate, footed (D1) domino (hand-written schematic)
* S = P xor C with C = Cin_l G^0 + Cin_h G^1 (section 3.2.5): s_h = clk (p C_l + (g + k) C_h),
* s_l = clk (p C_h + (g + k) C_l), C_h = cin_l c0_h + cin_h c1_h, C_l = cin_l c0_l + cin_h c1_l.
* The carry-select network is shared by both rails: node nch (C_h) lies under g, k of s_h and
* p of s_l, node ncl (C_l) under p of s_h and g, k of s_l; the c0 rails meet over cin_l (mc0),
* the c1 rails over cin_h (mc1). Two nodes join only through both rails of one pair (c0, c1) or
* through p and g/k together, never in a valid code.
* Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output. One clocked foot under both rails.
* The internal stack nodes nch and ncl (next to the dynamic nodes, the most diffusion) are precharged by a clocked
* pfet (MPI_*): the keeper tests need it (docs/domino.md, "Sizing", internal precharge).
.SUBCKT amrail__sum_select_d1_x4 cin_h cin_l c0_h c0_l c1_h c1_l g p k clk s_h s_l VGND VNB VPB VPWR
*.PININFO cin_h:I cin_l:I c0_h:I c0_l:I c1_h:I c1_l:I g:I p:I k:I clk:I s_h:O s_l:O VGND:B VNB:B VPB:B VPWR:B
MH1 d_h p ncl VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH2 d_h g nch VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MH3 d_h k nch VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML1 d_l p nch VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML2 d_l g ncl VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML3 d_l k ncl VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG1 nch c0_h mc0 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG2 nch c1_h mc1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG3 ncl c0_l mc0 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG4 ncl c1_l mc1 VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG5 mc0 cin_l ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MG6 mc1 cin_h ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPI_NCH nch clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPI_NCL ncl clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_H d_h s_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H s_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H s_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_L d_l s_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L s_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L s_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
