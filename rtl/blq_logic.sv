// Blaquad control logic: sequencer, feedback count windows, slip check and registers
module blq_logic (
  // APB
  input  logic       PCLK,
  input  logic       PRESETN,
  input  logic       PSEL,
  input  logic       PENABLE,
  input  logic       PWRITE,
  input  logic [2:0] PADDR,
  input  logic [7:0] PWDATA,
  output logic [7:0] PRDATA,
  output logic       LOCK,

  // loop
  input  logic       REF_CLK,
  input  logic       FB,
  input  logic       RCK,
  output logic       N0,
  output logic       N1,
  output logic       N2,
  output logic       B0,
  output logic       B1,
  output logic       B2,
  output logic       CP_EN,
  output logic       PRE,
  output logic       PREB,
  output logic       PRE_LOW,
  output logic       PRE_HIGH,
  output logic       PD
);

  logic       run, relock_on_loss, restart_toggle, override_en, ref_lost;
  logic [2:0] n_sel, override_band, band;
  logic       locked, cal_fail, loss_toggle, count_toggle, ref_toggle, restart_ack;
  logic [7:0] last_count, window_count, ratio_count;
  logic       window_start, window_continuous, window_abort, window_done, slip;
  logic       pump_enable, preset, preset_low, preset_high;

  // REF_CLK reset: asserted at once, released on REF_CLK
  logic [1:0] ref_reset;

  always_ff @(posedge REF_CLK or negedge PRESETN)
    if (!PRESETN)
      ref_reset <= 2'b00;
    else
      ref_reset <= {ref_reset[0], 1'b1};

  wire ref_reset_n = ref_reset[1];

  blq_regs registers (
    .pclk(PCLK), .presetn(PRESETN), .psel(PSEL), .penable(PENABLE), .pwrite(PWRITE), .paddr(PADDR),
    .pwdata(PWDATA), .prdata(PRDATA), .lock(LOCK),
    .run(run), .relock_on_loss(relock_on_loss), .restart_toggle(restart_toggle), .n_sel(n_sel),
    .override_en(override_en), .override_band(override_band), .ref_lost(ref_lost),
    .locked(locked), .cal_fail(cal_fail), .band(band), .loss_toggle(loss_toggle), .count_toggle(count_toggle),
    .last_count(last_count), .ref_toggle(ref_toggle), .restart_ack(restart_ack)
  );

  blq_sequencer sequencer (
    .ref_clk(REF_CLK), .ref_reset_n(ref_reset_n),
    .run(run), .restart_toggle(restart_toggle), .relock_on_loss(relock_on_loss), .n_sel(n_sel),
    .override_en(override_en), .override_band(override_band),
    .window_start(window_start), .window_continuous(window_continuous), .window_abort(window_abort),
    .window_done(window_done), .window_count(window_count), .ratio_count(ratio_count), .slip(slip),
    .band(band), .pump_enable(pump_enable), .preset(preset), .preset_low(preset_low), .preset_high(preset_high),
    .locked(locked), .cal_fail(cal_fail), .loss_toggle(loss_toggle), .count_toggle(count_toggle),
    .last_count(last_count), .ref_toggle(ref_toggle), .restart_ack(restart_ack)
  );

  blq_window windows (
    .ref_clk(REF_CLK), .ref_reset_n(ref_reset_n), .fb(FB),
    .start(window_start), .continuous(window_continuous), .abort(window_abort),
    .done(window_done), .count(window_count)
  );

  // the prescaled ring, counted over the same windows
  blq_window ratio_windows (
    .ref_clk(REF_CLK), .ref_reset_n(ref_reset_n), .fb(RCK),
    .start(window_start), .continuous(window_continuous), .abort(window_abort),
    .done(), .count(ratio_count)
  );

  blq_slip slips (.ref_clk(REF_CLK), .ref_reset_n(ref_reset_n), .fb(FB), .slip(slip));

  // Analog controls. A lost reference or power-down opens the loop and presets VCTRL to VMID.
  wire hold = ref_lost | ~run;

  assign {N2, N1, N0} = n_sel;
  assign {B2, B1, B0} = band;
  assign CP_EN    = pump_enable & ~hold;
  assign PRE      = preset | hold;
  assign PREB     = ~PRE;
  assign PRE_LOW  = preset_low & ~hold;
  assign PRE_HIGH = preset_high & ~hold;
  assign PD       = ~run;

endmodule
