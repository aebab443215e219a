// Ormsel loop logic

module ormsel_logic #(
    parameter logic [3:0]  PRESET_BAND         = 4'd8,
    parameter logic [9:0]  PRESET_FINE         = 10'd512,
    parameter logic [7:0]  KP_MANTISSA         = 8'd138,
    parameter logic [3:0]  KP_SHIFT            = 4'd5,
    parameter logic [7:0]  KI_MANTISSA         = 8'd130,
    parameter logic [3:0]  KI_SHIFT            = 4'd10,
    parameter logic [7:0]  DESIGN_PERIOD_STEPS = 8'd20,
    parameter logic [15:0] DESIGN_DRIFT        = 16'd1704,
    parameter logic [9:0]  DESIGN_BAND_STEP    = 10'd640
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

  logic               reset_n_sync;
  logic               standby_sync;
  logic [1:0]         ratio_sync;
  logic [2:0]         state;
  logic               preset;
  logic               restore;
  logic               closed;
  logic               ratio_change;
  logic               capture;
  logic               lock_restart;
  logic [6:0]         tdc_ones;
  logic               tdc_sample_sign;
  logic signed [6:0]  error;
  logic               saturated;
  logic [7:0]         period_steps;
  logic [15:0]        drift;
  logic [7:0]         kp_mantissa;
  logic [3:0]         kp_shift;
  logic [7:0]         ki_mantissa;
  logic [3:0]         ki_shift;
  logic               high_gear;
  logic [3:0]         search_band;
  logic [9:0]         band_step;
  logic               no_band;
  logic [3:0]         stored_band;
  logic [9:0]         stored_fine;
  logic signed [15:0] window_sum;
  logic [15:0]        cycles_to_lock;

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

  // Sequence the loop
  ormsel_sequencer sequencer (
      .clk         (clk),
      .reset_n     (reset_n_sync),
      .standby     (standby_sync),
      .ratio       (ratio_sync),
      .state       (state),
      .preset      (preset),
      .restore     (restore),
      .closed      (closed),
      .ratio_change(ratio_change),
      .capture     (capture),
      .lock_restart(lock_restart),
      .m           (m),
      .div_sync    (div_sync),
      .bias_standby(bias_standby)
  );

  // Encode the TDC
  ormsel_tdc_encoder encoder (
      .clk      (clk),
      .reset_n  (reset_n_sync),
      .tdc_q    (tdc_q),
      .tdc_sign (tdc_sign),
      .ones     (tdc_ones),
      .sign     (tdc_sample_sign),
      .error    (error),
      .saturated(saturated)
  );

  // Find the band
  ormsel_band_search #(
      .PRESET_BAND     (PRESET_BAND),
      .DESIGN_BAND_STEP(DESIGN_BAND_STEP)
  ) band_search (
      .clk      (clk),
      .reset_n  (reset_n_sync),
      .div_half (div_half),
      .band     (search_band),
      .band_step(band_step),
      .no_band  (no_band)
  );

  // Normalise the gains
  ormsel_normaliser #(
      .DESIGN_PERIOD_STEPS(DESIGN_PERIOD_STEPS),
      .DESIGN_DRIFT       (DESIGN_DRIFT),
      .KP_MANTISSA        (KP_MANTISSA),
      .KP_SHIFT           (KP_SHIFT),
      .KI_MANTISSA        (KI_MANTISSA),
      .KI_SHIFT           (KI_SHIFT)
  ) normaliser (
      .period_steps(period_steps),
      .drift       (drift),
      .kp_mantissa (kp_mantissa),
      .kp_shift    (kp_shift),
      .ki_mantissa (ki_mantissa),
      .ki_shift    (ki_shift)
  );

  // Keep the codes over standby
  ormsel_code_store #(
      .RESET_BAND(PRESET_BAND),
      .RESET_FINE(PRESET_FINE)
  ) code_store (
      .clk    (clk),
      .reset_n(reset_n_sync),
      .capture(capture),
      .band_in(band),
      .fine_in(fine),
      .band   (stored_band),
      .fine   (stored_fine)
  );

  // Filter the phase error
  ormsel_loop_filter #(
      .RESET_FINE(PRESET_FINE)
  ) loop_filter (
      .clk         (clk),
      .reset_n     (reset_n_sync),
      .preset      (preset),
      .preset_fine (restore ? stored_fine : PRESET_FINE),
      .closed      (closed),
      .restart_gear(ratio_change),
      .error       (error),
      .kp_mantissa (kp_mantissa),
      .kp_shift    (kp_shift),
      .ki_mantissa (ki_mantissa),
      .ki_shift    (ki_shift),
      .fine        (fine),
      .high_gear   (high_gear)
  );

  // Load the band
  always_ff @(posedge clk or negedge reset_n_sync)
    if (!reset_n_sync) band <= PRESET_BAND;
    else if (preset) band <= restore ? stored_band : search_band;

  // Detect lock
  ormsel_lock_detect lock_detect (
      .clk           (clk),
      .reset_n       (reset_n_sync),
      .enable        (closed),
      .restart       (lock_restart),
      .error         (error),
      .saturated     (saturated),
      .lock          (lock),
      .loss_of_lock  (loss_of_lock),
      .window_sum    (window_sum),
      .cycles_to_lock(cycles_to_lock)
  );

  // Read the registers
  ormsel_registers registers (
      .reg_addr      (reg_addr),
      .state         (state),
      .lock          (lock),
      .loss_of_lock  (loss_of_lock),
      .no_band       (no_band),
      .m             (m),
      .high_gear     (high_gear),
      .band          (band),
      .fine          (fine),
      .band_step     (band_step),
      .period_steps  (period_steps),
      .kp_shift      (kp_shift),
      .ki_shift      (ki_shift),
      .drift         (drift),
      .kp_mantissa   (kp_mantissa),
      .ki_mantissa   (ki_mantissa),
      .tdc_ones      (tdc_ones),
      .tdc_sign      (tdc_sample_sign),
      .tdc_saturated (saturated),
      .window_sum    (window_sum),
      .cycles_to_lock(cycles_to_lock),
      .reg_data      (reg_data)
  );

endmodule
