// Lock and loss-of-lock detector

module ormsel_lock_detect #(
    parameter int LOSS_SATURATIONS = 4,
    parameter bit PRESET_NORMAL_GEAR = 1'b0
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               enable,
    input  logic               restart,
    input  logic               lock_allowed,
    input  logic [10:0]        lock_limit,
    input  logic [10:0]        loss_limit,
    input  logic signed [6:0]  error,
    input  logic               saturated,
    input  logic               timeout,
    input  logic               clear_loss,
    output logic               lock,
    output logic               lock_rising,
    output logic               loss_of_lock,
    output logic               high_gear,
    output logic               window_full,
    output logic               window_quiet,
    output logic               window_below,
    output logic signed [15:0] window_sum
);

  logic [15:0][7:0]   history;
  logic [4:0]         filled;
  logic signed [6:0]  oldest;
  logic               oldest_saturated;
  logic [5:0]         magnitude, oldest_magnitude;
  logic [9:0]         magnitude_sum, magnitude_next;
  logic signed [10:0] signed_sum, signed_next;
  logic [4:0]         saturation_sum, saturation_next;
  logic               full_next, below, quiet, lost;
  logic               lock_rise;
  logic               preset_gear;

  // Slide a 16-cycle window over the codes
  // Each cycle adds the new code and drops the one taken 16 cycles before, so every cycle ends
  // a window once 16 codes have been taken.
  assign {oldest_saturated, oldest} = {history[15][7], $signed(history[15][6:0])};
  assign magnitude        = error < 0 ? 6'(-error) : 6'(error);
  assign oldest_magnitude = oldest < 0 ? 6'(-oldest) : 6'(oldest);
  assign full_next        = filled >= 5'd15;
  assign magnitude_next   = magnitude_sum + 10'(magnitude) - (filled == 5'd16 ? 10'(oldest_magnitude) : 10'd0);
  assign signed_next      = signed_sum + 11'(error) - (filled == 5'd16 ? 11'(oldest) : 11'sd0);
  assign saturation_next  = saturation_sum + 5'(saturated)
                            - (filled == 5'd16 ? 5'(oldest_saturated) : 5'd0);
  assign below            = 11'(magnitude_next) < lock_limit;
  assign quiet            = saturation_next == 5'd0;
  assign lost = 11'(magnitude_next) > loss_limit || saturation_next >= 5'(LOSS_SATURATIONS);
  assign lock_rise = enable && !restart && !timeout && full_next && !lock && lock_allowed && below && !lost;
  assign lock_rising = lock_rise;

  // Judge the window
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      history        <= '0;
      filled         <= '0;
      magnitude_sum  <= '0;
      signed_sum     <= '0;
      saturation_sum <= '0;
      window_sum     <= '0;
      window_full    <= 1'b0;
      window_quiet   <= 1'b0;
      window_below   <= 1'b0;
      lock           <= 1'b0;
      high_gear      <= !PRESET_NORMAL_GEAR;
      preset_gear    <= PRESET_NORMAL_GEAR;
    end else if (restart || !enable) begin
      filled         <= '0;
      magnitude_sum  <= '0;
      signed_sum     <= '0;
      saturation_sum <= '0;
      window_full    <= 1'b0;
      lock           <= 1'b0;
      // Keep the normal gear over the first restart of a run preset in it
      if (restart) begin
        high_gear   <= !preset_gear;
        preset_gear <= 1'b0;
      end
    end else begin
      history        <= {history[14:0], {saturated, error}};
      filled         <= filled == 5'd16 ? filled : filled + 5'd1;
      magnitude_sum  <= magnitude_next;
      signed_sum     <= signed_next;
      saturation_sum <= saturation_next;
      window_full    <= full_next;
      if (full_next) begin
        window_sum   <= 16'(signed_next);
        window_quiet <= quiet;
        window_below <= below;
        if (quiet) high_gear <= 1'b0;
        if (lock && lost) lock <= 1'b0;
        else if (lock_rise) lock <= 1'b1;
      end
    end

  // Flag a lost lock, or a relock past its budget, until the next lock
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) loss_of_lock <= 1'b0;
    else if (clear_loss || lock_rise) loss_of_lock <= 1'b0;
    else if (timeout) loss_of_lock <= 1'b1;
    else if (enable && !restart && full_next && lock && lost) loss_of_lock <= 1'b1;

endmodule
