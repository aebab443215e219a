// TDC encoder testbench

`timescale 1ns / 1ps

module tb_tdc_encoder;

  logic              clk = 1'b0;
  logic              reset_n = 1'b0;
  logic              clear = 1'b0;
  logic [63:0]       tdc_q = '0;
  logic              tdc_sign = 1'b0;
  logic [6:0]        ones;
  logic              sign;
  logic signed [6:0] error;
  logic              saturated;
  logic              saturated_now;
  logic signed [6:0] error_now;
  int                failures = 0;

  ormsel_tdc_encoder dut (.*);

  always #3.333 clk = ~clk;

  function automatic logic [63:0] thermometer(input int count);
    logic [63:0] code = '0;
    for (int i = 0; i < count; i++) code[i] = 1'b1;
    return code;
  endfunction

  // Apply a code and check it on the next edge
  task automatic check(input string name, input logic [63:0] code, input logic code_sign,
                       input int expected_error, input logic expected_saturated,
                       input bit keep = 1'b0, input bit with_clear = 1'b0);
    logic signed [6:0] previous;
    @(negedge clk);
    previous = error;
    tdc_q    = code;
    tdc_sign = code_sign;
    clear    = with_clear;
    #1;
    if (error !== previous) begin
      failures++;
      $display("FAIL %s: error moves to %0d before the clock edge", name, error);
    end
    // The unregistered code carries the count and the span's ends before the edge
    if (saturated_now !== expected_saturated
        || (!expected_saturated && error_now !== 7'(expected_error))) begin
      failures++;
      $display("FAIL %s: unregistered code %0d saturated %b before the edge", name, error_now, saturated_now);
    end
    @(negedge clk);
    clear = 1'b0;
    if (error !== 7'(expected_error) || saturated !== expected_saturated) begin
      failures++;
      $display("FAIL %s: error %0d saturated %b, expected %0d %b", name, error, saturated,
               expected_error, expected_saturated);
    end else begin
      $display("pass %s: error %0d saturated %b", name, error, saturated);
    end
    if (!keep) begin
      tdc_q    = thermometer(32);
      tdc_sign = 1'b0;
      repeat (2) @(negedge clk);
    end
  endtask

  initial begin
    $display("tb_tdc_encoder: start");
    tdc_q = thermometer(32);
    #10 reset_n = 1'b1;
    repeat (3) @(negedge clk);

    // Check codes inside the span
    check("zero", thermometer(32), 1'b0, 0, 1'b0);
    check("late by 8", thermometer(40), 1'b1, 8, 1'b0);
    check("early by 12", thermometer(20), 1'b0, -12, 1'b0);
    check("late by 30", thermometer(62), 1'b1, 30, 1'b0);

    // Check bubbles, which keep the count of ones
    check("bubble late", thermometer(41) & ~(64'd1 << 37), 1'b1, 8, 1'b0);
    check("bubble early", thermometer(19) | (64'd1 << 22), 1'b0, -12, 1'b0);

    // Check both ends of the span
    check("full and late", thermometer(64), 1'b1, 32, 1'b1);
    check("empty and early", thermometer(0), 1'b0, -32, 1'b1);
    check("full with a bubble", thermometer(64) & ~(64'd1 << 5), 1'b1, 32, 1'b1);

    // Check a div edge more than half a period late, read as early
    check("full and early", thermometer(64), 1'b0, -32, 1'b1);
    check("empty and late", thermometer(0), 1'b1, 32, 1'b1);

    // Keep the first direction through a run of saturated readings
    check("run starts late", thermometer(64), 1'b1, 32, 1'b1, 1'b1);
    check("run slips to early", thermometer(64), 1'b0, 32, 1'b1, 1'b1);
    check("run ends empty", thermometer(0), 1'b0, 32, 1'b1, 1'b1);
    check("back in range", thermometer(30), 1'b0, -2, 1'b0, 1'b1);
    check("run starts early", thermometer(0), 1'b0, -32, 1'b1, 1'b1);
    check("run slips to late", thermometer(1), 1'b1, -32, 1'b1, 1'b1);
    check("run with a bubble", thermometer(64) & ~(64'd1 << 9), 1'b1, -32, 1'b1, 1'b1);

    // Drop the held direction on a preset
    check("preset clears the held direction", thermometer(64), 1'b1, 32, 1'b1, 1'b1, 1'b1);
    check("new run holds late", thermometer(0), 1'b0, 32, 1'b1);

    if (failures != 0) $fatal(1, "tb_tdc_encoder: %0d failures", failures);
    $display("tb_tdc_encoder: all checks passed");
    $finish;
  end

endmodule
