// Loop arithmetic

package ormsel_arithmetic;

  // Limits of the gain shifts
  // Shifts below 4 would put a gain of 16 codes a step or more into the filter, which no corner
  // needs, and would widen the filter's adders.
  localparam int SHIFT_MIN = 4;
  localparam int SHIFT_MAX = 15;

  // Unsigned quotient, all ones for a zero divisor
  function automatic logic [31:0] quotient(input logic [31:0] dividend, input logic [15:0] divisor);
    return divisor == 16'd0 ? '1 : dividend / 32'(divisor);
  endfunction

  // Express a Q16 gain as {shift, mantissa}, gain = mantissa / 2^shift
  function automatic logic [11:0] gain_code(input logic [31:0] value);
    int          lead;
    int          shift;
    logic [31:0] scaled;
    lead = -1;
    for (int i = 0; i < 32; i++) if (value[i]) lead = i;
    shift = 23 - lead;
    if (shift > SHIFT_MAX) shift = SHIFT_MAX;
    if (shift < SHIFT_MIN) shift = SHIFT_MIN;
    scaled = value >> (16 - shift);
    return {4'(shift), scaled > 32'd255 ? 8'd255 : scaled[7:0]};
  endfunction

  // Bring a mantissa of up to 10 bits back to 8 bits
  function automatic logic [11:0] renormalise(input logic [9:0] mantissa, input logic [3:0] shift);
    logic [9:0] value;
    logic [3:0] exponent;
    value    = mantissa;
    exponent = shift;
    for (int i = 0; i < 2; i++)
      if (value > 10'd255 && exponent != 4'd0) begin
        value    = value >> 1;
        exponent = exponent - 4'd1;
      end
    return {exponent, value > 10'd255 ? 8'd255 : value[7:0]};
  endfunction

  // Scale a gain code by 1.5 for the high gear
  function automatic logic [11:0] proportional_gear(input logic [11:0] code);
    return renormalise(10'(code[7:0]) + 10'(code[7:1]), code[11:8]);
  endfunction

  // Scale a gain code by 2.25 for the high gear
  function automatic logic [11:0] integral_gear(input logic [11:0] code);
    return renormalise({1'b0, code[7:0], 1'b0} + 10'(code[7:2]), code[11:8]);
  endfunction

  // Codes a step, Q8.8
  function automatic logic [15:0] limit_step_codes(input logic [31:0] value);
    return value > 32'hFFFF ? 16'hFFFF : value[15:0];
  endfunction

  // Codes for 150 MHz, that is for one DCO period of drift a cycle
  function automatic logic [11:0] limit_ratio_codes(input logic [31:0] value);
    return value > 32'hFFF ? 12'hFFF : value[11:0];
  endfunction

  // Codes for one count of the band search, 50 MHz, a third of the ratio step
  function automatic logic [11:0] count_codes(input logic [11:0] per_ratio);
    return 12'((24'(per_ratio) * 24'd683) >> 11);
  endfunction

  // Window sums of |error| at 75 ps and 200 ps
  // 16 cycles of 100 ps at f = (16 + ratio) 150 MHz are P (16 + ratio) 0.24 steps. Lock is judged at
  // 75 ps (11797 / 2^16 = 0.18), because the TDC's offset (up to 16 ps) and its half-step rounding can
  // make the codes read up to about 25 ps below the true mean error, and the flag must never rise on a
  // phase that is still above 100 ps.
  function automatic logic [10:0] lock_bound(input logic [7:0] period_steps, input logic [1:0] ratio);
    return 11'((27'(period_steps) * 27'(5'd16 + 5'(ratio)) * 27'd11797) >> 16);
  endfunction

  function automatic logic [10:0] loss_bound(input logic [7:0] period_steps, input logic [1:0] ratio);
    return 11'((27'(period_steps) * 27'(5'd16 + 5'(ratio)) * 27'd31457) >> 16);
  endfunction

  // Fine step of the G measurement, the power of two nearest to P / (16 G)
  // Eight cycles of this step move the phase by about half a DCO period.
  function automatic int drift_step_log2(input logic [7:0] period_steps, input logic [15:0] drift);
    int best;
    best = 2;
    for (int k = 2; k <= 7; k++)
      if (32'(period_steps) * 32'd65536 * 32'd4 >= 32'd3 * 32'(drift) * 32'd16 * (32'd1 << k)) best = k;
    return best;
  endfunction

endpackage
