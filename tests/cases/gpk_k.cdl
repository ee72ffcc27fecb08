* The k stage of gpk_d1 (tests/cases/gpk_d1.cdl) as a cell of its own, footed (D1) domino,
* src/amrail/logic/functions.py gpk() at its output k:
*   k = clk a_l b_l
* Clocked precharge pfet on the dynamic node d_k, clocked foot nfet under the
* evaluation stack, precharge pfet on the node inside the stack, output inverter,
* and a long-L (1.0 um) keeper pfet fed back from the output. 8 transistors.
.SUBCKT gpk_k a_l b_l clk k VGND VNB VPB VPWR
*.PININFO a_l:I b_l:I clk:I k:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.64 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
MPRE_K d_k clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MK1 d_k a_l nk VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MK2 nk b_l f_k VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_K f_k clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MPI_K nk clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MKP_K d_k k VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_K k d_k VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_K k d_k VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
