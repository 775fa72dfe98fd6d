// mallard-drive model testbench

`timescale 1ns / 1fs

module mallard_drive_tb;

  localparam real PI = 3.14159265358979;
  localparam real FREQ_HZ = 100.0e3;
  localparam real AMP_V = 0.2;

  real vin_v, vstep_v;
  real voutp_lin, voutn_lin, iout_lin;
  real voutp_cubic, voutn_cubic, iout_cubic;
  real voutp_clip, voutn_clip, iout_clip;
  real voutp_rc, voutn_rc, iout_rc;
  real voutp_delay, voutn_delay, iout_delay;
  real peak_lin, peak_cubic, peak_clip, top_clip, bottom_clip;
  real sign_lin, clip_cm, delay_at_peak, delay_after, rc_at_tau, rc_final;
  integer failures = 0;

  // linear, 1 mS into 1 kOhm
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    linear (.vin_v(vin_v), .rload_ohm(1.0e3), .voutp_v(voutp_lin), .voutn_v(voutn_lin), .iout_a(iout_lin));

  // third order, -5 mA/V^3 into a short
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(-5.0e-3), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    cubic (.vin_v(vin_v), .rload_ohm(0.0), .voutp_v(voutp_cubic), .voutn_v(voutn_cubic), .iout_a(iout_cubic));

  // 20 kOhm asks for 4 V peak, past the 1.9 V that compliance allows
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12),
                  .vcm_v(1.65), .vout_min_v(0.6), .vout_max_v(2.5))
    clipped (.vin_v(vin_v), .rload_ohm(20.0e3), .voutp_v(voutp_clip), .voutn_v(voutn_clip), .iout_a(iout_clip));

  // a quarter period of delay
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .delay_s(2.5e-6), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    delayed (.vin_v(vin_v), .rload_ohm(1.0e3), .voutp_v(voutp_delay), .voutn_v(voutn_delay), .iout_a(iout_delay));

  // 1 mV step into 1 MOhm, which shows 2 R = 100 MOhm and C/2 = 0.65 pF
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    shunt (.vin_v(vstep_v), .rload_ohm(1.0e6), .voutp_v(voutp_rc), .voutn_v(voutn_rc), .iout_a(iout_rc));

  // input sine
  initial vin_v = 0.0;
  always #1 vin_v = AMP_V * $sin(2.0 * PI * FREQ_HZ * $realtime * 1.0e-9);

  // input step at 10 us
  initial begin
    vstep_v = 0.0;
    #10000 vstep_v = 1.0e-3;
  end

  // A real has no x or z, so a NaN or an infinity is its unknown.
  function automatic bit unknown(input real value);
    return value != value || value > 1.0e30 || value < -1.0e30;
  endfunction

  always #1 begin
    if (unknown(voutp_lin) || unknown(voutn_lin) || unknown(iout_lin) ||
        unknown(voutp_cubic) || unknown(voutn_cubic) || unknown(iout_cubic) ||
        unknown(voutp_clip) || unknown(voutn_clip) || unknown(iout_clip) ||
        unknown(voutp_rc) || unknown(voutn_rc) || unknown(iout_rc) ||
        unknown(voutp_delay) || unknown(voutn_delay) || unknown(iout_delay)) begin
      $display("FAIL unknown output at %0t", $realtime);
      $fatal(1, "mallard_drive_tb: unknown output");
    end
  end

  // peaks over the third period
  initial begin
    peak_lin = 0.0;
    peak_cubic = 0.0;
    peak_clip = 0.0;
    top_clip = 0.0;
    bottom_clip = 10.0;
    #20000;
    repeat (10000) begin
      #1;
      if (iout_lin > peak_lin) peak_lin = iout_lin;
      if (iout_cubic > peak_cubic) peak_cubic = iout_cubic;
      if (iout_clip > peak_clip) peak_clip = iout_clip;
      if (voutp_clip > top_clip) top_clip = voutp_clip;
      if (voutn_clip < bottom_clip) bottom_clip = voutn_clip;
    end
  end

  // outputs at the positive input peak, 32.5 us, and a quarter period later
  initial begin
    #32500;
    sign_lin = iout_lin;
    clip_cm = (voutp_clip + voutn_clip) / 2.0;
    delay_at_peak = iout_delay;
    #2500 delay_after = iout_delay;
  end

  // shunt 640 ns after the step, near one time constant of 643.6 ns, and settled
  initial begin
    #10640 rc_at_tau = iout_rc;
    #9360 rc_final = iout_rc;
  end

  task automatic check(input string name, input real value, input real expected, input real tolerance);
    if (value < expected - tolerance || value > expected + tolerance) begin
      $display("FAIL %s = %g, expected %g +- %g", name, value, expected, tolerance);
      failures = failures + 1;
    end else begin
      $display("pass %s = %g (expected %g +- %g)", name, value, expected, tolerance);
    end
  endtask

  // judge at 40 us
  initial begin
    #40000;
    check("linear peak current, A", peak_lin, 200.0e-6, 0.5e-6);
    check("linear current at the input peak, A", sign_lin, 200.0e-6, 0.5e-6);
    check("third-order peak current, A", peak_cubic, 160.0e-6, 0.2e-6);
    check("clipped outp top, V", top_clip, 2.5, 1.0e-6);
    check("clipped outn bottom, V", bottom_clip, 0.6, 1.0e-6);
    check("clipped peak current, A", peak_clip, 95.0e-6, 0.01e-6);
    check("clipped common mode at the input peak, V", clip_cm, 1.55, 1.0e-6);
    check("delayed current at the input peak, A", delay_at_peak, 0.0, 0.5e-6);
    check("delayed current a quarter period later, A", delay_after, 200.0e-6, 0.5e-6);
    check("shunt current settled, A", rc_final, 0.990099e-6, 0.0001e-6);
    check("shunt current 640 ns after the step, A", rc_at_tau, 0.990099e-6 * (1.0 - $exp(-640.0 / 643.564)), 0.002e-6);
    if (failures != 0) $fatal(1, "mallard_drive_tb: %0d check(s) failed", failures);
    $display("mallard_drive_tb: every check passed");
    $finish;
  end

endmodule
