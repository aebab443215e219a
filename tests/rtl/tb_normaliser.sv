// Normaliser testbench

`timescale 1ns / 1ps

module tb_normaliser;

  logic               clk = 1'b0;
  logic               reset_n = 1'b1;
  logic               start = 1'b0;
  logic               drift_only = 1'b0;
  logic               abort = 1'b0;
  logic               ratio_zero = 1'b1;
  logic [1:0]         ratio = 2'd0;
  logic               reference_load = 1'b0;
  logic signed [6:0]  error = '0;
  logic               saturated = 1'b0;
  logic               offset_load;
  logic signed [10:0] offset;
  logic               move;
  logic               done;
  logic               busy;
  logic               gains_ready;
  logic               failed;
  logic [7:0]         period_steps;
  logic               period_measured;
  logic [12:0]        reference_steps;
  logic [15:0]        codes_per_reference;
  logic [15:0]        drift;
  logic [11:0]        kp_code;
  logic [11:0]        ki_code;
  logic [15:0]        codes_per_step;
  logic [11:0]        codes_per_ratio;
  logic [11:0]        codes_per_count;
  int                 failures = 0;

  ormsel_normaliser dut (.*);

  always #3.333 clk = ~clk;

  // Open-loop plant: phase in TDC steps, G steps a cycle for one fine code
  real period = 37.0;
  real gain = 0.072;
  real residual_drift = 0.0;
  real phase = 0.0;
  real fine_offset = 0.0;
  int  code_taken = 0;
  bit  load_seen, move_seen, move_loaded;
  int  offset_seen;

  always @(negedge clk) begin
    load_seen   = offset_load;
    offset_seen = offset;
    move_seen   = move;
  end

  // Step the plant after each edge, as the encoder and the filter would
  // The divider counts a move in the period after the one that loads it.
  always @(posedge clk) begin
    #0.1;
    error       = 7'(code_taken > 32 ? 32 : code_taken < -32 ? -32 : code_taken);
    saturated   = code_taken >= 32 || code_taken <= -32;
    if (load_seen) fine_offset = offset_seen;
    code_taken  = $rtoi(phase + (phase < 0 ? -0.5 : 0.5));
    phase      += residual_drift - gain * fine_offset + (move_loaded ? (ratio_zero ? period : -period) : 0.0);
    move_loaded = move_seen;
  end

  task automatic expect_true(input string name, input bit condition, input string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end else $display("pass %s: %s", name, detail);
  endtask

  function automatic real code_gain(input logic [11:0] code);
    return real'(code[7:0]) / (2.0 ** code[11:8]);
  endfunction

  // Measure one plant and check every result
  task automatic measure(input string name, input real p, input real g, input bit at_ratio_zero,
                         input real start_phase, input real drift_left);
    real found_g, kp, ki;
    period         = p;
    gain           = g;
    phase          = start_phase;
    residual_drift = drift_left;
    fine_offset    = 0.0;
    code_taken     = $rtoi(start_phase);
    @(negedge clk);
    ratio_zero = at_ratio_zero;
    ratio      = at_ratio_zero ? 2'd0 : 2'd2;
    start      = 1'b1;
    @(negedge clk);
    start = 1'b0;
    wait (done === 1'b1);
    @(negedge clk);
    wait (busy === 1'b0);
    @(negedge clk);
    found_g = drift / 65536.0;
    kp      = code_gain(kp_code);
    ki      = code_gain(ki_code);
    expect_true({name, ": P"}, !failed && period_steps >= 8'($rtoi(p - 1.0)) && period_steps <= 8'($rtoi(p + 1.0)),
                $sformatf("P %0d for %.1f", period_steps, p));
    expect_true({name, ": G"}, found_g > 0.95 * g && found_g < 1.05 * g,
                $sformatf("G %.5f for %.5f", found_g, g));
    expect_true({name, ": Kp"}, kp * found_g > 0.11301 * 0.985 && kp * found_g < 0.11301 * 1.015,
                $sformatf("Kp %.4f, Kp G %.4f", kp, kp * found_g));
    expect_true({name, ": Ki"}, ki * found_g > 0.0034027 * 0.985 && ki * found_g < 0.0034027 * 1.015,
                $sformatf("Ki %.5f, Ki G %.5f", ki, ki * found_g));
    expect_true({name, ": codes a step"}, codes_per_step / 256.0 > 0.99 / found_g
                && codes_per_step / 256.0 < 1.01 / found_g,
                $sformatf("%.2f codes a step", codes_per_step / 256.0));
    expect_true({name, ": codes a ratio step"}, codes_per_ratio > 0.99 * period_steps / found_g
                && codes_per_ratio < 1.01 * period_steps / found_g + 1.0,
                $sformatf("%0d codes for 150 MHz, %0d for 50 MHz", codes_per_ratio, codes_per_count));
    expect_true({name, ": reference period"}, reference_steps == 13'(period_steps) * 13'(at_ratio_zero ? 16 : 18),
                $sformatf("%0d steps from P %0d", reference_steps, period_steps));
    expect_true({name, ": codes a reference period"}, codes_per_reference > 0.99 * reference_steps / found_g
                && codes_per_reference < 1.01 * reference_steps / found_g + 1.0,
                $sformatf("%0d codes", codes_per_reference));
    expect_true({name, ": codes a count"}, codes_per_count * 3 >= codes_per_ratio - 3
                && codes_per_count * 3 <= codes_per_ratio + 3,
                $sformatf("%0d codes for 50 MHz", codes_per_count));
  endtask

  logic [7:0]  kept_period;
  logic [15:0] kept_drift;

  initial begin
    $display("tb_normaliser: start");
    #1 reset_n = 1'b0;
    #10 reset_n = 1'b1;
    expect_true("reset values", period_steps == 8'd37 && drift == 16'd4719 && kp_code == {4'd7, 8'd200}
                && ki_code == {4'd12, 8'd193}, $sformatf("P %0d G %0d Kp %h Ki %h", period_steps, drift,
                kp_code, ki_code));

    // Measure at the design point, and away from it on both sides
    measure("design, ratio 0", 37.0, 0.072, 1'b1, 4.0, 0.05);
    measure("design, ratio 1", 37.0, 0.072, 1'b0, -4.0, -0.05);
    measure("high gain, ratio 3", 45.0, 0.101, 1'b0, 6.0, 0.0);
    measure("low gain, ratio 0", 31.0, 0.050, 1'b1, -6.0, 0.1);
    measure("slow TDC, ratio 2", 27.0, 0.060, 1'b0, 0.0, 0.0);

    // Measure at the ends of the corners' spread, 0.6 and 1.9 times the design drift
    measure("fast TDC, high gain, ratio 0", 57.0, 0.137, 1'b1, 5.0, 0.05);
    measure("fast TDC, high gain, ratio 1", 55.0, 0.137, 1'b0, -5.0, -0.05);
    measure("longest period, ratio 1", 59.0, 0.144, 1'b0, 3.0, 0.0);
    measure("jump past the span, ratio 0", 62.0, 0.144, 1'b1, 0.0, 0.0);
    measure("slow TDC, low gain, ratio 0", 26.0, 0.043, 1'b1, -5.0, 0.05);
    measure("slow TDC, low gain, ratio 1", 26.0, 0.043, 1'b0, 5.0, 0.0);

    // Place the kept P at the ratio of a preset start
    ratio = 2'd3;
    @(negedge clk) reference_load = 1'b1;
    @(negedge clk) reference_load = 1'b0;
    @(negedge clk);
    wait (busy === 1'b0);
    @(negedge clk);
    expect_true("reference period at a preset ratio", reference_steps == 13'(period_steps) * 13'd19
                && codes_per_reference > 0.99 * reference_steps / (drift / 65536.0),
                $sformatf("%0d steps from P %0d, %0d codes", reference_steps, period_steps, codes_per_reference));

    // Keep every value when even the short windows saturate
    kept_period = period_steps;
    kept_drift  = drift;
    period = 37.0;
    gain   = 0.6;
    phase  = 10.0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    wait (done === 1'b1);
    repeat (10) @(negedge clk);
    expect_true("saturated swing fails", failed === 1'b1 && period_steps == kept_period
                && drift == kept_drift, $sformatf("failed %b P %0d G %0d", failed, period_steps, drift));

    if (failures != 0) $fatal(1, "tb_normaliser: %0d failures", failures);
    $display("tb_normaliser: all checks passed");
    $finish;
  end

  initial begin
    #100000;
    $fatal(1, "tb_normaliser: FAIL, no end after 100 us");
  end

endmodule
