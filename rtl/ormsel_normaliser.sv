// Loop-gain normaliser

module ormsel_normaliser
  import ormsel_arithmetic::*;
#(
    parameter logic [7:0]  DESIGN_PERIOD_STEPS = 8'd37,
    parameter logic [15:0] DESIGN_DRIFT        = 16'd4719,
    parameter logic [15:0] KP_NORMALISED       = 16'd7406,
    parameter logic [15:0] KI_NORMALISED       = 16'd223,
    parameter logic [7:0]  RESET_PERIOD_STEPS  = DESIGN_PERIOD_STEPS,
    parameter logic [15:0] RESET_DRIFT         = DESIGN_DRIFT,
    parameter logic [1:0]  RESET_RATIO         = 2'd1,
    parameter bit          RESET_MEASURED      = 1'b0
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               start,
    input  logic               drift_only,
    input  logic               abort,
    input  logic               ratio_zero,
    input  logic [1:0]         ratio,
    input  logic               reference_load,
    input  logic signed [6:0]  error,
    input  logic               saturated,
    output logic               offset_load,
    output logic signed [10:0] offset,
    output logic               move,
    output logic               done,
    output logic               busy,
    output logic               gains_ready,
    output logic               failed,
    output logic [7:0]         period_steps,
    output logic               period_measured,
    output logic [12:0]        reference_steps,
    output logic [15:0]        codes_per_reference,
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
  localparam logic [12:0] RESET_REFERENCE = reference_period(RESET_PERIOD_STEPS, RESET_RATIO);
  localparam logic [15:0] RESET_PER_REFERENCE =
      limit_step_codes(quotient({3'd0, RESET_REFERENCE, 16'd0}, RESET_DRIFT));

  // Timeline, in cycles after the start
  // The fine code steps on the edge after the command. The code that the TDC takes on the edge
  // j after the first step is read in cycle j + 2, so each capture sits two cycles after its edge.
  localparam logic [6:0] AT_OUT = 7'd0, AT_BACK = 7'd9, AT_APPROACH = 7'd18, LAST_MOVE = 7'd56;
  localparam logic [6:0] TAKE_1 = 7'd3, TAKE_5 = 7'd7, TAKE_9 = 7'd11, TAKE_10 = 7'd12;
  localparam logic [6:0] TAKE_14 = 7'd16, TAKE_18 = 7'd20, SLOPE_READY = 7'd21;

  // Approach target (25 steps, in sixteenths), fastest approach (steps in 8 cycles), late reads
  // The move is made near the far end of the span, so that a jump of up to 1.6 times the design
  // period still ends inside it. A jump that ends beyond the span is read again on up to three
  // later edges, while the approach step carries the phase back in.
  localparam logic signed [13:0] TARGET_SIXTEENTHS = 14'sd400;
  localparam logic [8:0]         FAST_SLOPE        = 9'd24;
  localparam logic [1:0]         LATE_READS        = 2'd3;

  logic               measuring;
  logic               drift_run;
  logic [6:0]         cycle;
  logic [6:0]         move_cycle;
  logic               moved;
  logic               sign_positive;
  logic               out_up;
  logic               saturated_1, saturated_5, saturated_9, saturated_10, saturated_14, saturated_18;
  logic               window_saturated;
  logic               before_saturated;
  logic               after_saturated;
  logic               missed;
  logic               taken;
  logic [1:0]         late_reads;
  logic [1:0]         approach_shift;
  logic signed [6:0]  code_1, code_5, code_9, code_10, code_14, code_18, code_before;
  logic               wide_window;
  logic signed [8:0]  slope_out, slope_back;
  logic signed [10:0] swing;
  logic signed [10:0] slope_sum, slope_difference, approach_term;
  logic signed [11:0] approach_next;
  logic signed [11:0] approach_sixteenths;
  logic signed [13:0] predicted;
  logic               crossed;
  logic signed [13:0] late_slope;
  logic signed [13:0] period_sixteenths;
  logic signed [13:0] period_value;
  logic signed [21:0] drift_value;
  logic               move_now;
  logic               waiting;
  logic               take_after;
  logic               result_bad;
  logic [7:0]         new_period;
  logic [12:0]        new_reference;
  logic [1:0]         start_ratio;
  logic [15:0]        new_drift;
  logic               dividing;
  logic               reference_only;
  logic [4:0]         settle_count;
  logic               divide_start;
  logic [31:0]        kp_quotient, ki_quotient, step_quotient, ratio_quotient, reference_quotient;
  logic               kp_done, ki_done, step_done, ratio_done, reference_done;

  // Slopes of the two drift windows, over 8 cycles
  // The fine code first sits at +d STEP for 9 cycles and then at -d STEP for 9 more, with d chosen
  // so that the phase swings back through zero. Each window's slope is taken over its 8 cycles, or
  // over the 4 cycles nearest zero, doubled, when a large drift carried the phase out of the span
  // at the turn.
  assign wide_window = !(saturated_9 || saturated_10);
  assign slope_out   = wide_window ? 9'(code_9) - 9'(code_1) : 9'sd2 * (9'(code_5) - 9'(code_1));
  assign slope_back  = wide_window ? 9'(code_18) - 9'(code_10) : 9'sd2 * (9'(code_18) - 9'(code_14));

  // Drift from the change of slope, 16 G STEP over 8 cycles whatever drift is left
  assign swing       = out_up ? 11'(slope_back) - 11'(slope_out) : 11'(slope_out) - 11'(slope_back);
  assign drift_value = 22'(swing) <<< (12 - STEP_LOG2);

  // Approach slope in sixteenths of a step a cycle
  // The approach runs at s STEP / 2^k (s = +1 at ratio 0, -1 otherwise), with k chosen from the
  // first window so that it moves the phase by less than FAST_SLOPE / 8 steps a cycle. Its slope
  // is the drift left plus the share of the step's slope.
  assign slope_sum        = 11'(slope_out) + 11'(slope_back);
  assign slope_difference = 11'(slope_out) - 11'(slope_back);
  assign approach_term    = (out_up == sign_positive ? slope_difference : -slope_difference) >>> approach_shift;
  assign approach_next    = 12'(slope_sum) + 12'(approach_term);

  // Shift of the approach step
  function automatic logic [1:0] fast_shift(input logic signed [8:0] slope);
    logic [8:0] size;
    logic [1:0] shift;
    size  = slope < 0 ? 9'(-slope) : 9'(slope);
    shift = 2'd3;
    for (int k = 3; k >= 0; k--)
      if ((size >> k) < FAST_SLOPE) shift = 2'(k);
    return shift;
  endfunction

  // Move once the phase three edges ahead has passed -s 25 steps, or give up past the last cycle
  // A new M is counted from the divider period after the one that loads it, so the last code before
  // the jump is read three edges after the code in hand.
  assign predicted = 14'sd16 * 14'(error) + 14'sd3 * 14'(approach_sixteenths);
  assign crossed   = sign_positive ? predicted <= -TARGET_SIXTEENTHS : predicted >= TARGET_SIXTEENTHS;
  assign move_now  = measuring && !drift_run && !moved && cycle > SLOPE_READY && (crossed || cycle == LAST_MOVE);

  // Period from the jump, less the approach slope of the cycles that it spans
  assign late_slope        = 14'(approach_sixteenths) * $signed({12'd0, late_reads} + 14'd1);
  assign period_sixteenths = 14'sd16 * (14'(error) - 14'(code_before)) - late_slope;
  assign period_value      = ((sign_positive ? period_sixteenths : -period_sixteenths) + 14'sd8) >>> 4;
  assign waiting           = measuring && moved && !taken && cycle >= move_cycle + 7'd4;
  assign take_after        = waiting && (!saturated || late_reads == LATE_READS);

  // Refuse a result read from a saturated code or a move that never crossed
  assign window_saturated = saturated_1 || saturated_18 || (!wide_window && (saturated_5 || saturated_14));
  assign result_bad       = window_saturated || before_saturated || after_saturated || missed
                            || new_period < 8'd8 || new_drift == 16'd0;

  // Run the measurement
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      measuring           <= 1'b0;
      drift_run           <= 1'b0;
      cycle               <= '0;
      move_cycle          <= '0;
      moved               <= 1'b0;
      taken               <= 1'b0;
      late_reads          <= '0;
      sign_positive       <= 1'b1;
      out_up              <= 1'b1;
      before_saturated    <= 1'b0;
      after_saturated     <= 1'b0;
      missed              <= 1'b0;
      saturated_1         <= 1'b0;
      saturated_5         <= 1'b0;
      saturated_9         <= 1'b0;
      saturated_10        <= 1'b0;
      saturated_14        <= 1'b0;
      saturated_18        <= 1'b0;
      approach_shift      <= '0;
      approach_sixteenths <= '0;
      code_1              <= '0;
      code_5              <= '0;
      code_9              <= '0;
      code_10             <= '0;
      code_14             <= '0;
      code_18             <= '0;
      code_before         <= '0;
      new_period          <= RESET_PERIOD_STEPS;
      new_reference       <= RESET_REFERENCE;
      start_ratio         <= RESET_RATIO;
      new_drift           <= RESET_DRIFT;
      failed              <= 1'b0;
      divide_start        <= 1'b0;
      reference_only      <= 1'b0;
    end else begin
      divide_start <= 1'b0;
      if (abort) begin
        measuring <= 1'b0;
      end else if (reference_load && !measuring) begin
        // Place the kept P at the ratio of a preset start
        new_reference  <= reference_period(new_period, ratio);
        divide_start   <= 1'b1;
        reference_only <= 1'b1;
      end else if (start) begin
        measuring        <= 1'b1;
        drift_run        <= drift_only;
        start_ratio      <= ratio;
        cycle            <= '0;
        moved            <= 1'b0;
        taken            <= 1'b0;
        late_reads       <= '0;
        sign_positive    <= ratio_zero;
        out_up           <= error >= 0;
        before_saturated <= 1'b0;
        after_saturated  <= 1'b0;
        missed           <= 1'b0;
      end else if (measuring) begin
        cycle <= cycle + 7'd1;

        // Capture the drift windows
        if (cycle == TAKE_1) {code_1, saturated_1} <= {error, saturated};
        if (cycle == TAKE_5) {code_5, saturated_5} <= {error, saturated};
        if (cycle == TAKE_9) {code_9, saturated_9} <= {error, saturated};
        if (cycle == TAKE_10) {code_10, saturated_10} <= {error, saturated};
        if (cycle == TAKE_14) {code_14, saturated_14} <= {error, saturated};
        if (cycle == TAKE_18) {code_18, saturated_18} <= {error, saturated};

        // Choose the approach step from the first window
        if (cycle == AT_APPROACH - 7'd1) approach_shift <= fast_shift(slope_out);
        if (cycle == SLOPE_READY) approach_sixteenths <= approach_next;

        // Move on the crossing, or give up past the last cycle
        if (move_now) begin
          moved      <= 1'b1;
          move_cycle <= cycle;
          if (!crossed) missed <= 1'b1;
        end
        if (moved && cycle == move_cycle + 7'd3) begin
          code_before      <= error;
          before_saturated <= saturated;
        end

        // Take G alone once both windows are read, keeping P
        if (drift_run && cycle == SLOPE_READY) begin
          taken     <= 1'b1;
          new_drift <= drift_value < 0 ? 16'd0 : drift_value > 22'sd65535 ? 16'hFFFF : 16'(drift_value);
        end

        // Read the jump on the first edge inside the span, then keep the results
        if (take_after) begin
          taken           <= 1'b1;
          after_saturated <= saturated;
          new_period      <= period_value < 0 ? 8'd0 : period_value > 14'sd255 ? 8'd255 : 8'(period_value);
          new_reference   <= reference_period(period_value < 0 ? 8'd0 : period_value > 14'sd255 ? 8'd255
                                              : 8'(period_value), start_ratio);
          new_drift       <= drift_value < 0 ? 16'd0 : drift_value > 22'sd65535 ? 16'hFFFF : 16'(drift_value);
        end else if (waiting) begin
          late_reads <= late_reads + 2'd1;
        end

        // Check the results, then divide
        if (taken) begin
          reference_only <= 1'b0;
          failed       <= result_bad;
          divide_start <= !result_bad;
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
      offset      = drift_run ? 11'sd0 : (sign_positive ? STEP : -STEP) >>> approach_shift;
    end else if (take_after) begin
      offset_load = 1'b1;
    end
    move = move_now;
    done = measuring && taken;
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

  ormsel_divider reference_divider (
      .clk     (clk),
      .reset_n (reset_n),
      .start   (divide_start),
      .dividend({3'd0, new_reference, 16'd0}),
      .divisor (new_drift),
      .quotient(reference_quotient),
      .done    (reference_done)
  );

  // Take the new values together once divided
  // P counts as measured from the first values taken, or from reset on preset codes.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dividing        <= 1'b0;
      period_steps    <= RESET_PERIOD_STEPS;
      period_measured <= RESET_MEASURED;
      reference_steps <= RESET_REFERENCE;
      codes_per_reference <= RESET_PER_REFERENCE;
      drift           <= RESET_DRIFT;
      kp_code         <= RESET_KP;
      ki_code         <= RESET_KI;
      codes_per_step  <= RESET_PER_STEP;
      codes_per_ratio <= RESET_PER_RATIO;
      codes_per_count <= count_codes(RESET_PER_RATIO);
    end else if (divide_start) begin
      dividing <= 1'b1;
    end else if (dividing && kp_done && ki_done && step_done && ratio_done && reference_done) begin
      dividing        <= 1'b0;
      period_steps    <= new_period;
      period_measured <= 1'b1;
      reference_steps <= new_reference;
      codes_per_reference <= limit_step_codes(reference_quotient);
      drift           <= new_drift;
      kp_code         <= gain_code(kp_quotient);
      ki_code         <= gain_code(ki_quotient);
      codes_per_step  <= limit_step_codes(step_quotient);
      codes_per_ratio <= limit_ratio_codes(ratio_quotient);
      codes_per_count <= count_codes(limit_ratio_codes(ratio_quotient));
    end

  assign busy = measuring || divide_start || dividing;

  // Hold lock off until one window has run on new gains
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) settle_count <= '0;
    else if (dividing && kp_done && ki_done && step_done && ratio_done && reference_done && !reference_only)
      settle_count <= 5'd16;
    else if (settle_count != 5'd0) settle_count <= settle_count - 5'd1;

  assign gains_ready = !(measuring || ((divide_start || dividing) && !reference_only)) && settle_count == 5'd0;

endmodule
