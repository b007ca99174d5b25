// APB registers, status crossing and reference watchdog on PCLK.
// Settings go to REF_CLK as static levels, and a restart toggle tells the sequencer to take them up. Status comes
// back through synchronisers, and the feedback count through a toggle that flips once per window. The watchdog
// sets ref_lost when the divided REF_CLK stops toggling, because logic on REF_CLK cannot see its own clock missing.
module blq_regs (
  input  logic       pclk,
  input  logic       presetn,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [2:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       lock,

  // settings
  output logic       run,
  output logic       relock_on_loss,
  output logic       restart_toggle,
  output logic [2:0] n_sel,
  output logic       override_en,
  output logic [2:0] override_band,
  output logic       ref_lost,

  // status from REF_CLK
  input  logic       locked,
  input  logic       cal_fail,
  input  logic [2:0] band,
  input  logic       loss_toggle,
  input  logic       count_toggle,
  input  logic [7:0] last_count,
  input  logic       ref_toggle,
  input  logic       restart_ack
);

  `include "blq_params.svh"

  localparam logic [2:0] CTRL = 3'd0, DIV = 3'd1, BAND = 3'd2, STATUS = 3'd3, COUNT = 3'd4;
  localparam int QUIET_BITS = $clog2(WATCHDOG_CYCLES + 1);

  // status synchronisers
  logic locked_synced, cal_fail_synced, loss_synced, count_synced, ref_synced, ack_synced;
  logic [2:0] band_synced;

  blq_sync locked_sync   (.clk(pclk), .reset_n(presetn), .d(locked),       .q(locked_synced));
  blq_sync cal_fail_sync (.clk(pclk), .reset_n(presetn), .d(cal_fail),     .q(cal_fail_synced));
  blq_sync loss_sync     (.clk(pclk), .reset_n(presetn), .d(loss_toggle),  .q(loss_synced));
  blq_sync count_sync    (.clk(pclk), .reset_n(presetn), .d(count_toggle), .q(count_synced));
  blq_sync ref_sync      (.clk(pclk), .reset_n(presetn), .d(ref_toggle),   .q(ref_synced));
  blq_sync ack_sync      (.clk(pclk), .reset_n(presetn), .d(restart_ack),  .q(ack_synced));

  // The band changes only between windows, so a reading taken as it crosses is one of two adjacent settings.
  for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : band_bits
    blq_sync band_sync (.clk(pclk), .reset_n(presetn), .d(band[bit_index]), .q(band_synced[bit_index]));
  end

  logic loss_seen, count_seen, ref_seen;
  logic [7:0] count_held;
  logic [QUIET_BITS-1:0] quiet;
  logic loss_sticky, search_ref_lost;
  logic was_pending;

  wire write = psel & penable & pwrite;
  wire ref_edge = ref_synced ^ ref_seen;
  wire ref_gone = quiet == QUIET_BITS'(WATCHDOG_CYCLES);
  wire ref_back = ref_lost & ref_edge;
  wire write_restart = write && paddr == CTRL && pwdata[1];
  wire write_div = write && paddr == DIV && pwdata[2:0] <= 3'd4;
  wire write_band = write && paddr == BAND;
  wire restart = write_restart | (run & (write_div | write_band)) | ref_back;
  wire restart_pending = restart_toggle ^ ack_synced;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      run             <= 1'b1;
      relock_on_loss  <= 1'b1;
      restart_toggle  <= 1'b0;
      n_sel           <= 3'd4;
      override_en     <= 1'b0;
      override_band   <= 3'd0;
      ref_lost        <= 1'b0;
      loss_sticky     <= 1'b0;
      search_ref_lost <= 1'b0;
      loss_seen       <= 1'b0;
      count_seen      <= 1'b0;
      ref_seen        <= 1'b0;
      count_held      <= 8'd0;
      quiet           <= '0;
      lock            <= 1'b0;
      was_pending     <= 1'b0;
    end else begin
      // registers
      if (write && paddr == CTRL) begin
        run            <= pwdata[0];
        relock_on_loss <= pwdata[2];
      end
      if (write_div)
        n_sel <= pwdata[2:0];
      if (write_band) begin
        override_en   <= pwdata[3];
        override_band <= pwdata[2:0];
      end
      if (restart)
        restart_toggle <= ~restart_toggle;

      // watchdog
      ref_seen <= ref_synced;
      if (ref_edge)
        quiet <= '0;
      else if (!ref_gone)
        quiet <= quiet + 1'b1;
      if (ref_edge)
        ref_lost <= 1'b0;
      else if (ref_gone)
        ref_lost <= 1'b1;

      // A reference that goes missing before lock leaves the search unable to finish, so it counts as cal_fail.
      if (restart || !run)
        search_ref_lost <= 1'b0;
      else if (ref_gone && !ref_lost && !locked_synced)
        search_ref_lost <= 1'b1;

      // loss of lock, written 1 to clear
      loss_seen <= loss_synced;
      if ((loss_synced ^ loss_seen) || (ref_gone && !ref_lost))
        loss_sticky <= 1'b1;
      else if (write && paddr == STATUS && pwdata[1])
        loss_sticky <= 1'b0;

      count_seen <= count_synced;
      if (count_synced ^ count_seen)
        count_held <= last_count;

      // Status from REF_CLK is stale until the sequencer has taken up a restart. The extra cycle covers the
      // acknowledge crossing ahead of the status it clears.
      was_pending <= restart_pending;

      lock <= run & locked_synced & ~ref_gone & ~ref_lost & ~restart & ~restart_pending & ~was_pending;
    end

  // read data
  logic [7:0] read_data;

  wire calibration_failed = (cal_fail_synced & ~restart_pending & ~was_pending) | search_ref_lost;

  always_comb
    case (paddr)
      CTRL:    read_data = {5'd0, relock_on_loss, 1'b0, run};
      DIV:     read_data = {5'd0, n_sel};
      BAND:    read_data = {4'd0, override_en, override_band};
      STATUS:  read_data = {1'b0, band_synced, ref_lost, calibration_failed, loss_sticky, lock};
      COUNT:   read_data = count_held;
      default: read_data = 8'd0;
    endcase

  assign prdata = psel ? read_data : 8'd0;

endmodule
