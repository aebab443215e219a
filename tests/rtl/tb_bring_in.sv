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
  logic              period_measured = 1'b1;
  logic              active;
  logic [1:0]        m_next;
  logic              done;
  logic              failed;
  logic              overshot;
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

  // Plant: the phase in TDC steps, which each M off the ratio moves by a true period three edges later
  int  true_period = 37;
  int  true_phase = 0;
  int  drift = 0;
  bit  plant_on = 1'b0;
  int  taken = 0;
  int  landing[2:0] = '{0, 0, 0};
  int  back_moves = 0;
  int  far_codes = 0;

  always @(negedge clk) #1 taken = int'(m_next) - int'(ratio);

  always @(posedge clk) if (plant_on) begin
    #0.1;
    landing[2] = landing[1];
    landing[1] = landing[0];
    landing[0] = taken;
    if (taken != 0 && (taken > 0) == advance) back_moves++;
    true_phase += landing[2] * true_period + drift;
    if (advance ? true_phase <= -32 : true_phase >= 32) far_codes++;
    saturated_now = true_phase >= 32 || true_phase <= -32;
    error_now     = true_phase >= 32 ? 7'sd32 : true_phase <= -32 ? -7'sd32 : 7'(true_phase);
  end

  // Sweep from a phase without a restart until the bring-in ends, and judge where it leaves the phase
  // The phase must end within half of the P that the bring-in judges by, and a sweep that moves one way
  // only must never carry it past the far end of the span. Where an overshoot is expected, the sweep must
  // end beyond the far end with the overshoot flagged.
  task automatic check_sweep(input string name, input int ratio_value, input bit ahead, input int phase_steps,
                             input int drift_steps, input int limit, input bit one_way, input int judged = 37,
                             input bit overshoot = 1'b0);
    bit flagged;
    int cycles;
    @(negedge clk);
    ratio         = 2'(ratio_value);
    advance       = ahead;
    blind         = 1'b0;
    true_phase    = phase_steps;
    drift         = drift_steps;
    landing       = '{0, 0, 0};
    back_moves    = 0;
    far_codes     = 0;
    saturated_now = true_phase >= 32 || true_phase <= -32;
    error_now     = true_phase >= 32 ? 7'sd32 : true_phase <= -32 ? -7'sd32 : 7'(true_phase);
    plant_on      = 1'b1;
    start         = 1'b1;
    @(negedge clk);
    start  = 1'b0;
    cycles = 1;
    while (!done && cycles < limit) begin
      @(negedge clk);
      cycles++;
    end
    flagged  = overshot;
    plant_on = 1'b0;
    if (!done) begin
      failures++;
      $display("FAIL %s: the bring-in did not end within %0d cycles", name, limit);
    end else if (flagged != overshoot) begin
      failures++;
      $display("FAIL %s: ended at %0d steps with the overshoot flag %0d", name, true_phase, flagged);
    end else if (overshoot) begin
      if (advance ? true_phase > -32 : true_phase < 32) begin
        failures++;
        $display("FAIL %s: flagged an overshoot at %0d steps, inside the span", name, true_phase);
      end else $display("pass %s: overshot to %0d steps and flagged it", name, true_phase);
    end else if (2 * true_phase > judged || 2 * true_phase < -judged) begin
      failures++;
      $display("FAIL %s: ended after %0d cycles at %0d steps, past half of %0d", name, cycles, true_phase, judged);
    end else if (one_way && back_moves != 0) begin
      failures++;
      $display("FAIL %s: %0d moves back where M moves one way only", name, back_moves);
    end else if (one_way && far_codes != 0) begin
      failures++;
      $display("FAIL %s: %0d codes past the far end of the span, where M cannot take a move back", name, far_codes);
    end else $display("pass %s: ended after %0d cycles at %0d steps", name, cycles, true_phase);
    repeat (2) @(negedge clk);
  endtask

  initial begin
    $display("tb_bring_in: start");
    #10 reset_n = 1'b1;
    repeat (2) @(negedge clk);

    // M from the release on: blind moves, then a sweep move or a wait for the code
    check_blind(0, "333001");
    check_blind(1, "0000000");
    check_blind(2, "111111");
    check_blind(3, "1332");

    // Sweep in, keeping or taking back the moves in flight by where the code lies
    check_sweep("ratio 2, late by 60 steps", 2, 1'b1, 60, 0, 12, 1'b0);
    check_sweep("ratio 2, late by 45 steps", 2, 1'b1, 45, 0, 12, 1'b0);
    check_sweep("ratio 1, early by 100 steps", 1, 1'b0, -100, 0, 14, 1'b0);
    check_sweep("ratio 1, early by 40 steps", 1, 1'b0, -40, 0, 12, 1'b0);
    check_sweep("ratio 2, late by 90 steps with a drift of 8 steps a cycle towards zero", 2, 1'b1, 90, -8, 16, 1'b0);
    check_sweep("ratio 1, late by 120 steps with a drift of 6 steps a cycle", 1, 1'b1, 120, 6, 24, 1'b0);
    check_sweep("ratio 2, late by 60 steps with a drift of 8 steps a cycle away", 2, 1'b1, 60, 8, 24, 1'b0);

    // Move only once each move is in the code where M moves one way only
    check_sweep("ratio 0, early by 100 steps", 0, 1'b0, -100, 0, 14, 1'b1);
    check_sweep("ratio 0, early by 50 steps", 0, 1'b0, -50, 0, 10, 1'b1);
    check_sweep("ratio 3, late by 100 steps", 3, 1'b1, 100, 0, 14, 1'b1);
    check_sweep("ratio 3, late by 20 steps", 3, 1'b1, 20, 0, 6, 1'b1);

    // Before P is measured, judge a one-way code by the largest P, whatever the true period
    period_measured = 1'b0;
    true_period     = 55;
    check_sweep("ratio 0, early by 77 steps, P 55 against 37 in use", 0, 1'b0, -77, 0, 10, 1'b1, 59);
    check_sweep("ratio 3, late by 78 steps, P 55 against 37 in use", 3, 1'b1, 78, 0, 10, 1'b1, 59);
    true_period = 29;
    check_sweep("ratio 0, early by 61 steps, P 29 against 37 in use", 0, 1'b0, -61, 0, 10, 1'b1, 59);
    check_sweep("ratio 0, early by 48 steps, P 29 against 37 in use", 0, 1'b0, -48, 0, 10, 1'b1, 59);
    // A sweep that can take a move back judges by the P in use and ends inside the span
    true_period = 55;
    check_sweep("ratio 1, early by 80 steps, P 55 against 37 in use", 1, 1'b0, -80, 0, 16, 1'b0, 63);
    period_measured = 1'b1;
    period_steps    = 8'd55;
    check_sweep("ratio 0, early by 77 steps, P 55 measured", 0, 1'b0, -77, 0, 10, 1'b1, 55);
    check_sweep("ratio 0, early by 100 steps, P 55 measured", 0, 1'b0, -100, 0, 10, 1'b1, 55);

    // Flag an end past the far end that the last move explains, with a P in use short of the true one
    period_steps = 8'd37;
    check_sweep("ratio 0, early by 77 steps, P 55 against 37 taken as measured", 0, 1'b0, -77, 0, 12, 1'b1, 37,
                1'b1);
    check_sweep("ratio 3, late by 78 steps, P 55 against 37 taken as measured", 3, 1'b1, 78, 0, 12, 1'b1, 37,
                1'b1);

    if (failures != 0) $fatal(1, "tb_bring_in: %0d failures", failures);
    $display("tb_bring_in: all checks passed");
    $finish;
  end

endmodule
