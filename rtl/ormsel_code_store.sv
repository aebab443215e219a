// Standby code store

module ormsel_code_store #(
    parameter logic [3:0] RESET_BAND = 4'd8,
    parameter logic [9:0] RESET_FINE = 10'd512
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       capture,
    input  logic [3:0] band_in,
    input  logic [9:0] fine_in,
    output logic [3:0] band,
    output logic [9:0] fine
);

  // Keep the codes taken on entry to standby
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      band <= RESET_BAND;
      fine <= RESET_FINE;
    end else if (capture) begin
      band <= band_in;
      fine <= fine_in;
    end

endmodule
