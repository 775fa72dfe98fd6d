// mallard-sine real-number model

`timescale 1ns / 1fs

module mallard_sine #(
  // md_sine: each load R_L and the image filter capacitor across dacp and dacn
  parameter real rl_ohm = 1.0e3,
  parameter real cfilter_f = 16.0e-12,

  // md_guard
  parameter real timeout_s = 100.0e-6,

  // driver, as model/mallard_drive.sv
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
  input  logic clk,
  input  logic rst_n,
  input  logic run,
  input  logic en,
  input  real  cell_a [0:15],
  input  real  rload_ohm,
  output real  vdac_v,
  output real  voutp_v,
  output real  voutn_v,
  output real  iout_a,
  output logic park,
  output logic unknown
);

  localparam logic [15:0] PARK = 16'h00ff;

  logic [15:0] ph, steer;
  logic tick;
  real idac_a, tau_s, decay, last_tick_ns;

  initial begin
    if (rl_ohm <= 0.0 || cfilter_f < 0.0 || timeout_s <= 0.0 || step_s <= 0.0)
      $fatal(1, "mallard_sine: R_L, filter, time-out or step out of range");
    tau_s = 2.0 * rl_ohm * cfilter_f;
    decay = $exp(-step_s / tau_s);
    last_tick_ns = 0.0;
    vdac_v = 0.0;
    park = 1'b1;
    steer = PARK;
    unknown = 1'b0;
  end

  // counter
  md_phase phase (.clk(clk), .rst_n(rst_n), .run(run), .ph(ph), .tick(tick));

  // guard timer, restarted by each edge of tick
  always @(tick) last_tick_ns = $realtime;

  // Step half a step ahead of the driver's model, so the two never sample on the same edge.
  initial begin
    #(step_s * 0.5e9);
    forever begin
      // guard and shifters: park forces cells 0 to 7 to dacp and 8 to 15 to dacn
      park = (en !== 1'b1) || ($realtime - last_tick_ns > timeout_s * 1.0e9);
      steer = park ? PARK : ph;
      unknown = $isunknown(steer);

      // md_sine: signed sum of the cells into R_L on each side
      idac_a = 0.0;
      for (int k = 0; k < 16; k++)
        idac_a += (steer[k] === 1'b1) ? cell_a[k] : (steer[k] === 1'b0) ? -cell_a[k] : 0.0;

      // image filter: 2 R_L across C, exact for a held input over one step
      vdac_v = decay * vdac_v + (1.0 - decay) * rl_ohm * idac_a;
      #(step_s * 1.0e9);
    end
  end

  // driver
  mallard_drive #(.gm_s(gm_s), .g3_a_per_v3(g3_a_per_v3), .delay_s(delay_s), .rout_ohm(rout_ohm),
                  .cout_f(cout_f), .vcm_v(vcm_v), .vout_min_v(vout_min_v), .vout_max_v(vout_max_v),
                  .rout_pd_ohm(rout_pd_ohm), .wake_s(wake_s), .step_s(step_s))
    drive (.vin_v(vdac_v), .rload_ohm(rload_ohm), .voutp_v(voutp_v), .voutn_v(voutn_v), .iout_a(iout_a),
           .en(en));

endmodule
