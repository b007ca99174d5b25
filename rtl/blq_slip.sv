// Cycle-slip check for lock detect.
// FB flips a toggle in its own domain, and the toggle is taken on every falling REF_CLK edge through two flops. A
// locked loop flips it exactly once between two falling edges, half a period from where it is taken, so two equal
// samples in a row mean that a reference or feedback edge went missing or came extra.
module blq_slip (
  input  logic ref_clk,
  input  logic ref_reset_n,
  input  logic fb,
  output logic slip
);

  logic fb_toggle;
  logic toggle_first, toggle_synced, toggle_previous;

  // The reset is released on REF_CLK, so the toggle's first FB edge may go either way. Only its flips count.
  always_ff @(posedge fb or negedge ref_reset_n)
    if (!ref_reset_n)
      fb_toggle <= 1'b0;
    else
      fb_toggle <= ~fb_toggle;

  // samples on the falling edge
  always_ff @(negedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      toggle_first    <= 1'b0;
      toggle_synced   <= 1'b0;
      toggle_previous <= 1'b0;
    end else begin
      toggle_first    <= fb_toggle;
      toggle_synced   <= toggle_first;
      toggle_previous <= toggle_synced;
    end

  assign slip = toggle_synced == toggle_previous;

endmodule
