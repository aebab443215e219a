// Start-up sequencer

module ormsel_sequencer #(
    parameter int START_CYCLES = 15
) (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       standby,
    input  logic [1:0] ratio,
    output logic [2:0] state,
    output logic       preset,
    output logic       restore,
    output logic       closed,
    output logic       ratio_change,
    output logic       capture,
    output logic       lock_restart,
    output logic [1:0] m,
    output logic       div_sync,
    output logic       bias_standby
);

  typedef enum logic [2:0] {
    START   = 3'd0,
    TRACK   = 3'd1,
    STANDBY = 3'd2
  } state_t;

  state_t     current, next;
  logic [3:0] wait_count;
  logic [1:0] ratio_last;
  logic       ratio_steady;
  logic       standby_exit;

  // Accept a ratio only once both bits agree on two edges
  assign ratio_steady = ratio == ratio_last;
  assign ratio_change = current == TRACK && !standby && ratio_steady && ratio != m;
  assign standby_exit = current == STANDBY && !standby;

  // Choose the next state
  always_comb begin
    next = current;
    case (current)
      START:   if (standby) next = STANDBY;
               else if (wait_count == 4'(START_CYCLES - 1)) next = TRACK;
      TRACK:   if (standby) next = STANDBY;
      STANDBY: if (!standby) next = START;
      default: next = START;
    endcase
  end

  // Step the sequence
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      current      <= START;
      wait_count   <= '0;
      restore      <= 1'b0;
      ratio_last   <= '0;
      m            <= '0;
      div_sync     <= 1'b1;
      bias_standby <= 1'b0;
    end else begin
      current      <= next;
      ratio_last   <= ratio;
      div_sync     <= next == START;
      bias_standby <= next == STANDBY;
      wait_count   <= current == START && next == START ? wait_count + 4'd1 : '0;
      if (standby_exit) restore <= 1'b1;
      else if (next == TRACK) restore <= 1'b0;
      if ((current == START && ratio_steady) || ratio_change) m <= ratio;
    end

  // Drive the loop
  assign state        = current;
  assign preset       = current == START;
  assign closed       = current == TRACK && !standby;
  assign capture      = current != STANDBY && standby;
  assign lock_restart = ratio_change || standby_exit;

endmodule
