// mallard-drive real-number model

`timescale 1ns / 1fs

module mallard_drive #(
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
  parameter real step_s = 1.0e-9
) (
  input  real vin_v,
  input  real rload_ohm,
  output real voutp_v,
  output real voutn_v,
  output real iout_a,
  input  logic en
);

  real vdelayed_v, vcore_v, icore_a, gtotal_s, vfinal_v, vlast_v, decay, vdiff_v, vlimit_v, vhalf_v, vshift_v;
  real rshunt_ohm, rise_ns;
  logic awake, en_previous;

  // largest differential swing, one output at each limit
  initial begin
    vlimit_v = vout_max_v - vout_min_v;
    if (vcm_v <= vout_min_v || vcm_v >= vout_max_v || step_s <= 0.0 || delay_s < 0.0 || rout_ohm <= 0.0 ||
        cout_f <= 0.0 || rout_pd_ohm <= 0.0 || wake_s < 0.0)
      $fatal(1, "mallard_drive: compliance, step, rout, cout or wake leaves no valid output");
    vdelayed_v = 0.0;
    vlast_v = 0.0;
    vdiff_v = 0.0;
    voutp_v = vcm_v;
    voutn_v = vcm_v;
    iout_a = 0.0;

    // An enable that is already high at the first step counts as long settled, so a run starts awake.
    en_previous = 1'b1;
    rise_ns = -wake_s * 1.0e9;
  end

  // input delay, transport so that every sample is kept
  always @(vin_v) vdelayed_v <= #(delay_s * 1.0e9) vin_v;

  always begin
    #(step_s * 1.0e9);

    // transconductance with its third-order term
    vcore_v = (delay_s > 0.0) ? vdelayed_v : vin_v;
    icore_a = gm_s * vcore_v + g3_a_per_v3 * vcore_v * vcore_v * vcore_v;

    // Power-down stops the core at once, and it returns wake_s after en rises. Until then
    // only the keepers load the outputs. en is sampled at each step, and x or z counts as low.
    // The 1 fs allowance keeps rounding in wake_s from costing a whole step.
    if (en === 1'b1 && en_previous !== 1'b1) rise_ns = $realtime;
    en_previous = en;
    awake = (en === 1'b1) && ($realtime - rise_ns >= wake_s * 1.0e9 - 1.0e-6);
    if (!awake) icore_a = 0.0;
    rshunt_ohm = awake ? rout_ohm : rout_pd_ohm;

    // A load of zero ohms or less is a short, so the core current flows through it whole.
    if (rload_ohm <= 0.0) begin
      vdiff_v = 0.0;
      vlast_v = 0.0;
      iout_a = icore_a;
    end else begin
      // output node: each output's R || C in series, so 2 R || C/2 across the load
      gtotal_s = 1.0 / (2.0 * rshunt_ohm) + 1.0 / rload_ohm;
      vfinal_v = icore_a / gtotal_s;

      // The final value ramps across the step, so the output neither leads nor lags the input.
      decay = $exp(-step_s * gtotal_s / (cout_f / 2.0));
      vdiff_v = decay * vdiff_v + (1.0 - decay) * vlast_v
                + (vfinal_v - vlast_v) * (1.0 - (1.0 - decay) * (cout_f / 2.0) / (step_s * gtotal_s));
      vlast_v = vfinal_v;

      // compliance clipping
      if (vdiff_v > vlimit_v) vdiff_v = vlimit_v;
      if (vdiff_v < -vlimit_v) vdiff_v = -vlimit_v;
      iout_a = vdiff_v / rload_ohm;
    end

    // The common mode gives way once one output sits at its limit.
    vhalf_v = (vdiff_v < 0.0 ? -vdiff_v : vdiff_v) / 2.0;
    vshift_v = 0.0;
    if (vcm_v + vhalf_v > vout_max_v) vshift_v = vout_max_v - vcm_v - vhalf_v;
    if (vcm_v - vhalf_v < vout_min_v) vshift_v = vout_min_v - vcm_v + vhalf_v;
    voutp_v = vcm_v + vshift_v + vdiff_v / 2.0;
    voutn_v = vcm_v + vshift_v - vdiff_v / 2.0;
  end

endmodule
