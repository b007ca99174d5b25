// Two-flop synchroniser with asynchronous reset
module blq_sync #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic reset_n,
  input  logic d,
  output logic q
);

  logic first;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      first <= RESET_VALUE;
      q     <= RESET_VALUE;
    end else begin
      first <= d;
      q     <= first;
    end

endmodule
