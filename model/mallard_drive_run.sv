// mallard-drive model sine run

`timescale 1ns / 1fs

module mallard_drive_run #(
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
  parameter real amp_v = 0.2,
  parameter real rload_ohm = 1.0e3,
  parameter integer settle_periods = 2,
  parameter integer periods = 4,
  parameter integer samples_per_period = 1000
);

  localparam real PI = 3.14159265358979;
  localparam real STEP_S = 1.0 / (freq_hz * samples_per_period);

  real vin_v, voutp_v, voutn_v, iout_a;
  integer out, sample;
  string path;

  // driver enabled for the whole run
  mallard_drive #(.gm_s(gm_s), .g3_a_per_v3(g3_a_per_v3), .delay_s(delay_s), .rout_ohm(rout_ohm),
                  .cout_f(cout_f), .vcm_v(vcm_v), .vout_min_v(vout_min_v), .vout_max_v(vout_max_v),
                  .rout_pd_ohm(rout_pd_ohm), .wake_s(wake_s), .step_s(STEP_S))
    dut (.vin_v(vin_v), .rload_ohm(rload_ohm), .voutp_v(voutp_v), .voutn_v(voutn_v), .iout_a(iout_a), .en(1'b1));

  // Update the input half a step ahead of the model, so it never samples on the same edge.
  initial begin
    vin_v = 0.0;
    #(STEP_S * 0.5e9);
    forever begin
      vin_v = amp_v * $sin(2.0 * PI * freq_hz * ($realtime * 1.0e-9 + STEP_S * 0.5));
      #(STEP_S * 1.0e9);
    end
  end

  // record the last periods, one line a model step, a quarter step after the model's update
  initial begin
    if (!$value$plusargs("out=%s", path)) $fatal(1, "mallard_drive_run: give +out=FILE");
    out = $fopen(path, "w");
    if (out == 0) $fatal(1, "mallard_drive_run: cannot write %s", path);
    $fdisplay(out, "# time_s vin_v iout_a voutp_v voutn_v");
    #(settle_periods * samples_per_period * STEP_S * 1.0e9 + STEP_S * 0.25e9);
    for (sample = 0; sample <= periods * samples_per_period; sample = sample + 1) begin
      $fdisplay(out, "%.12e %.12e %.12e %.12e %.12e", (settle_periods * samples_per_period + sample) * STEP_S,
                vin_v, iout_a, voutp_v, voutn_v);
      #(STEP_S * 1.0e9);
    end
    $fclose(out);
    $finish;
  end

endmodule
