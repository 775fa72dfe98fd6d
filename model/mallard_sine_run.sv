// mallard-sine model run

`timescale 1ns / 1fs

module mallard_sine_run #(
  parameter real rl_ohm = 1.0e3,
  parameter real cfilter_f = 16.0e-12,
  parameter real timeout_s = 100.0e-6,
  parameter real gm_s = 1.0e-3,
  parameter real g3_a_per_v3 = 0.0,
  parameter real delay_s = 0.0,
  parameter real rout_ohm = 100.0e6,
  parameter real cout_f = 1.3e-12,
  parameter real vcm_v = 1.65,
  parameter real vout_min_v = 0.4,
  parameter real vout_max_v = 2.9,
  parameter real rout_pd_ohm = 10.0e9,
  parameter real wake_s = 0.25e-6,
  parameter real freq_hz = 100.0e3,
  parameter real first_step_s = 1.0e-6,
  parameter real rload_ohm = 1.0e3,
  parameter real settle_s = 1.25e-6,
  parameter integer periods = 1,
  parameter integer samples_per_period = 1000
);

  localparam real PERIOD_S = 1.0 / freq_hz;
  localparam real STEP_S = PERIOD_S / samples_per_period;
  localparam real CLOCK_S = PERIOD_S / 32.0;

  logic clk, rst_n, run;
  logic park, unknown;
  real cell_a [0:15];
  real vdac_v, voutp_v, voutn_v, iout_a;
  integer cells, out, sample, count;
  string cells_path, out_path;

  mallard_sine #(.rl_ohm(rl_ohm), .cfilter_f(cfilter_f), .timeout_s(timeout_s), .gm_s(gm_s),
                 .g3_a_per_v3(g3_a_per_v3), .delay_s(delay_s), .rout_ohm(rout_ohm), .cout_f(cout_f),
                 .vcm_v(vcm_v), .vout_min_v(vout_min_v), .vout_max_v(vout_max_v), .rout_pd_ohm(rout_pd_ohm),
                 .wake_s(wake_s), .step_s(STEP_S))
    dut (.clk(clk), .rst_n(rst_n), .run(run), .en(1'b1), .cell_a(cell_a), .rload_ohm(rload_ohm), .vdac_v(vdac_v),
         .voutp_v(voutp_v), .voutn_v(voutn_v), .iout_a(iout_a), .park(park), .unknown(unknown));

  // cell currents, one a line, cell 0 first
  initial begin
    if (!$value$plusargs("cells=%s", cells_path)) $fatal(1, "mallard_sine_run: give +cells=FILE");
    cells = $fopen(cells_path, "r");
    if (cells == 0) $fatal(1, "mallard_sine_run: cannot read %s", cells_path);
    for (int k = 0; k < 16; k++) begin
      count = $fscanf(cells, "%f", cell_a[k]);
      if (count != 1) $fatal(1, "mallard_sine_run: %s holds fewer than 16 cell currents", cells_path);
    end
    $fclose(cells);
  end

  // A reset pulse to the park state, then a rising clock edge at first_step_s and every
  // clock period after it, with run high throughout.
  initial begin
    rst_n = 1'b1;
    run = 1'b1;
    clk = 1'b0;
    #(first_step_s * 0.25e9) rst_n = 1'b0;
    #(first_step_s * 0.25e9) rst_n = 1'b1;
    #(first_step_s * 0.5e9 - CLOCK_S * 0.5e9);
    forever begin
      #(CLOCK_S * 0.5e9) clk = 1'b1;
      #(CLOCK_S * 0.5e9) clk = 1'b0;
    end
  end

  // record the measured periods from settle_s after the first step, one line a driver step,
  // a quarter step after its update
  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "mallard_sine_run: give +out=FILE");
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "mallard_sine_run: cannot write %s", out_path);
    $fdisplay(out, "# time_s vdac_v iout_a voutp_v voutn_v");
    #((first_step_s + settle_s) * 1.0e9 + STEP_S * 0.25e9);
    for (sample = 0; sample <= periods * samples_per_period; sample = sample + 1) begin
      if (park || unknown) $fatal(1, "mallard_sine_run: the source is parked or unknown at %g s", $realtime * 1.0e-9);
      $fdisplay(out, "%.12e %.12e %.12e %.12e %.12e", first_step_s + settle_s + sample * STEP_S, vdac_v, iout_a,
                voutp_v, voutn_v);
      #(STEP_S * 1.0e9);
    end
    $fclose(out);
    $finish;
  end

endmodule
