* The g stage of gpk_d1 (tests/cases/gpk_d1.cdl) as a cell of its own, footed (D1) domino,
* src/amrail/logic/functions.py gpk() at its output g:
*   g = clk a_h b_h
* Clocked precharge pfet on the dynamic node d_g, clocked foot nfet under the
* evaluation stack, precharge pfet on the node inside the stack, output inverter,
* and a long-L (1.0 um) keeper pfet fed back from the output. 8 transistors.
.SUBCKT gpk_g a_h b_h clk g VGND VNB VPB VPWR
*.PININFO a_h:I b_h:I clk:I g:O
*.PININFO VGND:G VNB:G VPB:P VPWR:P
.param wev=0.64 wft=0.64 wpre=0.42 wkeep=0.42 lkeep=1.0 wni=0.42 wpi=0.84
MPRE_G d_g clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MG1 d_g a_h ng VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MG2 ng b_h f_g VNB sky130_fd_pr__nfet_01v8 W=wev L=0.15
MFT_G f_g clk VGND VNB sky130_fd_pr__nfet_01v8 W=wft L=0.15
MPI_G ng clk VPWR VPB sky130_fd_pr__pfet_01v8 W=wpre L=0.15
MKP_G d_g g VPWR VPB sky130_fd_pr__pfet_01v8 W=wkeep L=lkeep
MIN_G g d_g VGND VNB sky130_fd_pr__nfet_01v8 W=wni L=0.15
MIP_G g d_g VPWR VPB sky130_fd_pr__pfet_01v8 W=wpi L=0.15
.ENDS
