/* Three standard cells, written in the form of a yosys netlist */

module tiny(clk, rst_n, d, q);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input [1:0] d;
  wire [1:0] d;
  output [1:0] q;
  wire [1:0] q;
  wire _0_;
  wire _4_;
  sg13g2_nand2_1 _1_ (
    .A(d[0]),
    .B(d[1]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(q[0]),
    .RESET_B(rst_n)
  );
  sg13g2_tiehi _3_ (
    .L_HI(_4_)
  );
  assign q[1] = _4_;
endmodule
