// Fixture of the adder netlist check (amrail.block.adder.netlist_problems): the module and
// ports of amrail_adder8 and one instance of each logic cell of the adder's hierarchy. Not an
// adder: its connections are placeholders; the tests plant one fault at a time in a copy.
module amrail_adder8(clk, a, b, cin, s_h, s_l, cout_h, cout_l);
  input clk;
  input [7:0] a, b;
  input cin;
  output [7:0] s_h, s_l;
  output cout_h, cout_l;
  wire x_h, x_l, g, p, k, y_h, y_l;

  amrail__input_gate_d1 u_in (.clk(clk), .x(cin), .y_h(x_h), .y_l(x_l));
  amrail__gpk_d1 u_gpk (.clk(clk), .a_h(x_h), .a_l(x_l), .b_h(x_h), .b_l(x_l), .g(g), .p(p), .k(k));
  amrail__g3h4i4_d1 u_g3h4i4 (.clk(clk), .a0_h(x_h), .g3_h(y_h));
  amrail__i3_d1 u_i3 (.clk(clk), .a1_h(x_h), .i3_h(y_h));
  amrail__i4_d1 u_i4 (.clk(clk), .a0_h(x_h), .i4_h(y_h));
  amrail__g70_d1 u_g70 (.clk(clk), .g75_h(x_h), .c0_h(y_h));
  amrail__manchester3_d1 u_m3 (.clk(clk), .gin_h(x_h), .c0_h(y_h));
  amrail__manchester3or_d1 u_m3or (.clk(clk), .gina_h(x_h), .c0_h(y_h));
  amrail__or2_d1 u_or2 (.clk(clk), .a_h(x_h), .y_h(y_h));
  amrail__sum_select_d1 u_sum (.clk(clk), .cin_h(x_h), .s_h(s_h[0]), .s_l(s_l[0]));
  amrail__carry_select_d1 u_co (.clk(clk), .cin_h(x_h), .co_h(y_h));
  amrail__inv_1 u_inv (.A(y_h), .Y(cout_h));
endmodule
