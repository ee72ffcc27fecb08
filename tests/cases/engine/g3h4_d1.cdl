* A footed two-stage G3H4-type domino gate (an engine case, not a library cell), h rail.
* Stage 1: g3 = clk G3:1 = clk (a3 b3 + (a3 + b3) (a2 b2 + (a2 + b2) a1 b1)), the group
*   generate of bits 1..3 from the operand bits, on a clocked foot; the stack nodes n3 and
*   n2 are precharged (MPI_*).
* Stage 2: h4 = clk (a4 b4 + g3), Ling's pseudo-generate H4:1 = g4 + G3:1, its g3 input the
*   first stage's output, on a foot of its own; the stack node n4 is precharged.
* Every dynamic node has a clocked precharge pfet, an output inverter and a long-L (1.0 um)
* keeper pfet fed back from the output. Both outputs are pins.
.SUBCKT g3h4_d1 a1 b1 a2 b2 a3 b3 a4 b4 clk g3 h4 VGND VNB VPB VPWR
*.PININFO a1:I b1:I a2:I b2:I a3:I b3:I a4:I b4:I clk:I g3:O h4:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
* --- stage 1: G3:1
MPRE_A da clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MA1 da a3 n3g VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA2 n3g b3 fa VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA3 da a3 n3 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA4 da b3 n3 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA5 n3 a2 n2g VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA6 n2g b2 fa VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA7 n3 a2 n2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA8 n3 b2 n2 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA9 n2 a1 n1g VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MA10 n1g b1 fa VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MFT_A fa clk VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MPI_A3 n3 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MPI_A2 n2 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MKP_A da g3 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
MIN_A g3 da VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_A g3 da VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
* --- stage 2: H4:1 = a4 b4 + G3:1
MPRE_B db clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
MB1 db a4 n4 VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MB2 n4 b4 fb VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MB3 db g3 fb VNB sky130_fd_pr__nfet_01v8 W=0.64 L=0.15
MFT_B fb clk VGND VNB sky130_fd_pr__nfet_01v8 W=0.84 L=0.15
MPI_B4 n4 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
MKP_B db h4 VPWR VPB sky130_fd_pr__pfet_01v8 W=0.42 L=1.0
MIN_B h4 db VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
MIP_B h4 db VPWR VPB sky130_fd_pr__pfet_01v8 W=0.84 L=0.15
.ENDS
