// Loop filter testbench

`timescale 1ns / 1ps

module tb_loop_filter;

  logic              clk = 1'b0;
  logic              reset_n = 1'b0;
  logic              preset = 1'b0;
  logic [9:0]        preset_fine = 10'd512;
  logic              update = 1'b0;
  logic              high_gear = 1'b0;
  logic signed [6:0] error = '0;
  logic [11:0]       kp_code = {4'd7, 8'd199};
  logic [11:0]       ki_code = {4'd12, 8'd188};
  logic [9:0]        fine;
  logic [9:0]        integral_code;
  logic              at_top;
  logic              at_bottom;
  int                failures = 0;

  // Reference model state
  real model_integrator;
  int  model_fine;

  localparam real INTEGRATOR_TOP = 1024.0 - 1.0 / 65536.0;

  ormsel_loop_filter dut (.*);

  always #3.333 clk = ~clk;

  // Gain of a code, with the gear scaled independently of the RTL
  function automatic real gain(input logic [11:0] code, input bit geared, input bit integral);
    int mantissa, shift;
    mantissa = code[7:0];
    shift    = code[11:8];
    if (geared) begin
      mantissa = integral ? 2 * mantissa + mantissa / 4 : mantissa + mantissa / 2;
      while (mantissa > 255 && shift > 0) begin
        mantissa = mantissa / 2;
        shift--;
      end
    end
    return real'(mantissa) / real'(1 << shift);
  endfunction

  // Load a code
  task automatic load(input int code);
    @(negedge clk);
    preset      = 1'b1;
    preset_fine = 10'(code);
    update      = 1'b0;
    @(negedge clk);
    preset           = 1'b0;
    model_integrator = code + 0.5;
    model_fine       = code;
    if (fine !== 10'(code) || integral_code !== 10'(code)) begin
      failures++;
      $display("FAIL load: fine %0d integral %0d after preset, expected %0d", fine, integral_code,
               code);
    end
  endtask

  // Run updates with one error value and compare each with the model
  task automatic run(input string name, input int value, input int cycles);
    real kp, ki, sum, output_value;
    int  bad = 0;
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      update = 1'b1;
      error  = 7'(value);
      kp     = gain(kp_code, high_gear, 1'b0);
      ki     = gain(ki_code, high_gear, 1'b1);
      sum              = model_integrator + ki * value;
      output_value     = model_integrator + (kp + ki) * value;
      model_integrator = sum < 0.0 ? 0.0 : sum > INTEGRATOR_TOP ? INTEGRATOR_TOP : sum;
      model_fine       = $floor(output_value) < 0 ? 0 : $floor(output_value) > 1023 ? 1023
                       : int'($floor(output_value));
      @(posedge clk);
      #0.1;
      if (fine !== 10'(model_fine)) begin
        bad++;
        if (bad <= 3) $display("FAIL %s: update %0d gives fine %0d, expected %0d", name, n + 1,
                               fine, model_fine);
      end
    end
    @(negedge clk);
    update = 1'b0;
    error  = '0;
    failures += bad;
    if (bad == 0) $display("pass %s: %0d updates, fine ends at %0d", name, cycles, fine);
  endtask

  task automatic expect_true(input string name, input bit condition, input string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end else $display("pass %s: %s", name, detail);
  endtask

  // Change the gear, which reaches the multipliers three cycles later
  task automatic set_gear(input bit value);
    @(negedge clk);
    high_gear = value;
    repeat (3) @(negedge clk);
  endtask

  int jump_normal, jump_high, slope_normal, slope_high, jump_single, jump_double, start_code;

  initial begin
    $display("tb_loop_filter: start");
    #10 reset_n = 1'b1;
    expect_true("reset value", fine === 10'd512, $sformatf("fine %0d", fine));

    // Check the sign in both gears
    set_gear(1'b1);
    load(512);
    run("late in high gear", 3, 1);
    expect_true("late raises the code", fine > 10'd512, $sformatf("fine %0d", fine));
    run("late in high gear, longer", 3, 30);
    load(512);
    run("early in high gear", -3, 30);
    expect_true("early lowers the code", fine < 10'd512, $sformatf("fine %0d", fine));
    set_gear(1'b0);
    load(512);
    run("late in normal gear", 3, 30);
    load(512);
    run("early in normal gear", -3, 30);

    // Measure the step and the slope in both gears
    load(600);
    run("first update, normal gear", -8, 1);
    jump_normal = 600 - fine;
    start_code  = fine;
    run("slope, normal gear", -8, 32);
    slope_normal = start_code - fine;
    set_gear(1'b1);
    load(600);
    run("first update, high gear", -8, 1);
    jump_high  = 600 - fine;
    start_code = fine;
    run("slope, high gear", -8, 32);
    slope_high = start_code - fine;
    set_gear(1'b0);
    $display("first step %0d and %0d codes, slope over 32 updates %0d and %0d codes", jump_normal,
             jump_high, slope_normal, slope_high);
    expect_true("high gear has 1.5 Kp", jump_high * 10 >= jump_normal * 14
                && jump_high * 10 <= jump_normal * 16,
                $sformatf("steps %0d and %0d", jump_high, jump_normal));
    expect_true("high gear has 2.25 Ki", slope_high * 100 >= slope_normal * 200
                && slope_high * 100 <= slope_normal * 250,
                $sformatf("slopes %0d and %0d", slope_high, slope_normal));

    // Halve the shift and double the step
    load(600);
    run("first update, base", -20, 1);
    jump_single = 600 - fine;
    kp_code[11:8] = 4'd6;
    set_gear(1'b0);
    load(600);
    run("first update, doubled Kp", -20, 1);
    jump_double = 600 - fine;
    kp_code[11:8] = 4'd7;
    set_gear(1'b0);
    expect_true("a shift one less doubles the step", jump_double >= 2 * jump_single - 1
                && jump_double <= 2 * jump_single + 1,
                $sformatf("steps %0d and %0d", jump_double, jump_single));

    // Check the clamp at both ends
    load(1000);
    run("drive to the top", 32, 200);
    expect_true("held at the top", fine === 10'd1023 && at_top === 1'b1 && at_bottom === 1'b0,
                $sformatf("fine %0d at_top %b", fine, at_top));
    run("leave the top", -1, 1);
    expect_true("top without windup", fine < 10'd1023 && fine > 10'd1010 && at_top === 1'b0,
                $sformatf("fine %0d at_top %b", fine, at_top));
    load(20);
    run("drive to the bottom", -32, 200);
    expect_true("held at the bottom", fine === 10'd0 && at_bottom === 1'b1 && at_top === 1'b0,
                $sformatf("fine %0d at_bottom %b", fine, at_bottom));
    run("leave the bottom", 1, 1);
    expect_true("bottom without windup", fine > 10'd0 && fine < 10'd12,
                $sformatf("fine %0d", fine));

    // Hold while no update is asked for
    start_code = fine;
    @(negedge clk);
    error = 7'sd20;
    repeat (5) @(negedge clk);
    expect_true("held without update", fine === 10'(start_code), $sformatf("fine %0d", fine));

    if (failures != 0) $fatal(1, "tb_loop_filter: %0d failures", failures);
    $display("tb_loop_filter: all checks passed");
    $finish;
  end

endmodule
