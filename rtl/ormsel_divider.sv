// Serial divider

module ormsel_divider (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        start,
    input  logic [31:0] dividend,
    input  logic [15:0] divisor,
    output logic [31:0] quotient,
    output logic        done
);

  logic [15:0] remainder;
  logic [16:0] trial, second_trial;
  logic [15:0] first_remainder;
  logic [31:0] first_quotient;
  logic [3:0]  count;
  logic        busy;

  // Take two quotient bits a cycle, restoring on a borrow
  // The dividend shifts out of the top of quotient as the quotient bits shift in below.
  // A zero divisor never borrows, so the quotient saturates to all ones.
  assign trial           = {remainder, quotient[31]} - {1'b0, divisor};
  assign first_remainder = trial[16] ? {remainder[14:0], quotient[31]} : trial[15:0];
  assign first_quotient  = {quotient[30:0], !trial[16]};
  assign second_trial    = {first_remainder, first_quotient[31]} - {1'b0, divisor};

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      remainder <= '0;
      quotient  <= '0;
      count     <= '0;
      busy      <= 1'b0;
      done      <= 1'b0;
    end else if (start) begin
      remainder <= '0;
      quotient  <= dividend;
      count     <= '0;
      busy      <= 1'b1;
      done      <= 1'b0;
    end else if (busy) begin
      remainder <= second_trial[16] ? {first_remainder[14:0], first_quotient[31]} : second_trial[15:0];
      quotient  <= {first_quotient[30:0], !second_trial[16]};
      count     <= count + 4'd1;
      busy      <= count != 4'd15;
      done      <= count == 4'd15;
    end else begin
      done <= 1'b0;
    end

endmodule
