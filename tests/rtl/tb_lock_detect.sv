// Lock detector testbench

`timescale 1ns / 1ps

module tb_lock_detect;

  logic               clk = 1'b0;
  logic               reset_n = 1'b1;
  logic               enable = 1'b0;
  logic               restart = 1'b0;
  logic               lock_allowed = 1'b1;
  logic [10:0]        lock_limit = 11'd150;
  logic [10:0]        loss_limit = 11'd301;
  logic signed [6:0]  error = '0;
  logic               saturated = 1'b0;
  logic               timeout = 1'b0;
  logic               clear_loss = 1'b0;
  logic               lock;
  logic               loss_of_lock;
  logic               lock_rising;
  logic               high_gear;
  logic               window_full;
  logic               window_quiet;
  logic               window_below;
  logic signed [15:0] window_sum;
  int                 failures = 0;

  ormsel_lock_detect dut (.*);

  always #3.333 clk = ~clk;

  task automatic expect_true(input string name, input bit condition, input string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end else $display("pass %s: %s", name, detail);
  endtask

  // Feed codes, one a cycle, with every count-th code saturated
  task automatic feed(input int value, input int cycles, input int saturate_every = 0);
    for (int n = 0; n < cycles; n++) begin
      @(negedge clk);
      enable    = 1'b1;
      error     = 7'(value);
      saturated = saturate_every != 0 && n % saturate_every == 0;
      if (saturated) error = value < 0 ? -7'sd32 : 7'sd32;
    end
    @(negedge clk);
    saturated = 1'b0;
  endtask

  task automatic pulse_restart();
    @(negedge clk);
    restart = 1'b1;
    @(negedge clk);
    restart = 1'b0;
  endtask

  int cycles;

  initial begin
    $display("tb_lock_detect: start");
    #1 reset_n = 1'b0;
    #10 reset_n = 1'b1;

    // Lock once 16 codes sum below the bound, and not before
    pulse_restart();
    feed(9, 15);
    expect_true("no lock before 16 codes", lock === 1'b0 && window_full === 1'b0,
                $sformatf("lock %b full %b", lock, window_full));
    feed(9, 1);
    expect_true("lock at 16 codes of 9", lock === 1'b1 && window_sum == 16'sd144,
                $sformatf("lock %b sum %0d", lock, window_sum));
    pulse_restart();
    feed(-10, 40);
    expect_true("no lock at 16 codes of -10", lock === 1'b0 && window_sum == -16'sd160,
                $sformatf("lock %b sum %0d", lock, window_sum));

    // Keep lock between the bounds, lose it above the upper one
    pulse_restart();
    feed(2, 20);
    feed(18, 40);
    expect_true("lock kept at 18", lock === 1'b1 && loss_of_lock === 1'b0,
                $sformatf("lock %b loss %b", lock, loss_of_lock));
    feed(-19, 20);
    expect_true("loss of lock at -19", lock === 1'b0 && loss_of_lock === 1'b1,
                $sformatf("lock %b loss %b", lock, loss_of_lock));
    feed(0, 20);
    expect_true("relock clears the flag", lock === 1'b1 && loss_of_lock === 1'b0,
                $sformatf("lock %b loss %b", lock, loss_of_lock));
    @(negedge clk) clear_loss = 1'b1;
    @(negedge clk) clear_loss = 1'b0;
    expect_true("flag cleared", loss_of_lock === 1'b0, $sformatf("loss %b", loss_of_lock));

    // Lose lock on 4 saturations in 16 cycles, not on 3
    lock_limit = 11'd600;
    loss_limit = 11'd1000;
    feed(0, 20);
    feed(0, 32, 6);
    expect_true("3 saturations keep lock", lock === 1'b1 && loss_of_lock === 1'b0,
                $sformatf("lock %b loss %b", lock, loss_of_lock));
    feed(0, 32, 4);
    expect_true("4 saturations lose lock", lock === 1'b0 && loss_of_lock === 1'b1,
                $sformatf("lock %b loss %b", lock, loss_of_lock));
    lock_limit = 11'd150;
    loss_limit = 11'd301;

    // Leave the high gear on the first window without saturation
    @(negedge clk) clear_loss = 1'b1;
    @(negedge clk) clear_loss = 1'b0;
    pulse_restart();
    expect_true("high gear on restart", high_gear === 1'b1, $sformatf("high_gear %b", high_gear));
    feed(20, 20, 8);
    expect_true("high gear with saturation", high_gear === 1'b1, $sformatf("high_gear %b", high_gear));
    cycles = 3;
    while (high_gear === 1'b1 && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    expect_true("normal gear after 16 quiet codes", high_gear === 1'b0 && cycles == 16,
                $sformatf("high gear ends %0d codes after the last saturation", cycles));

    // Raise the flag on a time-out without lock, and only then
    pulse_restart();
    feed(25, 20);
    expect_true("no flag without lock", lock === 1'b0 && loss_of_lock === 1'b0,
                $sformatf("lock %b loss %b", lock, loss_of_lock));
    @(negedge clk) timeout = 1'b1;
    @(negedge clk) timeout = 1'b0;
    expect_true("time-out flagged", loss_of_lock === 1'b1, $sformatf("loss %b", loss_of_lock));

    // Drop lock while disabled
    feed(0, 20);
    @(negedge clk) enable = 1'b0;
    @(negedge clk);
    expect_true("disabled drops lock", lock === 1'b0, $sformatf("lock %b", lock));

    if (failures != 0) $fatal(1, "tb_lock_detect: %0d failures", failures);
    $display("tb_lock_detect: all checks passed");
    $finish;
  end

endmodule
