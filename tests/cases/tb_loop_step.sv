// Step run bench module on ideal edges

`timescale 1ns / 1fs

module tb_loop_step #(
    parameter real DCO_PERIOD = 6.666667 / 16,
    parameter real SHIFT      = 0.05,
    parameter int  SHIFT_EDGE = 30,
    parameter int  EDGES      = 60
);

  logic [6:0]  in;
  logic [20:0] out;
  logic        clk = 1'b0, reset_n = 1'b1, dco = 1'b0;

  loop_step_cosim #(
      .PRESET_TRACK      (1'b1),
      .PRESET_NORMAL_GEAR(1'b1),
      .START_ERROR_FS    (12000),

      .TDC_OFFSET_FS     (-5000),
      .TDC_LATENCY_FS    (3000000)
  ) bench (
      .in (in),
      .out(out)
  );

  assign in = {dco, clk, 2'b00, 1'b0, reset_n, clk};

  // Run the DCO at exactly 16 times the reference
  initial begin
    #0.1234;
    forever #(DCO_PERIOD / 2) dco = ~dco;
  end

  // Move the reference edges later by SHIFT from edge SHIFT_EDGE on
  initial begin
    #0.5 reset_n = 1'b0;
    #0.5 reset_n = 1'b1;
    for (int edge_number = 0; edge_number < EDGES; edge_number++) begin
      #((edge_number == SHIFT_EDGE ? 6.666667 + SHIFT : 6.666667) - 3.333333) clk = 1'b1;
      #3.333333 clk = 1'b0;
    end
    $finish;
  end

endmodule
