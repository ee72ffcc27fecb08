* amrail__input_gate_d1_x4: input_gate_d1, variant x4, written by amrail.cells.drive from cells/input_gate_d1.cdl
* (the same schematic; widths: invp x4, foot x4, pre x2; every other device at its x1 width: docs/domino.md, "Sizing for the load").
* x1: amrail__input_gate_d1: the clocked input gate, footed (D1) domino (hand-written schematic)
* Makes a dual-rail pair from the static single-rail input x (High Speed Adder Design: Constructing
* an 8bit Naffziger Adder, section 4.0): y_h = clk x, y_l = clk x'; both rails low in precharge,
* whatever x. A static inverter (MIXN/MIXP) gives x' for the l rail's evaluate nfet. Footed: x may
* be high while clk is low (docs/domino.md, "Forms"). Per dynamic node: a clocked precharge pfet (MPRE_*), the evaluate network on a clocked foot (MFT), an output inverter (MIN_*/MIP_*) and a long-L (0.5 um) keeper pfet (MKP_*) fed back from the output. One clocked foot under both rails.
.SUBCKT amrail__input_gate_d1_x4 x clk y_h y_l VGND VNB VPB VPWR
*.PININFO x:I clk:I y_h:O y_l:O VGND:B VNB:B VPB:B VPWR:B
MIXN xb x VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIXP xb x VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MH1 d_h x ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
ML1 d_l xb ft VNB sky130_fd_pr__nfet_01v8 W=1 L=0.15
MFT ft clk VGND VNB sky130_fd_pr__nfet_01v8 W=2.56 L=0.15
MPRE_H d_h clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_H d_h y_h VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_H y_h d_h VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_H y_h d_h VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
MPRE_L d_l clk VPWR VPB sky130_fd_pr__pfet_01v8 W=1.68 L=0.15
MKP_L d_l y_l VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.5
MIN_L y_l d_l VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_L y_l d_l VPWR VPB sky130_fd_pr__pfet_01v8 W=3.36 L=0.15
.ENDS
