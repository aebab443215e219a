// Reset testbench

`timescale 1ns / 1ps

module tb_reset #(
    parameter bit PRESET_TRACK = 1'b0
);

  logic        clk = 1'b0;
  logic        reset_n = 1'b1;
  logic        standby = 1'b0;
  logic [1:0]  ratio = 2'd2;
  logic [63:0] tdc_q = {32'h0, 32'hFFFF_FFFF};
  logic        tdc_sign = 1'b0;
  logic        div_half = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [3:0]  band;
  logic [9:0]  fine;
  logic [1:0]  m;
  logic        div_sync;
  logic        bias_standby;
  logic        lock;
  logic        loss_of_lock;
  logic [15:0] reg_data;
  int          unknown_outputs = 0;
  int          checks = 0;

  ormsel_logic #(.PRESET_TRACK(PRESET_TRACK)) dut (.*);

  always #3.333 clk = ~clk;
  always #27.0 div_half = ~div_half;

  // Count unknown bits on every output
  task automatic check_outputs(input string when);
    int found;
    found = $countbits({band, fine, m, div_sync, bias_standby, lock, loss_of_lock, reg_data},
                       1'bx, 1'bz);
    checks++;
    if (found != 0) begin
      unknown_outputs += found;
      $display("FAIL %s: %0d unknown output bits, band %b fine %b m %b div_sync %b", when,
               found, band, fine, m, div_sync);
      $display("     bias_standby %b lock %b loss_of_lock %b reg_data %h", bias_standby, lock,
               loss_of_lock, reg_data);
    end
  endtask

  initial begin
    $display("tb_reset: start");

    // Assert reset before the first clock edge
    #1 reset_n = 1'b0;
    #1 check_outputs("during reset, before any clock edge");
    repeat (4) @(negedge clk) check_outputs("during reset");

    // Check every cycle and every register after release
    reset_n = 1'b1;
    for (int cycle = 0; cycle < 200; cycle++) begin
      @(negedge clk);
      reg_addr = 4'(cycle);
      #0.5 check_outputs($sformatf("cycle %0d after reset", cycle));
    end

    // Reset again in the middle of a cycle
    #1.2 reset_n = 1'b0;
    #0.5 check_outputs("second reset");
    @(negedge clk) reset_n = 1'b1;
    repeat (20) @(negedge clk) check_outputs("after the second reset");

    $display("reset_unknown_outputs = %0d over %0d checks", unknown_outputs, checks);
    if (unknown_outputs != 0) $fatal(1, "tb_reset: unknown outputs after reset");
    $display("tb_reset: all checks passed");
    $finish;
  end

endmodule
