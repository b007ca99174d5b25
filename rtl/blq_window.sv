// Feedback count windows.
// Two saturating counters on FB take turns, so that lock detect can run windows back to back while the counter of
// the last window is still being read. A window opens and closes on falling REF_CLK edges, half a period away from
// the edges that the locked loop aligns, and its enable reaches FB through a two-flop synchroniser. Each counter is
// held cleared from the REF_CLK domain while no window owns it, and is read READ_CYCLES after its window has closed.
module blq_window (
  input  logic       ref_clk,
  input  logic       ref_reset_n,
  input  logic       fb,
  input  logic       start,
  input  logic       continuous,
  input  logic       abort,
  output logic       done,
  output logic [7:0] count
);

  `include "blq_params.svh"

  localparam int PHASE_BITS = $clog2(WINDOW_CYCLES);
  localparam int READ_BITS = $clog2(READ_CYCLES);

  logic                  active;
  logic                  select;
  logic [PHASE_BITS-1:0] phase;
  logic                  read_pending;
  logic                  read_select;
  logic [READ_BITS-1:0]  read_timer;
  logic                  clear_a, clear_b;
  logic                  enable_a, enable_b;
  logic [1:0]            sync_a, sync_b;
  logic [7:0]            count_a, count_b;

  // window and read timing
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      active       <= 1'b0;
      select       <= 1'b0;
      phase        <= '0;
      read_pending <= 1'b0;
      read_select  <= 1'b0;
      read_timer   <= '0;
      clear_a      <= 1'b1;
      clear_b      <= 1'b1;
      done         <= 1'b0;
      count        <= 8'd0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        active       <= 1'b0;
        read_pending <= 1'b0;
        clear_a      <= 1'b1;
        clear_b      <= 1'b1;
      end else begin
        if (active) begin
          phase <= phase + 1'b1;
          if (phase == PHASE_BITS'(WINDOW_CYCLES - 1)) begin
            phase        <= '0;
            select       <= ~select;
            read_pending <= 1'b1;
            read_select  <= select;
            read_timer   <= '0;
            if (!continuous)
              active <= 1'b0;
            else if (select)
              clear_a <= 1'b0;
            else
              clear_b <= 1'b0;
          end
        end else if (start) begin
          active <= 1'b1;
          phase  <= '0;
          if (select)
            clear_b <= 1'b0;
          else
            clear_a <= 1'b0;
        end

        // The counter has stopped by now, so its bits are stable when they are taken into REF_CLK.
        if (read_pending) begin
          read_timer <= read_timer + 1'b1;
          if (read_timer == READ_BITS'(READ_CYCLES - 1)) begin
            read_pending <= 1'b0;
            done         <= 1'b1;
            count        <= read_select ? count_b : count_a;
            if (read_select)
              clear_b <= 1'b1;
            else
              clear_a <= 1'b1;
          end
        end
      end
    end

  // enables on the falling edge
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      enable_a <= 1'b0;
      enable_b <= 1'b0;
    end else begin
      enable_a <= active & ~select;
      enable_b <= active & select;
    end

  // counters on FB
  always_ff @(posedge fb or posedge clear_a)
    if (clear_a) begin
      sync_a  <= 2'b00;
      count_a <= 8'd0;
    end else begin
      sync_a <= {sync_a[0], enable_a};
      if (sync_a[1] && count_a != 8'(COUNT_MAX))
        count_a <= count_a + 1'b1;
    end

  always_ff @(posedge fb or posedge clear_b)
    if (clear_b) begin
      sync_b  <= 2'b00;
      count_b <= 8'd0;
    end else begin
      sync_b <= {sync_b[0], enable_b};
      if (sync_b[1] && count_b != 8'(COUNT_MAX))
        count_b <= count_b + 1'b1;
    end

endmodule
