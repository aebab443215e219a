// Ormsel loop logic

module ormsel_logic
  import ormsel_arithmetic::*;
#(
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
    input  logic        clk,
    input  logic        reset_n,
    input  logic        standby,
    input  logic [1:0]  ratio,
    input  logic [63:0] tdc_q,
    input  logic        tdc_sign,
    input  logic        div_half,
    input  logic [3:0]  reg_addr,
    output logic [3:0]  band,
    output logic [9:0]  fine,
    output logic [1:0]  m,
    output logic        div_sync,
    output logic        bias_standby,
    output logic        lock,
    output logic        loss_of_lock,
    output logic [15:0] reg_data
);

  localparam logic [7:0]  RESET_PERIOD_STEPS = PRESET_TRACK ? PRESET_PERIOD_STEPS : DESIGN_PERIOD_STEPS;
  localparam logic [15:0] RESET_DRIFT        = PRESET_TRACK ? PRESET_DRIFT : DESIGN_DRIFT;
  localparam logic [9:0]  RESET_FINE         = PRESET_TRACK ? PRESET_FINE : 10'd512;
  // The largest P the TDC may have, which the normaliser's move target allows for
  localparam logic [7:0]  PERIOD_BOUND       = 8'(16'(DESIGN_PERIOD_STEPS) * 16'd8 / 16'd5);

  logic               reset_n_sync;
  logic               standby_sync;
  logic [1:0]         ratio_sync;
  logic [2:0]         state;
  logic               preset;
  logic [9:0]         preset_fine;
  logic               update;
  logic               clear_saturation;
  logic [6:0]         tdc_ones;
  logic               tdc_sample_sign;
  logic signed [6:0]  error;
  logic               saturated;
  logic signed [6:0]  error_now;
  logic               saturated_now;
  logic               search_check;
  logic               search_start;
  logic [7:0]         search_target;
  logic               search_done;
  logic               search_running;
  logic [3:0]         trial_band;
  logic [3:0]         found_band;
  logic signed [7:0]  residual;
  logic [7:0]         search_count;
  logic               normalise_start;
  logic               normalise_drift_only;
  logic               normalise_abort;
  logic               ratio_zero;
  logic               offset_load;
  logic signed [10:0] offset;
  logic               normalise_move;
  logic               normalise_done;
  logic               normalise_busy;
  logic               gains_ready;
  logic               normalise_failed;
  logic [7:0]         period_steps;
  logic               period_measured;
  logic [12:0]        reference_steps;
  logic [15:0]        codes_per_reference;
  logic               reference_load;
  logic [15:0]        drift;
  logic [11:0]        kp_code;
  logic [11:0]        ki_code;
  logic [15:0]        codes_per_step;
  logic [11:0]        codes_per_count;
  logic [9:0]         integral_code;
  logic               at_top;
  logic               at_bottom;
  logic               high_gear;
  logic               window_full;
  logic               window_quiet;
  logic               window_below;
  logic               lock_restart;
  logic               lock_allowed;
  logic               timeout;
  logic               lock_rising;
  logic               clear_loss;
  logic               no_band;
  logic [9:0]         band_step;
  logic [1:0]         ratio_now;
  logic               ever_locked;
  logic [15:0]        cycles_to_lock;
  logic signed [15:0] window_sum;
  logic [10:0]        lock_limit;
  logic [10:0]        loss_limit;
  logic               take_preset_ratio;

  // Synchronise the pins
  ormsel_reset_sync reset_synchroniser (
      .clk         (clk),
      .reset_n     (reset_n),
      .reset_n_sync(reset_n_sync)
  );

  ormsel_sync #(.WIDTH(1)) standby_synchroniser (
      .clk    (clk),
      .reset_n(reset_n_sync),
      .in     (standby),
      .out    (standby_sync)
  );

  ormsel_sync #(.WIDTH(2)) ratio_synchroniser (
      .clk    (clk),
      .reset_n(reset_n_sync),
      .in     (ratio),
      .out    (ratio_sync)
  );

  // Encode the TDC
  ormsel_tdc_encoder encoder (
      .clk      (clk),
      .reset_n  (reset_n_sync),
      .clear    (clear_saturation),
      .tdc_q    (tdc_q),
      .tdc_sign (tdc_sign),
      .ones     (tdc_ones),
      .sign     (tdc_sample_sign),
      .error    (error),
      .saturated(saturated),
      .saturated_now(saturated_now),
      .error_now(error_now)
  );

  // Find the band
  ormsel_band_search band_search (
      .clk       (clk),
      .reset_n   (reset_n_sync),
      .div_half  (div_half),
      .abort     (standby_sync),
      .check     (search_check),
      .search    (search_start),
      .target    (search_target),
      .busy      (),
      .done      (search_done),
      .running   (search_running),
      .trial_band(trial_band),
      .found_band(found_band),
      .residual  (residual),
      .count     (search_count)
  );

  // Normalise the gains
  ormsel_normaliser #(
      .DESIGN_PERIOD_STEPS(DESIGN_PERIOD_STEPS),
      .DESIGN_DRIFT       (DESIGN_DRIFT),
      .KP_NORMALISED      (KP_NORMALISED),
      .KI_NORMALISED      (KI_NORMALISED),
      .RESET_PERIOD_STEPS (RESET_PERIOD_STEPS),
      .RESET_DRIFT        (RESET_DRIFT),
      .RESET_MEASURED     (PRESET_TRACK)
  ) normaliser (
      .clk            (clk),
      .reset_n        (reset_n_sync),
      .start          (normalise_start),
      .drift_only     (normalise_drift_only),
      .abort          (standby_sync || normalise_abort),
      .ratio_zero     (ratio_zero),
      .ratio          (ratio_now),
      .reference_load (reference_load),
      .error          (error),
      .saturated      (saturated),
      .offset_load    (offset_load),
      .offset         (offset),
      .move           (normalise_move),
      .done           (normalise_done),
      .busy           (normalise_busy),
      .gains_ready    (gains_ready),
      .failed         (normalise_failed),
      .period_steps   (period_steps),
      .period_measured(period_measured),
      .reference_steps(reference_steps),
      .codes_per_reference(codes_per_reference),
      .drift          (drift),
      .kp_code        (kp_code),
      .ki_code        (ki_code),
      .codes_per_step (codes_per_step),
      .codes_per_ratio(),
      .codes_per_count(codes_per_count)
  );

  // Place P at the ratio taken after a preset start
  always_ff @(posedge clk or negedge reset_n_sync)
    if (!reset_n_sync) begin
      take_preset_ratio <= PRESET_TRACK;
      reference_load    <= 1'b0;
    end else begin
      reference_load <= 1'b0;
      if (take_preset_ratio && state == 3'd1) begin
        take_preset_ratio <= 1'b0;
        reference_load    <= 1'b1;
      end
    end

  // Sequence the loop
  ormsel_sequencer #(
      .PRESET_TRACK    (PRESET_TRACK),
      .PRESET_BAND     (PRESET_BAND),
      .PRESET_FINE     (PRESET_FINE),
      .DESIGN_BAND_RISE(DESIGN_BAND_RISE),
      .DESIGN_BAND_RISE_SLOPE(DESIGN_BAND_RISE_SLOPE),
      .PERIOD_BOUND    (PERIOD_BOUND)
  ) sequencer (
      .clk            (clk),
      .reset_n        (reset_n_sync),
      .standby        (standby_sync),
      .ratio          (ratio_sync),
      .error          (error),
      .saturated      (saturated),
      .error_now      (error_now),
      .saturated_now  (saturated_now),
      .period_steps   (period_steps),
      .period_measured(period_measured),
      .search_check   (search_check),
      .search_start   (search_start),
      .search_target  (search_target),
      .search_done    (search_done),
      .search_running (search_running),
      .trial_band     (trial_band),
      .found_band     (found_band),
      .residual       (residual),
      .normalise_start(normalise_start),
      .normalise_drift_only(normalise_drift_only),
      .normalise_abort(normalise_abort),
      .ratio_zero     (ratio_zero),
      .offset_load    (offset_load),
      .offset         (offset),
      .normalise_move (normalise_move),
      .normalise_done (normalise_done),
      .codes_per_step (codes_per_step),
      .codes_per_reference(codes_per_reference),
      .codes_per_count(codes_per_count),
      .fine           (fine),
      .integral_code  (integral_code),
      .at_top         (at_top),
      .at_bottom      (at_bottom),
      .preset         (preset),
      .preset_fine    (preset_fine),
      .update         (update),
      .clear_saturation(clear_saturation),
      .lock           (lock),
      .lock_rising    (lock_rising),
      .window_full    (window_full),
      .window_quiet   (window_quiet),
      .window_below   (window_below),
      .lock_restart   (lock_restart),
      .lock_allowed   (lock_allowed),
      .timeout        (timeout),
      .clear_loss     (clear_loss),
      .state          (state),
      .band           (band),
      .m              (m),
      .div_sync       (div_sync),
      .bias_standby   (bias_standby),
      .no_band        (no_band),
      .band_step      (band_step),
      .ratio_now      (ratio_now),
      .ever_locked    (ever_locked),
      .cycles_to_lock (cycles_to_lock)
  );

  // Filter the phase error
  ormsel_loop_filter #(
      .RESET_FINE(RESET_FINE)
  ) loop_filter (
      .clk          (clk),
      .reset_n      (reset_n_sync),
      .preset       (preset),
      .preset_fine  (preset_fine),
      .update       (update),
      .high_gear    (high_gear),
      .error        (error),
      .kp_code      (kp_code),
      .ki_code      (ki_code),
      .fine         (fine),
      .integral_code(integral_code),
      .at_top       (at_top),
      .at_bottom    (at_bottom)
  );

  // Set the lock bounds from the reference period
  always_ff @(posedge clk or negedge reset_n_sync)
    if (!reset_n_sync) begin
      lock_limit <= '0;
      loss_limit <= '0;
    end else begin
      lock_limit <= lock_bound(reference_steps);
      loss_limit <= loss_bound(reference_steps);
    end

  // Detect lock
  ormsel_lock_detect #(
      .PRESET_NORMAL_GEAR(PRESET_NORMAL_GEAR)
  ) lock_detect (
      .clk         (clk),
      .reset_n     (reset_n_sync),
      .enable      (update),
      .restart     (lock_restart),
      .lock_allowed(lock_allowed && gains_ready),
      .lock_limit  (lock_limit),
      .loss_limit  (loss_limit),
      .error       (error),
      .saturated   (saturated),
      .timeout     (timeout),
      .clear_loss  (clear_loss),
      .lock        (lock),
      .lock_rising (lock_rising),
      .loss_of_lock(loss_of_lock),
      .high_gear   (high_gear),
      .window_full (window_full),
      .window_quiet(window_quiet),
      .window_below(window_below),
      .window_sum  (window_sum)
  );

  // Read the registers
  ormsel_registers registers (
      .reg_addr        (reg_addr),
      .state           (state),
      .lock            (lock),
      .loss_of_lock    (loss_of_lock),
      .no_band         (no_band),
      .ratio           (ratio_now),
      .high_gear       (high_gear),
      .closed          (update),
      .normalise_busy  (normalise_busy),
      .normalise_failed(normalise_failed),
      .ever_locked     (ever_locked),
      .band            (band),
      .search_count    (search_count),
      .fine            (fine),
      .band_step       (band_step),
      .period_steps    (period_steps),
      .reference_steps (reference_steps),
      .drift           (drift),
      .kp_mantissa     (kp_code[7:0]),
      .kp_shift        (kp_code[11:8]),
      .ki_mantissa     (ki_code[7:0]),
      .ki_shift        (ki_code[11:8]),
      .tdc_ones        (tdc_ones),
      .tdc_sign        (tdc_sample_sign),
      .tdc_saturated   (saturated),
      .window_sum      (window_sum),
      .cycles_to_lock  (cycles_to_lock),
      .reg_data        (reg_data)
  );

endmodule
