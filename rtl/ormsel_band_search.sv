// Band search

module ormsel_band_search #(
    parameter int SETTLE_CYCLES = 3,
    parameter int WINDOW_CYCLES = 48,
    parameter int CHECK_CYCLES  = 8,
    parameter int RUNNING_COUNT = 2
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              div_half,
    input  logic              abort,
    input  logic              check,
    input  logic              search,
    input  logic [7:0]        target,
    output logic              busy,
    output logic              done,
    output logic              running,
    output logic [3:0]        trial_band,
    output logic [3:0]        found_band,
    output logic signed [7:0] residual,
    output logic [7:0]        count
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    WINDOW,
    JUDGE
  } phase_t;

  phase_t      phase;
  logic [7:0]  rise_binary, fall_binary;
  logic [7:0]  rise_gray, fall_gray;
  logic [7:0]  rise_sync, fall_sync;
  logic [7:0]  total, window_start, window_count;
  logic [5:0]  cycle;
  logic        checking;
  logic [2:0]  bit_index;
  logic [3:0]  kept_band, above_band;
  logic [7:0]  below_count, above_count;
  logic        below_valid, above_valid;
  logic        last_window;
  logic        kept;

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

  // Register the sum, which delays both ends of every window alike
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) total <= '0;
    else total <= from_gray(rise_sync) + from_gray(fall_sync);

  assign window_count = total - window_start;

  // Step the windows and the binary search
  // Each trial band is kept when its count is at or below the target. The last trial kept is
  // then the highest band at or below the target and the last one dropped is the band above it.
  // Band 0 is counted only when every trial is dropped.
  assign last_window = checking || bit_index == 3'd0 || bit_index == 3'd7;
  assign kept        = count <= target;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase        <= IDLE;
      cycle        <= '0;
      window_start <= '0;
      checking     <= 1'b0;
      bit_index    <= '0;
      trial_band   <= 4'd8;
      kept_band    <= '0;
      above_band   <= '0;
      below_count  <= '0;
      above_count  <= '0;
      below_valid  <= 1'b0;
      above_valid  <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      running      <= 1'b0;
      count        <= '0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        phase <= IDLE;
        busy  <= 1'b0;
      end else if (check || search) begin
        // Start afresh on every command
        phase       <= SETTLE;
        cycle       <= '0;
        checking    <= check;
        bit_index   <= 3'd3;
        trial_band  <= 4'd8;
        kept_band   <= '0;
        below_valid <= 1'b0;
        above_valid <= 1'b0;
        busy        <= 1'b1;
      end else case (phase)
        SETTLE:
          if (cycle == 6'(SETTLE_CYCLES - 1)) begin
            phase        <= WINDOW;
            cycle        <= '0;
            window_start <= total;
          end else cycle <= cycle + 6'd1;
        WINDOW:
          if (cycle != 6'(checking ? CHECK_CYCLES - 1 : WINDOW_CYCLES - 1)) cycle <= cycle + 6'd1;
          else begin
            count <= window_count;
            cycle <= '0;
            phase <= JUDGE;
          end

        JUDGE: begin
          // Keep or drop the trial
          if (kept) begin
            kept_band   <= trial_band;
            below_count <= count;
            below_valid <= 1'b1;
          end else begin
            above_band  <= trial_band;
            above_count <= count;
            above_valid <= 1'b1;
          end

          // Go on with the next trial, or count band 0 when nothing was kept
          if (!last_window) begin
            phase      <= SETTLE;
            bit_index  <= bit_index - 3'd1;
            trial_band <= (kept ? trial_band : kept_band) | (4'd1 << (bit_index - 3'd1));
          end else if (!checking && bit_index == 3'd0 && !below_valid && !kept) begin
            phase      <= SETTLE;
            bit_index  <= 3'd7;
            trial_band <= 4'd0;
          end else begin
            phase   <= IDLE;
            busy    <= 1'b0;
            done    <= 1'b1;
            running <= count >= 8'(RUNNING_COUNT);
          end
        end
        default: phase <= IDLE;
      endcase
    end

  // Take the nearer of the two bands around the target
  logic [7:0] below_final, above_final;
  logic       below_final_valid, above_final_valid;
  logic [3:0] below_final_band, above_final_band;

  always_comb begin
    below_final       = below_count;
    above_final       = above_count;
    below_final_valid = below_valid;
    above_final_valid = above_valid;
    below_final_band  = kept_band;
    above_final_band  = above_band;
    if (kept) begin
      below_final       = count;
      below_final_valid = 1'b1;
      below_final_band  = trial_band;
    end else begin
      above_final       = count;
      above_final_valid = 1'b1;
      above_final_band  = trial_band;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      found_band <= 4'd8;
      residual   <= '0;
    end else if (phase == JUDGE && !checking) begin
      if (below_final_valid && (!above_final_valid
                                || target - below_final <= above_final - target)) begin
        found_band <= below_final_band;
        residual   <= $signed(target - below_final);
      end else begin
        found_band <= above_final_band;
        residual   <= $signed(target - above_final);
      end
    end

endmodule
