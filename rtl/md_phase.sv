// md_phase Johnson counter

`timescale 1ns / 1fs

module md_phase (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        run,
  output logic [15:0] ph,
  output logic        tick
);

  localparam logic [15:0] PARK = 16'h00ff;

  logic [14:0] edges;
  logic legal, parked;

  // A legal state has at most one place where neighbouring bits differ.
  assign edges = ph[15:1] ^ ph[14:0];
  assign legal = (edges & (edges - 15'd1)) == 15'd0;
  assign parked = ph == PARK;

  // run and rst_n are not synchronised. At the park state a step changes only ph[8], so a
  // late edge of either lands on one flip-flop and leaves a legal state.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      ph <= PARK;
    else if (!legal)
      ph <= PARK;
    else if (run || !parked)
      ph <= {ph[14:0], ~ph[15]};

  assign tick = ^ph;

endmodule
