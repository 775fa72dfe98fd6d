// mallard-drive model testbench

`timescale 1ns / 1fs

module mallard_drive_tb;

  localparam real PI = 3.14159265358979;
  localparam real FREQ_HZ = 100.0e3;
  localparam real AMP_V = 0.2;

  real vin_v, vstep_v, vdc_v;
  logic enable;
  real voutp_lin, voutn_lin, iout_lin;
  real voutp_cubic, voutn_cubic, iout_cubic;
  real voutp_clip, voutn_clip, iout_clip;
  real voutp_rc, voutn_rc, iout_rc;
  real voutp_delay, voutn_delay, iout_delay;
  real voutp_gated, voutn_gated, iout_gated;
  real voutp_float, voutn_float, iout_float;
  real peak_lin, peak_cubic, peak_clip, top_clip, bottom_clip;
  real sign_lin, clip_cm, delay_at_peak, delay_after, rc_at_tau, rc_final;
  real gated_before, gated_down_peak, gated_waking_peak, gated_woken, float_before, float_at_tau;
  integer failures = 0;

  // linear, 1 mS into 1 kOhm
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    linear (.vin_v(vin_v), .rload_ohm(1.0e3), .voutp_v(voutp_lin), .voutn_v(voutn_lin), .iout_a(iout_lin),
            .en(1'b1));

  // third order, -5 mA/V^3 into a short
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(-5.0e-3), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    cubic (.vin_v(vin_v), .rload_ohm(0.0), .voutp_v(voutp_cubic), .voutn_v(voutn_cubic), .iout_a(iout_cubic),
           .en(1'b1));

  // 20 kOhm asks for 4 V peak, past the 1.9 V that compliance allows
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12),
                  .vcm_v(1.65), .vout_min_v(0.6), .vout_max_v(2.5))
    clipped (.vin_v(vin_v), .rload_ohm(20.0e3), .voutp_v(voutp_clip), .voutn_v(voutn_clip), .iout_a(iout_clip),
             .en(1'b1));

  // a quarter period of delay
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .delay_s(2.5e-6), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    delayed (.vin_v(vin_v), .rload_ohm(1.0e3), .voutp_v(voutp_delay), .voutn_v(voutn_delay), .iout_a(iout_delay),
             .en(1'b1));

  // 1 mV step into 1 MOhm, which shows 2 R = 100 MOhm and C/2 = 0.65 pF
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12))
    shunt (.vin_v(vstep_v), .rload_ohm(1.0e6), .voutp_v(voutp_rc), .voutn_v(voutn_rc), .iout_a(iout_rc),
           .en(1'b1));

  // 100 mV into 1 kOhm, powered down from 5 us to 15 us, awake again 3 us later
  mallard_drive #(.gm_s(1.0e-3), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12), .rout_pd_ohm(1.0e9),
                  .wake_s(3.0e-6))
    gated (.vin_v(vdc_v), .rload_ohm(1.0e3), .voutp_v(voutp_gated), .voutn_v(voutn_gated), .iout_a(iout_gated),
           .en(enable));

  // 1 uA into 1 MOhm, whose charge leaves through 2 R_pd = 1 MOhm and the load once powered
  // down, so the time constant falls from 643.6 ns to 325 ns
  mallard_drive #(.gm_s(10.0e-6), .g3_a_per_v3(0.0), .rout_ohm(50.0e6), .cout_f(1.3e-12), .rout_pd_ohm(500.0e3),
                  .wake_s(3.0e-6))
    floating (.vin_v(vdc_v), .rload_ohm(1.0e6), .voutp_v(voutp_float), .voutn_v(voutn_float), .iout_a(iout_float),
              .en(enable));

  // input sine
  initial vin_v = 0.0;
  always #1 vin_v = AMP_V * $sin(2.0 * PI * FREQ_HZ * $realtime * 1.0e-9);

  // DC input and the enable
  initial begin
    vdc_v = 0.1;
    enable = 1'b1;
    #5000 enable = 1'b0;
    #10000 enable = 1'b1;
  end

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
        unknown(voutp_delay) || unknown(voutn_delay) || unknown(iout_delay) ||
        unknown(voutp_gated) || unknown(voutn_gated) || unknown(iout_gated) ||
        unknown(voutp_float) || unknown(voutn_float) || unknown(iout_float)) begin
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

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // gated current before power-down, its largest magnitude from 10 ns after en falls until en
  // rises and from there until 10 ns before wake_s, then its value 50 ns after wake_s
  initial begin
    gated_down_peak = 0.0;
    gated_waking_peak = 0.0;
    #4900 gated_before = iout_gated;
    #110;
    repeat (9990) begin
      #1;
      if (magnitude(iout_gated) > gated_down_peak) gated_down_peak = magnitude(iout_gated);
    end
    repeat (2990) begin
      #1;
      if (magnitude(iout_gated) > gated_waking_peak) gated_waking_peak = magnitude(iout_gated);
    end
    #60 gated_woken = iout_gated;
  end

  // floating output before power-down and one power-down time constant later
  initial begin
    #4900 float_before = voutp_float - voutn_float;
    #425 float_at_tau = voutp_float - voutn_float;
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
    check("gated current before power-down, A", gated_before, 100.0e-6, 0.01e-6);
    check("gated current while powered down, largest, A", gated_down_peak, 0.0, 1.0e-9);
    check("gated current before wake_s, largest, A", gated_waking_peak, 0.0, 1.0e-9);
    check("gated current 50 ns after wake_s, A", gated_woken, 100.0e-6, 1.0e-6);
    check("floating differential output before power-down, V", float_before, 0.990099, 0.001);
    check("floating differential output 325 ns into power-down, V", float_at_tau, 0.990099 * $exp(-1.0), 0.002);
    if (failures != 0) $fatal(1, "mallard_drive_tb: %0d check(s) failed", failures);
    $display("mallard_drive_tb: every check passed");
    $finish;
  end

endmodule
