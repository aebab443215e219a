// Bring-in testbench

`timescale 1ns / 1ps

module tb_bring_in;

  logic              clk = 1'b0;
  logic              reset_n = 1'b0;
  logic              start = 1'b0;
  logic              blind = 1'b0;
  logic              advance = 1'b0;
  logic              abort = 1'b0;
  logic [1:0]        ratio = 2'd0;
  logic              saturated_now = 1'b1;
  logic signed [6:0] error_now = 7'sd32;
  logic [7:0]        period_steps = 8'd37;
  logic              active;
  logic [1:0]        m_next;
  logic              done;
  logic              failed;
  int                failures = 0;

  ormsel_bring_in dut (.*);

  always #3.333 clk = ~clk;

  task automatic expect_m(input string name, input int expected);
    if (m_next !== 2'(expected)) begin
      failures++;
      $display("FAIL %s: m %0d, expected %0d", name, m_next, expected);
    end else $display("pass %s: m %0d", name, m_next);
  endtask

  // Check the M of each cycle from the release after a restart
  task automatic check_blind(input int ratio_value, input string expected);
    @(negedge clk);
    ratio         = 2'(ratio_value);
    saturated_now = 1'b1;
    error_now     = 7'sd32;
    blind         = 1'b1;
    start         = 1'b1;
    for (int i = 0; i < expected.len(); i++) begin
      if (i != 0) begin
        @(negedge clk);
        start = 1'b0;
      end
      #0.1 expect_m($sformatf("ratio %0d, cycle %0d after the release", ratio_value, i), int'(expected[i]) - 48);
    end
    abort = 1'b1;
    @(negedge clk);
    abort = 1'b0;
  endtask

  // Sweep from a saturated code without a restart and read the last move on the first code inside
  task automatic check_end(input string name, input int ratio_value, input bit ahead, input int code,
                           input int sweep, input int last, input bit one_way);
    @(negedge clk);
    ratio         = 2'(ratio_value);
    advance       = ahead;
    blind         = 1'b0;
    saturated_now = 1'b1;
    error_now     = ahead ? 7'sd32 : -7'sd32;
    start         = 1'b1;
    #0.1 expect_m({name, ": first sweep move"}, sweep);
    @(negedge clk);
    start = 1'b0;
    if (one_way) begin
      #0.1 expect_m({name, ": wait for the code of the move"}, ratio_value);
      @(negedge clk);
    end
    saturated_now = 1'b0;
    error_now     = 7'(code);
    #0.1 expect_m({name, ": last move"}, last);
    repeat (3) @(negedge clk);
    if (!done && active) begin
      failures++;
      $display("FAIL %s: the bring-in did not end", name);
    end
    repeat (2) @(negedge clk);
  endtask

  initial begin
    $display("tb_bring_in: start");
    #10 reset_n = 1'b1;
    repeat (2) @(negedge clk);

    // M from the release on: blind moves, then a sweep move or a wait for the code
    check_blind(0, "3330");
    check_blind(1, "000000");
    check_blind(2, "0011");
    check_blind(3, "013");

    // Keep or take back the move in flight, by which side of half a period the code lies
    check_end("ratio 2, far code", 2, 1'b1, 25, 1, 2, 1'b0);
    check_end("ratio 2, near code", 2, 1'b1, 5, 1, 3, 1'b0);
    check_end("ratio 1, early and far", 1, 1'b0, -25, 2, 1, 1'b0);
    check_end("ratio 1, early and near", 1, 1'b0, -5, 2, 0, 1'b0);

    // Move once more, or stop, where M moves one way only
    check_end("ratio 0, far code", 0, 1'b0, -25, 1, 1, 1'b1);
    check_end("ratio 0, near code", 0, 1'b0, -5, 1, 0, 1'b1);
    check_end("ratio 3, far code", 3, 1'b1, 25, 2, 2, 1'b1);
    check_end("ratio 3, near code", 3, 1'b1, 5, 2, 3, 1'b1);

    if (failures != 0) $fatal(1, "tb_bring_in: %0d failures", failures);
    $display("tb_bring_in: all checks passed");
    $finish;
  end

endmodule
