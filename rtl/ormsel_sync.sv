// Two-flop synchroniser

module ormsel_sync #(
    parameter int WIDTH = 1
) (
    input  logic             clk,
    input  logic             reset_n,
    input  logic [WIDTH-1:0] in,
    output logic [WIDTH-1:0] out
);

  logic [WIDTH-1:0] stage;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      stage <= '0;
      out   <= '0;
    end else begin
      stage <= in;
      out   <= stage;
    end

endmodule
