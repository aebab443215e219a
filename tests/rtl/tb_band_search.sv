// Band search testbench

`timescale 1ns / 1ps

module tb_band_search;

  logic              clk = 1'b0;
  logic              reset_n = 1'b1;
  logic              div_half = 1'b0;
  logic              abort = 1'b0;
  logic              check = 1'b0;
  logic              search = 1'b0;
  logic [7:0]        target = '0;
  logic              busy;
  logic              done;
  logic              running;
  logic [3:0]        trial_band;
  logic [3:0]        found_band;
  logic signed [7:0] residual;
  logic [7:0]        count;
  int                failures = 0;
  bit                silent = 1'b1;
  int                trials[$];

  ormsel_band_search dut (.*);

  always #3.3333 clk = ~clk;

  // Toggle div_half so that a 48-cycle window counts 20.5 + 4 band edges
  always begin
    if (silent) #1;
    else begin
      #(320.0 / (20.5 + 4.0 * trial_band));
      div_half = ~div_half;
    end
  end

  // Record each trial band
  always @(posedge clk) if (busy && dut.phase == dut.SETTLE && dut.cycle == '0) trials.push_back(trial_band);

  task automatic expect_true(input string name, input bit condition, input string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end else $display("pass %s: %s", name, detail);
  endtask

  // Run one command and wait for its end
  task automatic command(input bit is_check, input int value);
    trials.delete();
    @(negedge clk);
    target = 8'(value);
    check  = is_check;
    search = !is_check;
    @(negedge clk);
    check  = 1'b0;
    search = 1'b0;
    wait (done === 1'b1);
    @(negedge clk);
  endtask

  function automatic string listed();
    string text = "";
    foreach (trials[i]) text = {text, $sformatf(" %0d", trials[i])};
    return text;
  endfunction

  initial begin
    $display("tb_band_search: start");
    #1 reset_n = 1'b0;
    #20 reset_n = 1'b1;
    silent = 1'b0;
    repeat (4) @(negedge clk);

    // Check a running and a silent divider
    command(1'b1, 0);
    expect_true("running divider", running === 1'b1 && count >= 8'd6,
                $sformatf("running %b count %0d", running, count));
    silent = 1'b1;
    command(1'b1, 0);
    expect_true("silent divider", running === 1'b0 && count === 8'd0,
                $sformatf("running %b count %0d", running, count));
    silent = 1'b0;

    // Take the lower band when it is nearer
    command(1'b0, 42);
    expect_true("binary steps", listed() == " 8 4 6 5", $sformatf("trials%s", listed()));
    expect_true("nearer lower band", found_band === 4'd5 && residual >= 8'sd1 && residual <= 8'sd2,
                $sformatf("band %0d residual %0d", found_band, residual));

    // Take the upper band when it is nearer
    command(1'b0, 43);
    expect_true("nearer upper band", found_band === 4'd6 && residual <= -8'sd1 && residual >= -8'sd2,
                $sformatf("band %0d residual %0d", found_band, residual));

    // Count band 0 when every trial lies above the target
    command(1'b0, 10);
    expect_true("band 0 counted", listed() == " 8 4 2 1 0", $sformatf("trials%s", listed()));
    expect_true("below the lowest band", found_band === 4'd0 && residual <= -8'sd10
                && residual >= -8'sd11, $sformatf("band %0d residual %0d", found_band, residual));

    // Stop at band 15 when every trial lies below
    command(1'b0, 100);
    expect_true("above the highest band", found_band === 4'd15 && residual >= 8'sd19
                && residual <= 8'sd20, $sformatf("band %0d residual %0d trials%s", found_band,
                residual, listed()));

    if (failures != 0) $fatal(1, "tb_band_search: %0d failures", failures);
    $display("tb_band_search: all checks passed");
    $finish;
  end

endmodule
