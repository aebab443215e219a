// Band search counter

module ormsel_band_search #(
    parameter logic [3:0] PRESET_BAND      = 4'd8,
    parameter logic [9:0] DESIGN_BAND_STEP = 10'd640,
    parameter int         WINDOW_CYCLES    = 48
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       div_half,
    output logic [3:0] band,
    output logic [9:0] band_step,
    output logic       no_band
);

  logic [7:0] rise_binary, fall_binary;
  logic [7:0] rise_gray, fall_gray;
  logic [7:0] rise_sync, fall_sync;
  logic [7:0] total, window_start;
  logic [5:0] window_cycle;
  logic [7:0] count;
  logic       measured;

  // Count rising edges of div_half
  // The reset is released without regard to div_half. A first edge that meets the release
  // can leave any count, which shifts the base of the first window and nothing else.
  always_ff @(posedge div_half or negedge reset_n)
    if (!reset_n) begin
      rise_binary <= '0;
      rise_gray   <= '0;
    end else begin
      rise_binary <= rise_binary + 8'd1;
      rise_gray   <= (rise_binary + 8'd1) ^ ((rise_binary + 8'd1) >> 1);
    end

  // Count falling edges of div_half
  always_ff @(negedge div_half or negedge reset_n)
    if (!reset_n) begin
      fall_binary <= '0;
      fall_gray   <= '0;
    end else begin
      fall_binary <= fall_binary + 8'd1;
      fall_gray   <= (fall_binary + 8'd1) ^ ((fall_binary + 8'd1) >> 1);
    end

  // Bring both counts to the reference clock
  ormsel_sync #(.WIDTH(8)) rise_synchroniser (
      .clk    (clk),
      .reset_n(reset_n),
      .in     (rise_gray),
      .out    (rise_sync)
  );

  ormsel_sync #(.WIDTH(8)) fall_synchroniser (
      .clk    (clk),
      .reset_n(reset_n),
      .in     (fall_gray),
      .out    (fall_sync)
  );

  // Convert Gray to binary and add
  function automatic logic [7:0] from_gray(input logic [7:0] gray);
    logic [7:0] binary;
    binary[7] = gray[7];
    for (int i = 6; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign total = from_gray(rise_sync) + from_gray(fall_sync);

  // Count edges over each window
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      window_cycle <= '0;
      window_start <= '0;
      count        <= '0;
      measured     <= 1'b0;
    end else if (window_cycle == 6'(WINDOW_CYCLES - 1)) begin
      window_cycle <= '0;
      window_start <= total;
      count        <= total - window_start;
      measured     <= 1'b1;
    end else begin
      window_cycle <= window_cycle + 6'd1;
    end

  // Flag a silent DCO
  assign no_band   = measured && count == 8'd0;
  assign band      = PRESET_BAND;
  assign band_step = DESIGN_BAND_STEP;

endmodule
