// Ormsel step run: logic, counted divider and TDC transfer

`timescale 1ns / 1fs

// The input and output vectors are listed in ngspice from the top bit down.
module loop_step_cosim #(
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
    parameter bit          PRESET_NORMAL_GEAR  = 1'b0,
    parameter int          REF_PERIOD_FS       = 6666667,
    parameter int          START_ERROR_FS      = 0,
    parameter int          TDC_OFFSET_FS       = 0,
    parameter int          TDC_LATENCY_FS      = 900000
) (
    input  logic [6:0]  in,
    output logic [20:0] out
);

  localparam real PERIOD = REF_PERIOD_FS * 1e-6;
  localparam real OFFSET = TDC_OFFSET_FS * 1e-6;
  localparam real LATENCY = TDC_LATENCY_FS * 1e-6;

  logic        clk, reset_n, standby, tdcref, dco;
  logic [1:0]  ratio, m;
  logic        div_sync, div, div_half;
  logic [63:0] tdc_q;
  logic        tdc_sign;
  logic [9:0]  fine;
  logic [3:0]  band;
  logic        bias_standby, lock, loss_of_lock;

  assign {dco, tdcref, ratio, standby, reset_n, clk} = in;
  assign out = {div, loss_of_lock, lock, bias_standby, div_sync, m, fine, band};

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
      .clk         (clk),
      .reset_n     (reset_n),
      .standby     (standby),
      .ratio       (ratio),
      .div_half    (div_half),
      .tdc_sign    (tdc_sign),
      .tdc_q       (tdc_q),
      .reg_addr    (4'd0),
      .band        (band),
      .fine        (fine),
      .m           (m),
      .div_sync    (div_sync),
      .bias_standby(bias_standby),
      .lock        (lock),
      .loss_of_lock(loss_of_lock),
      .reg_data    ()
  );

  // Count DCO edges
  // The counter stands still at zero while div_sync is asserted, and every 16 + m rising edges
  // make one div edge, whose time at the TDC is the DCO edge's plus a delay fixed on the first one.
  integer count = 0;
  integer divisions = 0;
  real    delay = 0.0;

  initial begin
    div      = 1'b0;
    div_half = 1'b0;
  end

  always @(posedge dco)
    if (div_sync) begin
      count = 0;
      div   = 1'b0;
    end else begin
      count = count + 1;
      if (count == 16 + m) begin
        count     = 0;
        div       = 1'b1;
        div_half  = ~div_half;
        divisions = divisions + 1;
        divide_edge($realtime);
      end else if (count == (16 + m) / 2) begin
        div = 1'b0;
      end
    end

  // Compare edges as the TDC does
  // Each reference edge is paired with the div edge within half a period of it. The code
  // appears a decision latency after the later edge and holds until the next comparison.
  real    ref_time = 0.0, div_time = 0.0;
  bit     ref_open = 1'b0, div_open = 1'b0;
  integer references = 0, ref_number = 0;
  integer comparisons = 0;

  initial begin
    tdc_q    = '0;
    tdc_sign = 1'b0;
  end

  // Read each tap's threshold in fs, in order from the most negative
  real thresholds[64];
  initial begin
    integer file, value;
    file = $fopen("tdc_thresholds.txt", "r");
    if (file == 0) $fatal(1, "loop_step: tdc_thresholds.txt is missing");
    for (int i = 0; i < 64; i++) begin
      if ($fscanf(file, "%d", value) != 1) $fatal(1, "loop_step: tdc_thresholds.txt holds fewer than 64 thresholds");
      thresholds[i] = value * 1e-6;
    end
    $fclose(file);
  end

  function automatic logic [63:0] thermometer(input integer ones);
    logic [63:0] word;
    for (int i = 0; i < 64; i++) word[i] = i < ones;
    return word;
  endfunction

  task automatic decide(input real error, input real later, input integer number);
    integer ones;
    real    wait_time;
    ones = 0;
    for (int i = 0; i < 64; i++) if (thresholds[i] < error) ones = ones + 1;
    wait_time = later + LATENCY - $realtime;
    if (wait_time < 0.0) wait_time = 0.0;
    tdc_q    <= #(wait_time) thermometer(ones);
    tdc_sign <= #(wait_time) error > OFFSET;
    $display("loop_step: comparison %0d on reference edge %0d error %.4f ps ones %0d", comparisons, number,
             error * 1e3, ones);
    comparisons = comparisons + 1;
  endtask

  task automatic divide_edge(input real now);
    real pair, edge_time;
    if (divisions == 1) begin
      pair = now - ref_time < PERIOD / 2 ? ref_time : ref_time + PERIOD;
      delay = START_ERROR_FS * 1e-6 - (now - pair);
      $display("loop_step: delay %.4f ps", delay * 1e3);
    end
    edge_time = now + delay;
    $display("loop_step: div %0d at %.6f ns", divisions, now);
    if (ref_open && edge_time - ref_time < PERIOD / 2 && ref_time - edge_time < PERIOD / 2) begin
      ref_open = 1'b0;
      decide(edge_time - ref_time, edge_time > ref_time ? edge_time : ref_time, ref_number);
    end else begin
      div_time = edge_time;
      div_open = 1'b1;
    end
  endtask

  always @(posedge tdcref) begin
    if (div_open && div_time - $realtime < PERIOD / 2 && $realtime - div_time < PERIOD / 2) begin
      div_open = 1'b0;
      decide(div_time - $realtime, div_time > $realtime ? div_time : $realtime, references);
    end else begin
      ref_time   = $realtime;
      ref_number = references;
      ref_open   = 1'b1;
    end
    references = references + 1;
  end

endmodule
