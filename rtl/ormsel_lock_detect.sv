// Lock and loss-of-lock detector

module ormsel_lock_detect #(
    parameter int WINDOW_CYCLES    = 16,
    parameter int LOCK_STEPS       = 5,
    parameter int LOSS_STEPS       = 10,
    parameter int LOSS_SATURATIONS = 4
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               restart,
    input  logic signed [6:0]  error,
    input  logic               saturated,
    output logic               lock,
    output logic               loss_of_lock,
    output logic signed [15:0] window_sum,
    output logic [15:0]        cycles_to_lock
);

  logic [3:0]         window_cycle;
  logic [9:0]         magnitude_sum;
  logic signed [10:0] signed_sum;
  logic [4:0]         saturation_count;
  logic [9:0]         magnitude_total;
  logic signed [10:0] signed_total;
  logic [4:0]         saturation_total;
  logic [5:0]         magnitude;

  // Add the current cycle
  assign magnitude        = error < 0 ? 6'(-error) : 6'(error);
  assign magnitude_total  = magnitude_sum + 10'(magnitude);
  assign signed_total     = signed_sum + 11'(error);
  assign saturation_total = saturation_count + 5'(saturated);

  // Judge each window
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      window_cycle     <= '0;
      magnitude_sum    <= '0;
      signed_sum       <= '0;
      saturation_count <= '0;
      window_sum       <= '0;
      lock             <= 1'b0;
      loss_of_lock     <= 1'b0;
    end else if (restart || !enable) begin
      window_cycle     <= '0;
      magnitude_sum    <= '0;
      signed_sum       <= '0;
      saturation_count <= '0;
      lock             <= 1'b0;
      if (restart) loss_of_lock <= 1'b0;
    end else if (window_cycle == 4'(WINDOW_CYCLES - 1)) begin
      window_cycle     <= '0;
      magnitude_sum    <= '0;
      signed_sum       <= '0;
      saturation_count <= '0;
      window_sum       <= 16'(signed_total);
      if (magnitude_total < 10'(WINDOW_CYCLES * LOCK_STEPS)) lock <= 1'b1;
      else if (lock && (magnitude_total > 10'(WINDOW_CYCLES * LOSS_STEPS)
                        || saturation_total >= 5'(LOSS_SATURATIONS))) begin
        lock         <= 1'b0;
        loss_of_lock <= 1'b1;
      end
    end else begin
      window_cycle     <= window_cycle + 4'd1;
      magnitude_sum    <= magnitude_total;
      signed_sum       <= signed_total;
      saturation_count <= saturation_total;
    end

  // Count unlocked cycles since the relock began
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cycles_to_lock <= '0;
    else if (restart) cycles_to_lock <= '0;
    else if (!lock && cycles_to_lock != 16'hFFFF) cycles_to_lock <= cycles_to_lock + 16'd1;

endmodule
