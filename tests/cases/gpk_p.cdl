* The p stage of gpk_d1 (tests/cases/gpk_d1.cdl) as a cell of its own, footed (D1) domino,
* src/amrail/logic/functions.py gpk() at its output p:
*   p = clk (a_h b_l + a_l b_h)
* Clocked precharge pfet on the dynamic node d_p, clocked foot nfet (twice the width:
* two stacks share it) under the evaluation stacks, precharge pfets on the nodes inside
* the stacks, output inverter, and a long-L (1.0 um) keeper pfet fed back from the
* output. 11 transistors.
.SUBCKT gpk_p a_h a_l b_h b_l clk p VGND VNB VPB VPWR
*.PININFO a_h:I a_l:I b_h:I b_l:I clk:I p:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.64 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
MPRE_P d_p clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MP1 d_p a_h np1 VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MP2 np1 b_l f_p VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MP3 d_p a_l np2 VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MP4 np2 b_h f_p VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_P f_p clk VGND VNB sky130_fd_pr__nfet_01v8 W={2*wft} L=0.15
MPI_P1 np1 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MPI_P2 np2 clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MKP_P d_p p VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_P p d_p VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_P p d_p VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
