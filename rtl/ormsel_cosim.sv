// Ormsel logic for d_cosim

`timescale 1ns / 1ps

// Bit map of the ngspice vectors
//   in[0] clk, in[1] reset_n, in[2] standby, in[4:3] ratio, in[5] div_half,
//   in[6] tdc_sign, in[70:7] tdc_q[63:0]
//   out[3:0] band, out[13:4] fine, out[15:14] m, out[16] div_sync,
//   out[17] bias_standby, out[18] lock, out[19] loss_of_lock
// List the d_cosim nodes from the highest bit down: in[70] first, in[0] last, out[19] first.
//
// The input comes in three words because the ivlng and Verilator shims hold each port in
// one 32-bit word and drop the bits above it. Declared in this order, the words give the
// same node order as one 71-bit port would, in Icarus and in Verilator alike.

module ormsel_cosim #(
    parameter logic [7:0]  DESIGN_PERIOD_STEPS = 8'd37,
    parameter logic [15:0] DESIGN_DRIFT        = 16'd4719,
    parameter logic [15:0] DESIGN_BAND_RISE    = 16'd2000,
    parameter logic [15:0] DESIGN_BAND_RISE_SLOPE = 16'd109,
    parameter logic [15:0] KP_NORMALISED       = 16'd7406,
    parameter logic [15:0] KI_NORMALISED       = 16'd223,
    parameter bit          PRESET_TRACK        = 1'b0,
    parameter logic [3:0]  PRESET_BAND         = 4'd8,
    parameter logic [9:0]  PRESET_FINE         = 10'd512,
    parameter logic [7:0]  PRESET_PERIOD_STEPS = DESIGN_PERIOD_STEPS,
    parameter logic [15:0] PRESET_DRIFT        = DESIGN_DRIFT,
    parameter bit          PRESET_NORMAL_GEAR  = 1'b0
) (
    input  logic [10:0] in_high,
    input  logic [29:0] in_middle,
    input  logic [29:0] in_low,
    output logic [19:0] out
);

  logic [70:0] in;

  assign in = {in_high, in_middle, in_low};

  ormsel_logic #(
      .DESIGN_PERIOD_STEPS(DESIGN_PERIOD_STEPS),
      .DESIGN_DRIFT       (DESIGN_DRIFT),
      .DESIGN_BAND_RISE   (DESIGN_BAND_RISE),
      .DESIGN_BAND_RISE_SLOPE(DESIGN_BAND_RISE_SLOPE),
      .KP_NORMALISED      (KP_NORMALISED),
      .KI_NORMALISED      (KI_NORMALISED),
      .PRESET_TRACK       (PRESET_TRACK),
      .PRESET_BAND        (PRESET_BAND),
      .PRESET_FINE        (PRESET_FINE),
      .PRESET_PERIOD_STEPS(PRESET_PERIOD_STEPS),
      .PRESET_DRIFT       (PRESET_DRIFT),
      .PRESET_NORMAL_GEAR (PRESET_NORMAL_GEAR)
  ) logic_core (
      .clk         (in[0]),
      .reset_n     (in[1]),
      .standby     (in[2]),
      .ratio       (in[4:3]),
      .div_half    (in[5]),
      .tdc_sign    (in[6]),
      .tdc_q       (in[70:7]),
      .reg_addr    (4'd0),
      .band        (out[3:0]),
      .fine        (out[13:4]),
      .m           (out[15:14]),
      .div_sync    (out[16]),
      .bias_standby(out[17]),
      .lock        (out[18]),
      .loss_of_lock(out[19]),
      .reg_data    ()
  );

endmodule
