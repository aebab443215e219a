// Register read port

module ormsel_registers (
    input  logic [3:0]  reg_addr,
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        loss_of_lock,
    input  logic        no_band,
    input  logic [1:0]  m,
    input  logic        high_gear,
    input  logic [3:0]  band,
    input  logic [9:0]  fine,
    input  logic [9:0]  band_step,
    input  logic [7:0]  period_steps,
    input  logic [3:0]  kp_shift,
    input  logic [3:0]  ki_shift,
    input  logic [15:0] drift,
    input  logic [7:0]  kp_mantissa,
    input  logic [7:0]  ki_mantissa,
    input  logic [6:0]  tdc_ones,
    input  logic        tdc_sign,
    input  logic        tdc_saturated,
    input  logic [15:0] window_sum,
    input  logic [15:0] cycles_to_lock,
    output logic [15:0] reg_data
);

  always_comb
    case (reg_addr)
      4'd0:    reg_data = {7'd0, high_gear, m, no_band, loss_of_lock, lock, state};
      4'd1:    reg_data = {12'd0, band};
      4'd2:    reg_data = {6'd0, fine};
      4'd3:    reg_data = {6'd0, band_step};
      4'd4:    reg_data = {ki_shift, kp_shift, period_steps};
      4'd5:    reg_data = drift;
      4'd6:    reg_data = {ki_mantissa, kp_mantissa};
      4'd7:    reg_data = {7'd0, tdc_saturated, tdc_sign, tdc_ones};
      4'd8:    reg_data = window_sum;
      4'd9:    reg_data = cycles_to_lock;
      default: reg_data = '0;
    endcase

endmodule
