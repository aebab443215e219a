// Loop logic testbench

`timescale 1ns / 1ps

module tb_logic;

  logic        clk = 1'b0;
  logic        reset_n = 1'b1;
  logic        standby = 1'b0;
  logic [1:0]  ratio = 2'd1;
  logic [63:0] tdc_q;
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
  int          failures = 0;
  int          cycles;
  logic [9:0]  held;

  ormsel_logic #(
      .PRESET_BAND(4'd6),
      .PRESET_FINE(10'd400)
  ) dut (.*);

  always #3.333 clk = ~clk;
  logic        divider_running = 1'b1;

  always #27.0 if (divider_running) div_half = ~div_half;

  function automatic logic [63:0] thermometer(input int count);
    logic [63:0] code = '0;
    for (int i = 0; i < count; i++) code[i] = 1'b1;
    return code;
  endfunction

  task automatic expect_true(input string name, input bit condition, input string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end else $display("pass %s: %s", name, detail);
  endtask

  // Read one register
  task automatic read_register(input int address);
    reg_addr = 4'(address);
    #0.1;
  endtask

  // Wait for a level, counting rising edges
  `define WAIT_EDGES(limit, signal, level) \
    cycles = 0; \
    while ((signal) !== (level) && cycles < (limit)) begin \
      @(posedge clk); \
      #0.1; \
      cycles++; \
    end

  initial begin
    $display("tb_logic: start");
    tdc_q = thermometer(32);

    // Start from the preset codes
    #1 reset_n = 1'b0;
    #20;
    @(negedge clk) reset_n = 1'b1;
    expect_true("preset band", band === 4'd6, $sformatf("band %0d", band));
    expect_true("preset fine", fine === 10'd400, $sformatf("fine %0d", fine));
    expect_true("divider held", div_sync === 1'b1 && bias_standby === 1'b0,
                $sformatf("div_sync %b bias_standby %b", div_sync, bias_standby));
    `WAIT_EDGES(40, div_sync, 1'b0)
    expect_true("start length", cycles == 17,
                $sformatf("div_sync falls %0d edges after reset release", cycles));
    expect_true("ratio taken", m === 2'd1, $sformatf("m %0d", m));
    read_register(0);
    expect_true("tracking state", (reg_data & 16'h7) == 16'd1,
                $sformatf("register 0 is %h", reg_data));
    read_register(0);
    expect_true("high gear on entry", (reg_data & 16'h100) != 0,
                $sformatf("register 0 is %h", reg_data));

    // Lock on zero error
    `WAIT_EDGES(40, lock, 1'b1)
    expect_true("lock", lock === 1'b1 && cycles <= 17,
                $sformatf("lock after %0d edges of tracking", cycles));
    read_register(9);
    expect_true("cycles to lock", reg_data > 16'd16 && reg_data < 16'd40,
                $sformatf("register 9 is %0d", reg_data));
    repeat (20) @(negedge clk);
    read_register(0);
    expect_true("normal gear", (reg_data & 16'h100) == 0,
                $sformatf("register 0 is %h", reg_data));

    // Measure the latency from the code to the fine code
    @(negedge clk);
    held  = fine;
    tdc_q = thermometer(40);
    tdc_sign = 1'b1;
    cycles = 0;
    while (fine === held && cycles < 10) begin
      @(posedge clk);
      #0.1;
      cycles++;
    end
    expect_true("latency", cycles == 2,
                $sformatf("fine moves on the rising edge %0d after the code changes", cycles));
    expect_true("late raises fine", fine > held, $sformatf("fine %0d from %0d", fine, held));
    read_register(7);
    expect_true("last TDC code", reg_data == 16'h0a8,
                $sformatf("register 7 is %h", reg_data));

    // Hold lock between the two thresholds
    tdc_q = thermometer(39);
    repeat (40) @(negedge clk);
    expect_true("lock kept at 7 steps", lock === 1'b1 && loss_of_lock === 1'b0,
                $sformatf("lock %b loss_of_lock %b", lock, loss_of_lock));
    read_register(8);
    expect_true("mean error register", reg_data == 16'd112,
                $sformatf("register 8 is %0d", $signed(reg_data)));

    // Lose lock above 10 steps
    tdc_q = thermometer(44);
    repeat (40) @(negedge clk);
    expect_true("loss of lock at 12 steps", lock === 1'b0 && loss_of_lock === 1'b1,
                $sformatf("lock %b loss_of_lock %b", lock, loss_of_lock));

    // Lose lock on saturation, after relock
    tdc_q = thermometer(32);
    tdc_sign = 1'b0;
    repeat (40) @(negedge clk);
    expect_true("relock keeps the loss flag", lock === 1'b1 && loss_of_lock === 1'b1,
                $sformatf("lock %b loss_of_lock %b", lock, loss_of_lock));

    // Change the ratio
    ratio = 2'd3;
    `WAIT_EDGES(10, m[1], 1'b1)
    expect_true("ratio change", m === 2'd3 && cycles <= 5,
                $sformatf("m %0d after %0d edges", m, cycles));
    #0.1;
    expect_true("ratio change clears the flags", lock === 1'b0 && loss_of_lock === 1'b0,
                $sformatf("lock %b loss_of_lock %b", lock, loss_of_lock));
    read_register(0);
    expect_true("high gear after a ratio change", (reg_data & 16'h100) != 0,
                $sformatf("register 0 is %h", reg_data));

    // Saturate late and check the direction
    repeat (5) @(negedge clk);
    held = fine;
    tdc_q = thermometer(64);
    tdc_sign = 1'b1;
    repeat (6) @(negedge clk);
    expect_true("saturated late raises fine", fine > held,
                $sformatf("fine %0d from %0d", fine, held));
    held = fine;
    tdc_sign = 1'b0;
    repeat (6) @(negedge clk);
    expect_true("slip keeps raising fine", fine > held,
                $sformatf("fine %0d from %0d", fine, held));
    tdc_q = thermometer(32);
    repeat (4) @(negedge clk);

    // Enter standby and hold the codes
    standby = 1'b1;
    `WAIT_EDGES(6, bias_standby, 1'b1)
    expect_true("standby powers the bias down", bias_standby === 1'b1,
                $sformatf("bias_standby after %0d edges", cycles));
    @(negedge clk);
    held = fine;
    tdc_q = thermometer(50);
    tdc_sign = 1'b1;
    repeat (30) @(negedge clk);
    expect_true("standby holds fine", fine === held && m === 2'd3 && band === 4'd6,
                $sformatf("fine %0d held %0d m %0d band %0d", fine, held, m, band));
    expect_true("standby drops lock", lock === 1'b0, $sformatf("lock %b", lock));
    tdc_q = thermometer(32);
    tdc_sign = 1'b0;

    // Leave standby and track again
    standby = 1'b0;
    `WAIT_EDGES(6, div_sync, 1'b1)
    expect_true("exit restarts the divider", div_sync === 1'b1 && bias_standby === 1'b0,
                $sformatf("div_sync %b bias_standby %b", div_sync, bias_standby));
    expect_true("exit keeps fine", fine === held, $sformatf("fine %0d held %0d", fine, held));
    `WAIT_EDGES(20, div_sync, 1'b0)
    expect_true("exit wait", cycles == 15, $sformatf("div_sync high for %0d edges", cycles));
    `WAIT_EDGES(40, lock, 1'b1)
    expect_true("relock after standby", lock === 1'b1, $sformatf("lock after %0d edges", cycles));

    // Flag a silent divider
    read_register(0);
    expect_true("divider counted", (reg_data & 16'h20) == 0,
                $sformatf("register 0 is %h", reg_data));
    divider_running = 1'b0;
    repeat (100) @(negedge clk);
    read_register(0);
    expect_true("silent divider flagged", (reg_data & 16'h20) != 0,
                $sformatf("register 0 is %h", reg_data));
    divider_running = 1'b1;
    repeat (100) @(negedge clk);
    read_register(0);
    expect_true("running divider clears the flag", (reg_data & 16'h20) == 0,
                $sformatf("register 0 is %h", reg_data));

    // Read the remaining registers
    read_register(1);
    expect_true("band register", reg_data == 16'd6, $sformatf("%h", reg_data));
    read_register(2);
    expect_true("fine register", reg_data == 16'(fine), $sformatf("%h", reg_data));
    read_register(6);
    expect_true("gain register", reg_data == 16'h828a, $sformatf("%h", reg_data));
    read_register(12);
    expect_true("spare register", reg_data == 16'd0, $sformatf("%h", reg_data));

    if (failures != 0) $fatal(1, "tb_logic: %0d failures", failures);
    $display("tb_logic: all checks passed");
    $finish;
  end

endmodule
