// Register read port
//
// Address  Bits    Field
// 0        2:0     state: 0 START, 1 TRACK, 2 STANDBY, 3 SEARCH, 4 ACQUIRE, 5 NORMALISE, 6 NOBAND,
//                  7 WAKE (bias wait after standby, or after reset with PRESET_TRACK = 1)
//          3       lock
//          4       loss of lock
//          5       no band
//          7:6     ratio in use (M without the single moves of ACQUIRE and NORMALISE)
//          8       high gear
//          9       loop closed and taking codes
//          10      normaliser busy (measuring or dividing)
//          11      last normalisation failed, so P, G and the gains were kept
//          12      locked at least once since the last cold start
// 1        3:0     band
//          15:8    edge count of the last band-search window (both edges of div_half)
// 2        9:0     fine code
// 3        9:0     band step up from the band in use, fine codes
// 4        12:0    reference period in TDC steps, P times 16 + ratio at the ratio where P was measured
// 5        15:0    G, TDC steps a reference cycle for one fine code, unsigned Q0.16
// 6        7:0     Kp mantissa, so Kp = mantissa / 2^shift fine codes a TDC step
//          15:8    Ki mantissa
// 7        6:0     count of ones of the last TDC code
//          7       sign of the last TDC code
//          8       saturated, with the held direction
// 8        15:0    signed sum of the error over the last 16-cycle window, TDC steps
// 9        15:0    cycles from the start of the last relock to its lock
// 10       7:0     P, DCO period in TDC steps at the ratio where it was measured
//          11:8    Kp shift
//          15:12   Ki shift
// 11 to 15         read as 0
//
// The gains in registers 6 and 10 are those of the normal gear. The high gear uses 1.5 Kp and
// 2.25 Ki.

module ormsel_registers (
    input  logic        [3:0]  reg_addr,
    input  logic        [2:0]  state,
    input  logic               lock,
    input  logic               loss_of_lock,
    input  logic               no_band,
    input  logic        [1:0]  ratio,
    input  logic               high_gear,
    input  logic               closed,
    input  logic               normalise_busy,
    input  logic               normalise_failed,
    input  logic               ever_locked,
    input  logic        [3:0]  band,
    input  logic        [7:0]  search_count,
    input  logic        [9:0]  fine,
    input  logic        [9:0]  band_step,
    input  logic        [7:0]  period_steps,
    input  logic        [12:0] reference_steps,
    input  logic        [15:0] drift,
    input  logic        [7:0]  kp_mantissa,
    input  logic        [3:0]  kp_shift,
    input  logic        [7:0]  ki_mantissa,
    input  logic        [3:0]  ki_shift,
    input  logic        [6:0]  tdc_ones,
    input  logic               tdc_sign,
    input  logic               tdc_saturated,
    input  logic signed [15:0] window_sum,
    input  logic        [15:0] cycles_to_lock,
    output logic        [15:0] reg_data
);

  always_comb
    case (reg_addr)
      4'd0:    reg_data = {3'd0, ever_locked, normalise_failed, normalise_busy, closed, high_gear,
                           ratio, no_band, loss_of_lock, lock, state};
      4'd1:    reg_data = {search_count, 4'd0, band};
      4'd2:    reg_data = {6'd0, fine};
      4'd3:    reg_data = {6'd0, band_step};
      4'd4:    reg_data = {3'd0, reference_steps};
      4'd5:    reg_data = drift;
      4'd6:    reg_data = {ki_mantissa, kp_mantissa};
      4'd7:    reg_data = {7'd0, tdc_saturated, tdc_sign, tdc_ones};
      4'd8:    reg_data = window_sum;
      4'd9:    reg_data = cycles_to_lock;
      4'd10:   reg_data = {ki_shift, kp_shift, period_steps};
      default: reg_data = '0;
    endcase

endmodule
