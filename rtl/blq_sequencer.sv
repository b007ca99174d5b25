// Start-up sequencer on REF_CLK.
// After bias settle it searches the eight bands with VCTRL held at a preset, counting FB over a 64-cycle window for
// each probe: three binary steps, then the better of the two bands around the target. A search that ends on band 0
// or 7 counts again at the end of that band's control range and needs a count of tuning margin there. The loop is
// then closed, and lock is declared after three exact windows in a row without a slip, each with the prescaled ring
// at its share of the count (cal_fail otherwise). After lock, any other count or a single slip is a loss, and only a
// new acquisition from bias settle can raise lock again.
module blq_sequencer (
  input  logic       ref_clk,
  input  logic       ref_reset_n,

  // settings from PCLK, static while their restart toggle crosses
  input  logic       run,
  input  logic       restart_toggle,
  input  logic       relock_on_loss,
  input  logic [2:0] n_sel,
  input  logic       override_en,
  input  logic [2:0] override_band,

  // windows
  output logic       window_start,
  output logic       window_continuous,
  output logic       window_abort,
  input  logic       window_done,
  input  logic [7:0] window_count,
  input  logic [7:0] ratio_count,
  input  logic       slip,

  // analog controls
  output logic [2:0] band,
  output logic       pump_enable,
  output logic       preset,
  output logic       preset_low,
  output logic       preset_high,

  // status towards PCLK
  output logic       locked,
  output logic       cal_fail,
  output logic       loss_toggle,
  output logic       count_toggle,
  output logic [7:0] last_count,
  output logic       ref_toggle,
  output logic       restart_ack
);

  `include "blq_params.svh"

  typedef enum logic [2:0] {IDLE, BIAS, SEARCH, END_CHECK, CLOSE, TRACK, FAIL} state_t;

  localparam logic [7:0] TARGET = 8'(WINDOW_CYCLES);
  localparam logic [7:0] FLOOR = 8'(COUNT_FLOOR);
  localparam logic [7:0] SATURATED = 8'(COUNT_MAX);
  localparam logic [7:0] END_LOW_LIMIT = 8'(WINDOW_CYCLES - END_MARGIN);
  localparam logic [7:0] END_HIGH_LIMIT = 8'(WINDOW_CYCLES + END_MARGIN);

  state_t     state;
  logic [7:0] timer;
  logic       counting;
  logic [1:0] step;
  logic [2:0] lower;
  logic       lower_counted;
  logic [7:0] lower_count;
  logic [7:0] upper_count;
  logic [4:0] windows;
  logic [1:0] exact_run;
  logic       acquiring;
  logic       slip_seen;
  logic [2:0] n_sel_held;
  logic       override_held;
  logic [2:0] override_band_held;
  logic       pump_request, preset_request;
  logic [REF_TOGGLE_BIT:0] ref_divider;

  // settings into REF_CLK
  logic run_synced, run_seen, restart_synced, restart_seen, relock_synced;

  blq_sync run_sync     (.clk(ref_clk), .reset_n(ref_reset_n), .d(run),            .q(run_synced));
  blq_sync restart_sync (.clk(ref_clk), .reset_n(ref_reset_n), .d(restart_toggle), .q(restart_synced));
  blq_sync relock_sync  (.clk(ref_clk), .reset_n(ref_reset_n), .d(relock_on_loss), .q(relock_synced));

  wire begin_sequence = (restart_synced ^ restart_seen) | (run_synced & ~run_seen);

  // search decision for the probe just counted
  logic       probe_valid, probe_slow;
  logic [2:0] next_lower;
  logic       next_lower_counted;
  logic [7:0] next_lower_count, next_upper_count;
  logic [2:0] chosen;
  logic       chosen_inside;
  logic [2:0] band_min, band_max;

  always_comb begin
    // A count under the floor, or one no higher than a slower band's, comes from a divider that does not follow
    // the ring, so it is taken as too fast.
    if (step == 2'd3)
      probe_valid = window_count >= FLOOR && window_count < upper_count;
    else
      probe_valid = window_count >= FLOOR && (!lower_counted || window_count > lower_count);
    probe_slow = probe_valid && window_count <= TARGET;

    next_lower         = probe_slow ? band : lower;
    next_lower_counted = probe_slow | lower_counted;
    next_lower_count   = probe_slow ? window_count : lower_count;
    next_upper_count   = probe_slow ? upper_count : (probe_valid ? window_count : SATURATED);
  end

  always_comb begin
    if (!next_lower_counted)
      chosen = 3'd0;
    else if (next_lower == 3'd7)
      chosen = 3'd7;
    else if (next_upper_count - TARGET < TARGET - next_lower_count)
      chosen = next_lower + 3'd1;
    else
      chosen = next_lower;
  end

  always_comb begin
    case (n_sel_held)
      3'd0:    begin band_min = 3'(BAND_MIN_0); band_max = 3'(BAND_MAX_0); end
      3'd1:    begin band_min = 3'(BAND_MIN_1); band_max = 3'(BAND_MAX_1); end
      3'd2:    begin band_min = 3'(BAND_MIN_2); band_max = 3'(BAND_MAX_2); end
      3'd3:    begin band_min = 3'(BAND_MIN_3); band_max = 3'(BAND_MAX_3); end
      default: begin band_min = 3'(BAND_MIN_4); band_max = 3'(BAND_MAX_4); end
    endcase
    chosen_inside = chosen >= band_min && chosen <= band_max;
  end

  // End-band verdict. Band 0 at 0.30 V must count at least END_MARGIN under the target and band 7 at 0.80 V at least
  // END_MARGIN over it, because a band that only just reaches leaves VCTRL railed (FB at twice its rate at ss_hot,
  // n_sel 2, counts exactly 64 on band 0).
  logic end_out_of_reach;

  always_comb
    if (band == 3'd0)
      end_out_of_reach = window_count < FLOOR || window_count > END_LOW_LIMIT;
    else
      end_out_of_reach = window_count >= FLOOR && window_count > lower_count && window_count < END_HIGH_LIMIT;

  // Ratio check. An exact FB count with the prescaled ring off its share means a divider chain that skips or
  // doubles, so the loop sits at the wrong frequency.
  logic [8:0] ratio_target;

  always_comb ratio_target = 9'((WINDOW_CYCLES * 2 / RATIO_CYCLES) * (12 + int'(n_sel_held)));

  wire ratio_wrong = 9'(ratio_count) > ratio_target + 9'(RATIO_MARGIN) ||
                     9'(ratio_count) + 9'(RATIO_MARGIN) < ratio_target;

  // lock detect
  wire window_exact = window_count == TARGET;
  wire window_clean = window_exact && !slip_seen && !slip;
  wire lock_reached = window_clean && 32'(exact_run) + 1 >= LOCK_WINDOWS;
  wire lock_lost = locked && (slip || (window_done && !window_exact));

  // band search and end-band check: settle, then open one count window
  task automatic settle_then_count();
    if (timer != 8'd0)
      timer <= timer - 1'b1;
    else begin
      window_start <= 1'b1;
      counting     <= 1'b1;
    end
  endtask

  // sequence
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state              <= IDLE;
      timer              <= 8'd0;
      counting           <= 1'b0;
      step               <= 2'd0;
      lower              <= 3'd0;
      lower_counted      <= 1'b0;
      lower_count        <= 8'd0;
      upper_count        <= SATURATED;
      windows            <= 5'd0;
      exact_run          <= 2'd0;
      acquiring          <= 1'b0;
      slip_seen          <= 1'b0;
      n_sel_held         <= 3'd4;
      override_held      <= 1'b0;
      override_band_held <= 3'd0;
      band               <= 3'd4;
      pump_request       <= 1'b0;
      preset_request     <= 1'b1;
      preset_low         <= 1'b0;
      preset_high        <= 1'b0;
      locked             <= 1'b0;
      cal_fail           <= 1'b0;
      loss_toggle        <= 1'b0;
      count_toggle       <= 1'b0;
      last_count         <= 8'd0;
      run_seen           <= 1'b0;
      restart_seen       <= 1'b0;
      window_start       <= 1'b0;
      window_abort       <= 1'b1;
    end else begin
      run_seen     <= run_synced;
      restart_seen <= restart_synced;
      window_start <= 1'b0;
      window_abort <= 1'b0;

      if (window_done) begin
        last_count   <= window_count;
        count_toggle <= ~count_toggle;
      end

      if (!run_synced) begin
        state          <= IDLE;
        window_abort   <= 1'b1;
        locked         <= 1'b0;
        pump_request   <= 1'b0;
        preset_request <= 1'b1;
        preset_low     <= 1'b0;
        preset_high    <= 1'b0;
      end else if (begin_sequence) begin
        n_sel_held         <= n_sel;
        override_held      <= override_en;
        override_band_held <= override_band;
        state              <= BIAS;
        timer              <= 8'(BIAS_CYCLES - 1);
        band               <= override_en ? override_band : 3'd4;
        window_abort       <= 1'b1;
        locked             <= 1'b0;
        cal_fail           <= 1'b0;
        pump_request       <= 1'b0;
        preset_request     <= 1'b1;
        preset_low         <= 1'b0;
        preset_high        <= 1'b0;
      end else begin
        case (state)
          BIAS:
            if (timer != 8'd0)
              timer <= timer - 1'b1;
            else if (override_held) begin
              state          <= CLOSE;
              timer          <= 8'(CLOSE_CYCLES - 1);
              band           <= override_band_held;
              pump_request   <= 1'b1;
              preset_request <= 1'b0;
            end else begin
              state         <= SEARCH;
              timer         <= 8'(SETTLE_CYCLES - 1);
              counting      <= 1'b0;
              step          <= 2'd0;
              band          <= 3'd4;
              lower         <= 3'd0;
              lower_counted <= 1'b0;
              lower_count   <= 8'd0;
              upper_count   <= SATURATED;
            end

          SEARCH:
            if (!counting)
              settle_then_count();
            else if (window_done) begin
              lower         <= next_lower;
              lower_counted <= next_lower_counted;
              lower_count   <= next_lower_count;
              upper_count   <= next_upper_count;
              counting      <= 1'b0;
              timer         <= 8'(SETTLE_CYCLES - 1);

              if (step < 2'd2) begin
                step <= step + 1'b1;
                band <= next_lower + (3'd2 >> step);
              end else if (step == 2'd2 && !next_lower_counted) begin
                // band 0 is the one neighbour that no binary step has counted
                step <= 2'd3;
                band <= 3'd0;
              end else if (!chosen_inside) begin
                state    <= FAIL;
                band     <= chosen;
                cal_fail <= 1'b1;
              end else if (chosen == 3'd0 || chosen == 3'd7) begin
                state       <= END_CHECK;
                timer       <= 8'(END_SETTLE_CYCLES - 1);
                band        <= chosen;
                preset_low  <= chosen == 3'd0;
                preset_high <= chosen == 3'd7;
              end else begin
                state          <= CLOSE;
                timer          <= 8'(CLOSE_CYCLES - 1);
                band           <= chosen;
                pump_request   <= 1'b1;
                preset_request <= 1'b0;
              end
            end

          END_CHECK:
            if (!counting)
              settle_then_count();
            else if (window_done) begin
              counting <= 1'b0;
              if (end_out_of_reach) begin
                state       <= FAIL;
                cal_fail    <= 1'b1;
                preset_low  <= 1'b0;
                preset_high <= 1'b0;
              end else begin
                state          <= CLOSE;
                timer          <= 8'(CLOSE_CYCLES - 1);
                pump_request   <= 1'b1;
                preset_request <= 1'b0;
              end
            end

          CLOSE:
            if (timer != 8'd0)
              timer <= timer - 1'b1;
            else begin
              state        <= TRACK;
              window_start <= 1'b1;
              windows      <= 5'd0;
              exact_run    <= 2'd0;
              acquiring    <= 1'b1;
              slip_seen    <= 1'b0;
              preset_low   <= 1'b0;
              preset_high  <= 1'b0;
            end

          TRACK: begin
            if (slip)
              slip_seen <= 1'b1;

            if (lock_lost) begin
              locked      <= 1'b0;
              loss_toggle <= ~loss_toggle;
              // Relock through a short bias step, which presets VMID and then searches or takes the override.
              if (relock_synced) begin
                state          <= BIAS;
                window_abort   <= 1'b1;
                timer          <= 8'(SETTLE_CYCLES - 1);
                band           <= override_held ? override_band_held : 3'd4;
                pump_request   <= 1'b0;
                preset_request <= 1'b1;
              end
            end else if (window_done) begin
              slip_seen <= 1'b0;
              if (window_clean)
                exact_run <= exact_run == 2'd3 ? exact_run : exact_run + 1'b1;
              else
                exact_run <= 2'd0;

              // Only the acquisition that follows bias settle may raise lock. After a loss without relock the
              // windows keep counting for COUNT, and lock waits for a restart.
              if (acquiring) begin
                if (window_exact && ratio_wrong) begin
                  state          <= FAIL;
                  window_abort   <= 1'b1;
                  cal_fail       <= 1'b1;
                  pump_request   <= 1'b0;
                  preset_request <= 1'b1;
                end else if (lock_reached) begin
                  locked    <= 1'b1;
                  acquiring <= 1'b0;
                end else begin
                  windows <= windows + 1'b1;
                  if (32'(windows) + 1 >= LOCK_TIMEOUT_WINDOWS) begin
                    state          <= FAIL;
                    window_abort   <= 1'b1;
                    cal_fail       <= 1'b1;
                    pump_request   <= 1'b0;
                    preset_request <= 1'b1;
                  end
                end
              end
            end
          end

          FAIL: begin
            window_abort   <= 1'b1;
            pump_request   <= 1'b0;
            preset_request <= 1'b1;
          end

          default: ;
        endcase
      end
    end

  assign window_continuous = state == TRACK;
  assign restart_ack = restart_seen;

  // The pump and the preset change on the falling edge, half a period from the edges that the detector compares.
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      pump_enable <= 1'b0;
      preset      <= 1'b1;
    end else begin
      pump_enable <= pump_request;
      preset      <= preset_request;
    end

  // slow copy of REF_CLK for the watchdog
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n)
      ref_divider <= '0;
    else
      ref_divider <= ref_divider + 1'b1;

  assign ref_toggle = ref_divider[REF_TOGGLE_BIT];

endmodule
