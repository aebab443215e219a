// Loop-gain normaliser

module ormsel_normaliser #(
    parameter logic [7:0]  DESIGN_PERIOD_STEPS = 8'd20,
    parameter logic [15:0] DESIGN_DRIFT        = 16'd1704,
    parameter logic [7:0]  KP_MANTISSA         = 8'd138,
    parameter logic [3:0]  KP_SHIFT            = 4'd5,
    parameter logic [7:0]  KI_MANTISSA         = 8'd130,
    parameter logic [3:0]  KI_SHIFT            = 4'd10
) (
    output logic [7:0]  period_steps,
    output logic [15:0] drift,
    output logic [7:0]  kp_mantissa,
    output logic [3:0]  kp_shift,
    output logic [7:0]  ki_mantissa,
    output logic [3:0]  ki_shift
);

  // Use the design gains
  assign period_steps = DESIGN_PERIOD_STEPS;
  assign drift        = DESIGN_DRIFT;
  assign kp_mantissa  = KP_MANTISSA;
  assign kp_shift     = KP_SHIFT;
  assign ki_mantissa  = KI_MANTISSA;
  assign ki_shift     = KI_SHIFT;

endmodule
