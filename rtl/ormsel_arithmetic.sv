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

  // Reference period in TDC steps from P measured at a ratio
  function automatic logic [12:0] reference_period(input logic [7:0] period_steps, input logic [1:0] ratio);
    return 13'(period_steps) * 13'(5'd16 + 5'(ratio));
  endfunction

  // Window sums of |error| at 75 ps and 200 ps
  // 16 cycles of 100 ps are 0.24 of the reference period. Lock is judged at 75 ps (11797 / 2^16 =
  // 0.18), because the TDC's offset (up to 16 ps) and its half-step rounding can make the codes read
  // up to about 25 ps below the true mean error, and the flag must never rise on a phase that is still
  // above 100 ps.
  function automatic logic [10:0] lock_bound(input logic [12:0] reference_steps);
    logic [28:0] bound;
    bound = (29'(reference_steps) * 29'd11797) >> 16;
    return bound > 29'd2047 ? 11'd2047 : bound[10:0];
  endfunction

  function automatic logic [10:0] loss_bound(input logic [12:0] reference_steps);
    logic [28:0] bound;
    bound = (29'(reference_steps) * 29'd31457) >> 16;
    return bound > 29'd2047 ? 11'd2047 : bound[10:0];
  endfunction

  // Fine codes for one band step up from a band, from the bank's relative step
  // The relative step of the binary bank rises about linearly with the band, from base at band 0 by
  // slope a band (both Q0.16), and one relative unit of frequency is codes_per_reference codes.
  function automatic logic [9:0] band_codes(input logic [15:0] codes_per_reference, input logic [3:0] band,
                                            input logic [15:0] base, input logic [15:0] slope);
    logic [31:0] codes;
    codes = (32'(codes_per_reference) * (32'(base) + 32'(slope) * 32'(band))) >> 16;
    return codes > 32'd1023 ? 10'd1023 : codes < 32'd16 ? 10'd16 : codes[9:0];
  endfunction

  // Codes for one ratio step at a ratio, a (16 + ratio)th of the codes for a reference period
  function automatic logic [11:0] ratio_codes(input logic [15:0] codes_per_reference, input logic [1:0] ratio);
    logic [31:0] codes;
    logic [15:0] reciprocal;
    case (ratio)
      2'd0:    reciprocal = 16'd4096;
      2'd1:    reciprocal = 16'd3855;
      2'd2:    reciprocal = 16'd3641;
      default: reciprocal = 16'd3449;
    endcase
    codes = (32'(codes_per_reference) * 32'(reciprocal) + 32'd32768) >> 16;
    return codes > 32'hFFF ? 12'hFFF : codes[11:0];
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
