// Loop-gain normaliser

module ormsel_normaliser
  import ormsel_arithmetic::*;
#(
    parameter logic [7:0]  DESIGN_PERIOD_STEPS = 8'd37,
    parameter logic [15:0] DESIGN_DRIFT        = 16'd4719,
    parameter logic [15:0] KP_NORMALISED       = 16'd7406,
    parameter logic [15:0] KI_NORMALISED       = 16'd223,
    parameter logic [7:0]  RESET_PERIOD_STEPS  = DESIGN_PERIOD_STEPS,
    parameter logic [15:0] RESET_DRIFT         = DESIGN_DRIFT
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               start,
    input  logic               abort,
    input  logic               ratio_zero,
    input  logic signed [6:0]  error,
    input  logic               saturated,
    output logic               offset_load,
    output logic signed [10:0] offset,
    output logic               move,
    output logic               done,
    output logic               busy,
    output logic               failed,
    output logic [7:0]         period_steps,
    output logic [15:0]        drift,
    output logic [11:0]        kp_code,
    output logic [11:0]        ki_code,
    output logic [15:0]        codes_per_step,
    output logic [11:0]        codes_per_ratio,
    output logic [11:0]        codes_per_count
);

  // Fine step of the drift measurement
  localparam int STEP_LOG2 = drift_step_log2(DESIGN_PERIOD_STEPS, DESIGN_DRIFT);
  localparam logic signed [10:0] STEP = 11'(1 << STEP_LOG2);

  // Values at reset
  localparam logic [11:0] RESET_KP = gain_code(quotient({KP_NORMALISED, 16'd0}, RESET_DRIFT));
  localparam logic [11:0] RESET_KI = gain_code(quotient({KI_NORMALISED, 16'd0}, RESET_DRIFT));
  localparam logic [15:0] RESET_PER_STEP = limit_step_codes(quotient(32'd1 << 24, RESET_DRIFT));
  localparam logic [11:0] RESET_PER_RATIO =
      limit_ratio_codes(quotient({8'd0, RESET_PERIOD_STEPS, 16'd0}, RESET_DRIFT));

  // Timeline, in cycles after the start
  // The fine code steps on the edge after the command. The code that the TDC takes on the edge
  // j after the first step is read in cycle j + 2, so each capture sits two cycles after its edge.
  localparam logic [5:0] AT_OUT = 6'd0, AT_BACK = 6'd9, AT_APPROACH = 6'd18, LAST_MOVE = 6'd56;
  localparam logic [5:0] TAKE_1 = 6'd3, TAKE_9 = 6'd11, TAKE_10 = 6'd12, TAKE_18 = 6'd20;

  logic               measuring;
  logic [5:0]         cycle;
  logic [5:0]         move_cycle;
  logic               moved;
  logic               sign_positive;
  logic               out_up;
  logic               any_saturated;
  logic signed [6:0]  code_1, code_9, code_10, code_18, code_before;
  logic signed [8:0]  slope_out, slope_back;
  logic signed [10:0] swing;
  logic signed [8:0]  approach_slope;
  logic signed [12:0] period_sixteenths;
  logic signed [12:0] period_value;
  logic signed [21:0] drift_value;
  logic [8:0]         threshold;
  logic               crossed;
  logic [7:0]         new_period;
  logic [15:0]        new_drift;
  logic               dividing;
  logic               divide_start;
  logic [31:0]        kp_quotient, ki_quotient, step_quotient, ratio_quotient;
  logic               kp_done, ki_done, step_done, ratio_done;

  // Drift and period from the captured codes
  // The fine code first sits at +d STEP for 8 full cycles and then at -d STEP for 8 more, with d
  // chosen so that the phase swings back through zero. The change of slope between the two,
  // taken with the sign of d, is 16 G STEP over 8 cycles whatever drift is left. The approach
  // towards -s P / 2 (s = +1 at ratio 0, -1 otherwise) runs at +s STEP, whose slope is one of the
  // two, and the jump of the move less that slope is s P.
  assign slope_out      = 9'(code_9) - 9'(code_1);
  assign slope_back     = 9'(code_18) - 9'(code_10);
  assign swing          = out_up ? 11'(slope_back) - 11'(slope_out) : 11'(slope_out) - 11'(slope_back);
  assign approach_slope = out_up == sign_positive ? slope_out : slope_back;
  assign period_sixteenths = 13'sd16 * (13'(error) - 13'(code_before)) - 13'sd2 * 13'(approach_slope);
  assign period_value      = ((sign_positive ? period_sixteenths : -period_sixteenths) + 13'sd8) >>> 4;
  assign drift_value       = 22'(swing) <<< (12 - STEP_LOG2);

  // Make the move once the phase has passed -s 5 P / 16, since it lags two cycles behind
  assign threshold = 9'((13'(period_steps) * 13'd5) >> 4);
  assign crossed   = sign_positive ? 10'(error) <= -$signed({1'b0, threshold})
                                   : 10'(error) >= $signed({1'b0, threshold});

  // Run the measurement
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      measuring     <= 1'b0;
      cycle         <= '0;
      move_cycle    <= '0;
      moved         <= 1'b0;
      sign_positive <= 1'b1;
      out_up        <= 1'b1;
      any_saturated <= 1'b0;
      code_1        <= '0;
      code_9        <= '0;
      code_10       <= '0;
      code_18       <= '0;
      code_before   <= '0;
      new_period    <= RESET_PERIOD_STEPS;
      new_drift     <= RESET_DRIFT;
      failed        <= 1'b0;
      divide_start  <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      if (abort) begin
        measuring <= 1'b0;
      end else if (start) begin
        measuring     <= 1'b1;
        cycle         <= '0;
        moved         <= 1'b0;
        sign_positive <= ratio_zero;
        out_up        <= error >= 0;
        any_saturated <= 1'b0;
      end else if (measuring) begin
        cycle <= cycle + 6'd1;
        if (cycle == TAKE_1) code_1 <= error;
        if (cycle == TAKE_9) code_9 <= error;
        if (cycle == TAKE_10) code_10 <= error;
        if (cycle == TAKE_18) code_18 <= error;
        if (cycle >= TAKE_1 && saturated) any_saturated <= 1'b1;

        // Move on the crossing, or give up past the last cycle
        if (!moved && cycle > TAKE_18 && (crossed || cycle == LAST_MOVE)) begin
          moved         <= 1'b1;
          move_cycle    <= cycle;
          if (!crossed) any_saturated <= 1'b1;
        end
        if (moved && cycle == move_cycle + 6'd2) code_before <= error;

        // Check and keep the results, then divide
        if (moved && cycle == move_cycle + 6'd3) begin
          new_period <= period_value < 0 ? 8'd0 : period_value > 13'sd255 ? 8'd255 : 8'(period_value);
          new_drift  <= drift_value < 0 ? 16'd0 : drift_value > 22'sd65535 ? 16'hFFFF : 16'(drift_value);
        end
        if (moved && cycle == move_cycle + 6'd4) begin
          failed       <= any_saturated || new_period < 8'd8 || new_drift == 16'd0;
          divide_start <= !(any_saturated || new_period < 8'd8 || new_drift == 16'd0);
          measuring    <= 1'b0;
        end
      end
    end

  // Command the fine steps and the move
  always_comb begin
    offset_load = 1'b0;
    offset      = '0;
    if (measuring && cycle == AT_OUT) begin
      offset_load = 1'b1;
      offset      = out_up ? STEP : -STEP;
    end else if (measuring && cycle == AT_BACK) begin
      offset_load = 1'b1;
      offset      = out_up ? -STEP : STEP;
    end else if (measuring && cycle == AT_APPROACH) begin
      offset_load = 1'b1;
      offset      = sign_positive ? STEP : -STEP;
    end else if (measuring && moved && cycle == move_cycle + 6'd1) begin
      offset_load = 1'b1;
    end
    move = measuring && !moved && cycle > TAKE_18 && (crossed || cycle == LAST_MOVE);
    done = measuring && moved && cycle == move_cycle + 6'd2;
  end

  // Divide by the new drift
  ormsel_divider kp_divider (
      .clk     (clk),
      .reset_n (reset_n),
      .start   (divide_start),
      .dividend({KP_NORMALISED, 16'd0}),
      .divisor (new_drift),
      .quotient(kp_quotient),
      .done    (kp_done)
  );

  ormsel_divider ki_divider (
      .clk     (clk),
      .reset_n (reset_n),
      .start   (divide_start),
      .dividend({KI_NORMALISED, 16'd0}),
      .divisor (new_drift),
      .quotient(ki_quotient),
      .done    (ki_done)
  );

  ormsel_divider step_divider (
      .clk     (clk),
      .reset_n (reset_n),
      .start   (divide_start),
      .dividend(32'd1 << 24),
      .divisor (new_drift),
      .quotient(step_quotient),
      .done    (step_done)
  );

  ormsel_divider ratio_divider (
      .clk     (clk),
      .reset_n (reset_n),
      .start   (divide_start),
      .dividend({8'd0, new_period, 16'd0}),
      .divisor (new_drift),
      .quotient(ratio_quotient),
      .done    (ratio_done)
  );

  // Take the new values together once divided
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dividing        <= 1'b0;
      period_steps    <= RESET_PERIOD_STEPS;
      drift           <= RESET_DRIFT;
      kp_code         <= RESET_KP;
      ki_code         <= RESET_KI;
      codes_per_step  <= RESET_PER_STEP;
      codes_per_ratio <= RESET_PER_RATIO;
      codes_per_count <= count_codes(RESET_PER_RATIO);
    end else if (divide_start) begin
      dividing <= 1'b1;
    end else if (dividing && kp_done && ki_done && step_done && ratio_done) begin
      dividing        <= 1'b0;
      period_steps    <= new_period;
      drift           <= new_drift;
      kp_code         <= gain_code(kp_quotient);
      ki_code         <= gain_code(ki_quotient);
      codes_per_step  <= limit_step_codes(step_quotient);
      codes_per_ratio <= limit_ratio_codes(ratio_quotient);
      codes_per_count <= count_codes(limit_ratio_codes(ratio_quotient));
    end

  assign busy = measuring || divide_start || dividing;

endmodule
