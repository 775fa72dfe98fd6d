// md_sine real-number model

`timescale 1ns / 1fs

module md_sine #(
  // k = 0 in the lowest byte
  parameter logic [127:0] WEIGHTS = {8'd7, 8'd20, 8'd33, 8'd44, 8'd54, 8'd61, 8'd67, 8'd69,
                                     8'd69, 8'd67, 8'd61, 8'd54, 8'd44, 8'd33, 8'd20, 8'd7},
  parameter real unit_a = 0.282e-6,
  parameter real rload_ohm = 1.0e3
) (
  input  logic [15:0] ph,
  output real iout_a,
  output real vout_v,
  output logic unknown
);

  real sum_units;

  // A cell whose phase is high steers its current to dacp, otherwise to dacn.
  always @* begin
    sum_units = 0.0;
    for (int k = 0; k < 16; k++)
      sum_units += ph[k] ? WEIGHTS[8 * k +: 8] : -1.0 * WEIGHTS[8 * k +: 8];
    iout_a = unit_a * sum_units;
    vout_v = rload_ohm * iout_a;
    unknown = $isunknown(ph);
  end

endmodule
