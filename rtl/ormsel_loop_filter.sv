// Proportional-integral loop filter

module ormsel_loop_filter
  import ormsel_arithmetic::*;
#(
    parameter logic [9:0] RESET_FINE = 10'd512
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              preset,
    input  logic [9:0]        preset_fine,
    input  logic              update,
    input  logic              high_gear,
    input  logic signed [6:0] error,
    input  logic [11:0]       kp_code,
    input  logic [11:0]       ki_code,
    output logic [9:0]        fine,
    output logic [9:0]        integral_code,
    output logic              at_top,
    output logic              at_bottom
);

  localparam int FRACTION = 16;
  localparam int INTEGRATOR_BITS = 10 + FRACTION;
  localparam int SUM_BITS = INTEGRATOR_BITS + 4;
  localparam int GAIN_BITS = 8 + FRACTION - SHIFT_MIN + 3;
  localparam logic signed [SUM_BITS-1:0] INTEGRATOR_TOP = SUM_BITS'({INTEGRATOR_BITS{1'b1}});
  localparam logic signed [SUM_BITS-1:0] FINE_TOP = SUM_BITS'(1023);

  logic [INTEGRATOR_BITS-1:0]  integrator;
  logic [11:0]                 kp_geared, ki_geared;
  logic [GAIN_BITS-1:0]        proportional_gain, integral_gain, total_gain;
  logic signed [SUM_BITS-1:0]  integral_sum, output_sum, output_code;
  logic [INTEGRATOR_BITS-1:0]  integrator_next;
  logic [9:0]                  fine_next;

  // Add two words through a parallel prefix carry network
  function automatic logic [SUM_BITS-1:0] prefix_add(input logic [SUM_BITS-1:0] a,
                                                     input logic [SUM_BITS-1:0] b);
    logic [SUM_BITS-1:0] generate_bits, propagate_bits, generate_next, propagate_next;
    generate_bits  = a & b;
    propagate_bits = a ^ b;
    for (int distance = 1; distance < SUM_BITS; distance = distance * 2) begin
      generate_next  = generate_bits;
      propagate_next = propagate_bits;
      for (int i = 0; i < SUM_BITS; i++)
        if (i >= distance) begin
          generate_next[i]  = generate_bits[i] | (propagate_bits[i] & generate_bits[i-distance]);
          propagate_next[i] = propagate_bits[i] & propagate_bits[i-distance];
        end
      generate_bits  = generate_next;
      propagate_bits = propagate_next;
    end
    return (a ^ b) ^ {generate_bits[SUM_BITS-2:0], 1'b0};
  endfunction

  // Add three words into two without carries
  function automatic logic [2*SUM_BITS-1:0] save(input logic [SUM_BITS-1:0] a,
                                                 input logic [SUM_BITS-1:0] b,
                                                 input logic [SUM_BITS-1:0] c);
    return {a ^ b ^ c, ((a & b) | (a & c) | (b & c)) << 1};
  endfunction

  // Multiply the error by a gain and add the integrator
  // The error's bits select shifted copies of the gain, its sign bit a negated copy and a one,
  // and a tree of carry-save stages brings the nine words to two ahead of one carry adder.
  function automatic logic [SUM_BITS-1:0] multiply_add(input logic [INTEGRATOR_BITS-1:0] base,
                                                       input logic [6:0] factor,
                                                       input logic [GAIN_BITS-1:0] gain);
    logic [SUM_BITS-1:0] words[9];
    logic [SUM_BITS-1:0] first[6], second[4], third[3], last[2];
    words[0] = SUM_BITS'(base);
    for (int i = 0; i < 6; i++) words[i+1] = factor[i] ? SUM_BITS'(gain) << i : '0;
    words[7] = factor[6] ? ~(SUM_BITS'(gain) << 6) : '0;
    words[8] = SUM_BITS'(factor[6]);
    {first[0], first[1]}  = save(words[0], words[1], words[2]);
    {first[2], first[3]}  = save(words[3], words[4], words[5]);
    {first[4], first[5]}  = save(words[6], words[7], words[8]);
    {second[0], second[1]} = save(first[0], first[1], first[2]);
    {second[2], second[3]} = save(first[3], first[4], first[5]);
    {third[0], third[1]}  = save(second[0], second[1], second[2]);
    third[2]              = second[3];
    {last[0], last[1]}    = save(third[0], third[1], third[2]);
    return prefix_add(last[0], last[1]);
  endfunction

  // Gear and align the gains three cycles ahead, out of the loop path
  // A change of gain or gear reaches the filter three cycles late, which the loop never notices.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      kp_geared         <= {4'(SHIFT_MAX), 8'd0};
      ki_geared         <= {4'(SHIFT_MAX), 8'd0};
      proportional_gain <= '0;
      integral_gain     <= '0;
      total_gain        <= '0;
    end else begin
      kp_geared         <= high_gear ? proportional_gear(kp_code) : kp_code;
      ki_geared         <= high_gear ? integral_gear(ki_code) : ki_code;
      proportional_gain <= GAIN_BITS'(kp_geared[7:0]) << (FRACTION - int'(kp_geared[11:8]));
      integral_gain     <= GAIN_BITS'(ki_geared[7:0]) << (FRACTION - int'(ki_geared[11:8]));
      total_gain        <= proportional_gain + integral_gain;
    end

  // Sum each path
  // The integral path and the output share no adder, so each is one carry-save tree deep.
  assign integral_sum = $signed(multiply_add(integrator, error, integral_gain));
  assign output_sum   = $signed(multiply_add(integrator, error, total_gain));
  assign output_code  = output_sum >>> FRACTION;

  // Clamp the integrator and the code
  assign integrator_next = integral_sum < 0 ? '0
                         : integral_sum > INTEGRATOR_TOP ? INTEGRATOR_TOP[INTEGRATOR_BITS-1:0]
                         : integral_sum[INTEGRATOR_BITS-1:0];
  assign fine_next = output_code < 0 ? '0 : output_code > FINE_TOP ? 10'd1023 : output_code[9:0];

  // Update the loop
  // A preset puts the integrator half a code up, so the output rounds to the nearest code.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      integrator <= {RESET_FINE, 1'b1, (FRACTION - 1)'(0)};
      fine       <= RESET_FINE;
      at_top     <= 1'b0;
      at_bottom  <= 1'b0;
    end else if (preset) begin
      integrator <= {preset_fine, 1'b1, (FRACTION - 1)'(0)};
      fine       <= preset_fine;
      at_top     <= 1'b0;
      at_bottom  <= 1'b0;
    end else if (update) begin
      integrator <= integrator_next;
      fine       <= fine_next;
      at_top     <= integral_sum >= INTEGRATOR_TOP;
      at_bottom  <= integral_sum <= 0;
    end

  assign integral_code = integrator[INTEGRATOR_BITS-1:FRACTION];

endmodule
