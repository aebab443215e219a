// Proportional-integral loop filter

module ormsel_loop_filter #(
    parameter int         FRACTION    = 15,
    parameter int         GEAR_CYCLES = 32,
    parameter logic [9:0] RESET_FINE  = 10'd512
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              preset,
    input  logic [9:0]        preset_fine,
    input  logic              closed,
    input  logic              restart_gear,
    input  logic signed [6:0] error,
    input  logic [7:0]        kp_mantissa,
    input  logic [3:0]        kp_shift,
    input  logic [7:0]        ki_mantissa,
    input  logic [3:0]        ki_shift,
    output logic [9:0]        fine,
    output logic              high_gear
);

  localparam int INTEGRATOR_BITS = 10 + FRACTION;
  localparam int GAIN_BITS = 8 + FRACTION + 3;
  localparam int SUM_BITS = GAIN_BITS + 7;
  localparam logic [INTEGRATOR_BITS-1:0] INTEGRATOR_MAX = '1;
  localparam logic signed [SUM_BITS-1:0] FINE_MAX = 1023;

  logic [INTEGRATOR_BITS-1:0] integrator;
  logic [GAIN_BITS-1:0]       integral_gain;
  logic [GAIN_BITS-1:0]       total_gain;
  logic [GAIN_BITS-1:0]       proportional_value;
  logic [GAIN_BITS-1:0]       integral_value;
  logic [5:0]                 gear_count;
  logic [5:0]                 gear_next;
  logic signed [SUM_BITS-1:0] integrator_wide;
  logic signed [SUM_BITS-1:0] integral_sum;
  logic signed [SUM_BITS-1:0] output_sum;
  logic signed [SUM_BITS-1:0] output_code;
  logic [INTEGRATOR_BITS-1:0] integrator_next;
  logic [9:0]                 fine_next;

  // Count updates in the high gear
  always_comb
    if (preset || restart_gear) gear_next = '0;
    else if (closed && gear_count < 6'(GEAR_CYCLES)) gear_next = gear_count + 6'd1;
    else gear_next = gear_count;

  assign high_gear = gear_count < 6'(GEAR_CYCLES);

  // Scale the mantissas
  always_comb begin
    proportional_value = GAIN_BITS'(kp_mantissa) << (FRACTION - int'(kp_shift));
    integral_value     = GAIN_BITS'(ki_mantissa) << (FRACTION - int'(ki_shift));
    if (gear_next < 6'(GEAR_CYCLES)) begin
      proportional_value = proportional_value << 1;
      integral_value     = integral_value << 2;
    end
  end

  // Register the gains one cycle ahead, so the multipliers see no gear logic
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      gear_count    <= '0;
      integral_gain <= '0;
      total_gain    <= '0;
    end else begin
      gear_count    <= gear_next;
      integral_gain <= integral_value;
      total_gain    <= proportional_value + integral_value;
    end

  // Sum both paths in parallel
  assign integrator_wide = SUM_BITS'($signed({1'b0, integrator}));
  assign integral_sum    = integrator_wide + error * $signed({1'b0, integral_gain});
  assign output_sum      = integrator_wide + error * $signed({1'b0, total_gain});
  assign output_code     = output_sum >>> FRACTION;

  // Clamp the integrator and the code
  assign integrator_next = integral_sum < 0 ? '0
                         : integral_sum > SUM_BITS'($signed({1'b0, INTEGRATOR_MAX})) ? INTEGRATOR_MAX
                         : integral_sum[INTEGRATOR_BITS-1:0];
  assign fine_next = output_code < 0 ? '0 : output_code > FINE_MAX ? 10'd1023 : output_code[9:0];

  // Update the loop
  // A preset puts the integrator half a code up, so the output rounds to the nearest code.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      integrator <= {RESET_FINE, 1'b1, (FRACTION - 1)'(0)};
      fine       <= RESET_FINE;
    end else if (preset) begin
      integrator <= {preset_fine, 1'b1, (FRACTION - 1)'(0)};
      fine       <= preset_fine;
    end else if (closed) begin
      integrator <= integrator_next;
      fine       <= fine_next;
    end

endmodule
