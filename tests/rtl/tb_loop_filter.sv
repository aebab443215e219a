// Loop filter testbench

`timescale 1ns / 1ps

module tb_loop_filter;

  logic              clk = 1'b0;
  logic              reset_n = 1'b0;
  logic              preset = 1'b0;
  logic [9:0]        preset_fine = 10'd512;
  logic              closed = 1'b0;
  logic              restart_gear = 1'b0;
  logic signed [6:0] error = '0;
  logic [7:0]        kp_mantissa = 8'd138;
  logic [3:0]        kp_shift = 4'd5;
  logic [7:0]        ki_mantissa = 8'd130;
  logic [3:0]        ki_shift = 4'd10;
  logic [9:0]        fine;
  logic              high_gear;
  int                failures = 0;

  // Reference model state
  real model_integrator;
  int  model_updates;
  int  model_fine;

  localparam real INTEGRATOR_TOP = 1024.0 - 1.0 / 32768.0;

  ormsel_loop_filter dut (.*);

  always #3.333 clk = ~clk;

  function automatic real gain(input logic [7:0] mantissa, input logic [3:0] shift);
    return real'(mantissa) / real'(1 << shift);
  endfunction

  // Load a code and restart the gear
  task automatic load(input int code);
    @(negedge clk);
    preset      = 1'b1;
    preset_fine = 10'(code);
    closed      = 1'b0;
    @(negedge clk);
    preset            = 1'b0;
    model_integrator  = code + 0.5;
    model_updates     = 0;
    model_fine        = code;
    if (fine !== 10'(code)) begin
      failures++;
      $display("FAIL load: fine %0d after preset, expected %0d", fine, code);
    end
  endtask

  // Run updates with one error value and compare each with the model
  task automatic run(input string name, input int value, input int cycles);
    real kp, ki, step, sum, output_value;
    int  bad = 0;
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      closed    = 1'b1;
      error     = 7'(value);

      kp   = gain(kp_mantissa, kp_shift);
      ki   = gain(ki_mantissa, ki_shift);
      if (model_updates < 32) begin
        kp = 2.0 * kp;
        ki = 4.0 * ki;
      end
      step = value;
      sum              = model_integrator + ki * step;
      output_value     = model_integrator + (kp + ki) * step;
      model_integrator = sum < 0.0 ? 0.0 : sum > INTEGRATOR_TOP ? INTEGRATOR_TOP : sum;
      model_fine       = $floor(output_value) < 0 ? 0 : $floor(output_value) > 1023 ? 1023
                       : int'($floor(output_value));
      if (model_updates < 32) model_updates++;

      @(posedge clk);
      #0.1;
      if (fine !== 10'(model_fine)) begin
        bad++;
        if (bad <= 3) $display("FAIL %s: update %0d gives fine %0d, expected %0d", name, n + 1,
                               fine, model_fine);
      end
    end
    @(negedge clk);
    closed = 1'b0;
    error  = '0;
    failures += bad;
    if (bad == 0) $display("pass %s: %0d updates, fine ends at %0d", name, cycles, fine);
  endtask

  // Expect a value
  task automatic expect_fine(input string name, input bit condition);
    if (!condition) begin
      failures++;
      $display("FAIL %s: fine %0d", name, fine);
    end else $display("pass %s: fine %0d", name, fine);
  endtask

  int first_jump_single, first_jump_double, slope_single, slope_double, start_code;

  initial begin
    $display("tb_loop_filter: start");
    #10 reset_n = 1'b1;
    expect_fine("reset value", fine === 10'd512);

    // Check the sign and the high gear
    load(512);
    run("late in high gear", 3, 1);
    expect_fine("late raises the code", fine > 10'd512);
    run("late in high gear, then normal", 3, 45);
    load(512);
    run("early in high gear", -3, 40);
    expect_fine("early lowers the code", fine < 10'd512);

    // Measure both gains in the normal gear
    load(600);
    run("settle the gear", 0, 32);
    run("first update", -5, 1);
    first_jump_single = 600 - fine;
    start_code = fine;
    run("early in normal gear", -5, 64);
    slope_single = start_code - fine;

    kp_shift = 4'd4;
    ki_shift = 4'd9;
    load(600);
    run("settle the gear, doubled gains", 0, 32);
    run("first update, doubled gains", -5, 1);
    first_jump_double = 600 - fine;
    start_code = fine;
    run("early in normal gear, doubled gains", -5, 64);
    slope_double = start_code - fine;
    expect_fine("proportional step doubles",
                first_jump_double >= 2 * first_jump_single - 1
                && first_jump_double <= 2 * first_jump_single + 1);
    expect_fine("integral slope doubles",
                slope_double >= 2 * slope_single - 2 && slope_double <= 2 * slope_single + 2);
    $display("first step %0d and %0d codes, slope over 64 updates %0d and %0d codes",
             first_jump_single, first_jump_double, slope_single, slope_double);
    kp_shift = 4'd5;
    ki_shift = 4'd10;

    // Check the clamp at both ends
    load(1000);
    run("drive to the top", 32, 100);
    expect_fine("held at the top", fine === 10'd1023);
    run("leave the top", -1, 1);
    expect_fine("top without windup", fine < 10'd1023 && fine > 10'd1010);
    load(20);
    run("drive to the bottom", -32, 100);
    expect_fine("held at the bottom", fine === 10'd0);
    run("leave the bottom", 1, 1);
    expect_fine("bottom without windup", fine > 10'd0 && fine < 10'd12);

    // Restart the gear
    load(512);
    run("settle before restart", 0, 32);
    @(negedge clk);
    restart_gear = 1'b1;
    @(negedge clk);
    restart_gear = 1'b0;
    model_updates = 0;
    run("high gear after restart", 2, 40);

    // Hold while open
    start_code = fine;
    @(negedge clk);
    error = 7'sd20;
    repeat (5) @(negedge clk);
    expect_fine("open loop holds", fine === 10'(start_code));

    if (failures != 0) $fatal(1, "tb_loop_filter: %0d failures", failures);
    $display("tb_loop_filter: all checks passed");
    $finish;
  end

endmodule
