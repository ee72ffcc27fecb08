* Two inverters in a top cell: a hierarchical netgen comparison (test input of test_verify.py).
* The tests scale the first pfet's w in one copy to put it just inside or just past netgen's
* property tolerance (sky130A_setup.tcl: tolerance {w 0.01}).
.subckt inv A Y VPWR VGND
X0 Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.9 l=0.15
X1 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
.subckt top a y VPWR VGND
Xu1 a m VPWR VGND inv
Xu2 m y VPWR VGND inv
.ends
