// hs_adder8: the static anchor of the domino 8-bit adder (block/amrail_adder8.v), the same
// function a + b + cin written as RTL, for Yosys to synthesise onto sky130_fd_sc_hs cells with
// the platform's own synthesis script (block/hs_adder8_config.mk, amrail.block.hs_adder).
module hs_adder8(input [7:0] a, input [7:0] b, input cin, output [7:0] s, output cout);
  assign {cout, s} = a + b + cin;
endmodule
