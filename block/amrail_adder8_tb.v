// amrail_adder8_tb: the self-checking testbench of block/amrail_adder8.v, run in Icarus by
// amrail.block.adder.icarus_problems (iverilog -g2012 with verilog/amrail.v and
// verilog/amrail_planned.v, then vvp).
//
// Vectors: vector v (v = 0 .. N-1; N from +vectors=N, 131072 = 2^17 when not given) applies
// {cin, b, a} = (v * 77821) mod 2^17.  The multiplier is odd, so v -> {cin, b, a} is one to one
// and N = 2^17 applies every operand and carry pair once; a smaller N takes a spread subset.
//
// Per vector: clk low (precharge), apply a, b, cin, then every output rail must be 0; clk high
// (evaluate), then s_h == (a + b + cin)[7:0], s_l == ~s_h, cout_h == the carry out and
// cout_l == ~cout_h.  Every comparison is !== so that an x or z on any rail counts as a failure.
// The first failures are printed as WRONG / PRECHARGE lines; the last line is the summary
//   RESULT vectors=<vectors applied> wrong=<failed evaluations> precharge_fail=<failed precharges>
`timescale 1ns / 1ps
`default_nettype none

module amrail_adder8_tb;
  localparam integer ALL = 131072;   // 2^17
  localparam integer SHOW = 8;       // failures printed in full

  reg clk, cin;
  reg [7:0] a, b;
  wire [7:0] s_h, s_l;
  wire cout_h, cout_l;
  reg [16:0] x;
  reg [8:0] sum;
  integer n, v, wrong, pre;

  amrail_adder8 dut (.clk(clk), .a(a), .b(b), .cin(cin), .s_h(s_h), .s_l(s_l),
                     .cout_h(cout_h), .cout_l(cout_l));

  initial begin
    if (!$value$plusargs("vectors=%d", n)) n = ALL;
    wrong = 0;
    pre = 0;
    clk = 1'b0;
    {cin, b, a} = 17'b0;
    for (v = 0; v < n; v = v + 1) begin
      clk = 1'b0;
      #1;
      x = v * 77821;
      {cin, b, a} = x;
      #1;
      if ({s_h, s_l, cout_h, cout_l} !== 18'b0) begin
        if (pre < SHOW)
          $display("PRECHARGE a=%h b=%h cin=%b s_h=%b s_l=%b cout_h=%b cout_l=%b",
                   a, b, cin, s_h, s_l, cout_h, cout_l);
        pre = pre + 1;
      end
      clk = 1'b1;
      #1;
      sum = {1'b0, a} + {1'b0, b} + {8'b0, cin};
      if (s_h !== sum[7:0] || s_l !== ~sum[7:0] || cout_h !== sum[8] || cout_l !== ~sum[8]) begin
        if (wrong < SHOW)
          $display("WRONG a=%h b=%h cin=%b s_h=%b s_l=%b cout_h=%b cout_l=%b want s=%b cout=%b",
                   a, b, cin, s_h, s_l, cout_h, cout_l, sum[7:0], sum[8]);
        wrong = wrong + 1;
      end
    end
    clk = 1'b0;
    #1;
    $display("RESULT vectors=%0d wrong=%0d precharge_fail=%0d", v, wrong, pre);
    $finish;
  end
endmodule

`default_nettype wire
