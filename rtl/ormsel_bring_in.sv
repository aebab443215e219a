// Divider phase bring-in

module ormsel_bring_in #(
    parameter int LIMIT_CYCLES = 32
) (
    input  logic              clk,
    input  logic              reset_n,
    input  logic              start,
    input  logic              blind,
    input  logic              advance,
    input  logic              abort,
    input  logic [1:0]        ratio,
    input  logic              saturated_now,
    input  logic signed [6:0] error_now,
    input  logic [7:0]        period_steps,
    output logic              active,
    output logic [1:0]        m_next,
    output logic              done,
    output logic              failed
);

  typedef enum logic [1:0] {
    IDLE,
    BLIND,
    SWEEP,
    FINISH
  } phase_t;

  phase_t            phase;
  logic [2:0]        index;
  logic [2:0]        blind_index;
  logic              ahead;
  logic              in_flight;
  logic [1:0]        finish_wait;
  logic              one_way;
  logic              deciding;
  logic              flight_now;
  logic              ahead_now;
  logic [2:0]        blind_length;
  logic [1:0]        blind_m;
  logic [1:0]        forward_m, back_m;
  logic signed [8:0] approach;
  logic              past_half;
  logic              take_blind;
  logic [5:0]        cycles;
  logic              near_seen;
  logic              near_side;
  logic              jumped;

  // Lay out the blind moves after a restart
  // The first div edge comes 0.4 to 0.9 ns plus 4 to 8 DCO cycles after the releasing edge, so
  // the divider advances by 5 periods (retards by 6 at ratio 0, towards the next reference edge)
  // without passing the nearest edge. Each M is held over the cycles that may hold the middle of
  // the divider period that takes it, so every move lands exactly once.
  assign blind_index = phase == IDLE ? 3'd0 : index;

  always_comb begin
    case (ratio)
      2'd0:    begin blind_length = 3'd3; blind_m = 2'd3; end
      2'd1:    begin blind_length = 3'd5; blind_m = 2'd0; end
      2'd2:    begin blind_length = 3'd3; blind_m = blind_index < 3'd2 ? 2'd0 : 2'd1; end
      default: begin blind_length = 3'd2; blind_m = blind_index < 3'd1 ? 2'd0 : 2'd1; end
    endcase
  end

  // Step one DCO period forward or back
  assign forward_m = ahead_now ? ratio - 2'd1 : ratio + 2'd1;
  assign back_m    = ahead_now ? ratio + 2'd1 : ratio - 2'd1;

  // Judge the code of this edge, which holds every move but the one made on it
  // One more move is kept or made when the code still lies over half a period on the near side.
  assign ahead_now  = phase == IDLE ? (blind ? ratio != 2'd0 : advance) : ahead;
  assign flight_now = phase == SWEEP && in_flight;
  assign one_way    = ahead_now ? ratio == 2'd3 : ratio == 2'd0;
  assign approach   = ahead_now ? 9'(error_now) : -9'(error_now);
  assign past_half  = $signed({approach, 1'b0}) > $signed({2'b00, period_steps});
  assign deciding   = (phase == IDLE && start && !blind) || (phase == SWEEP && !(one_way && in_flight));
  assign take_blind = (phase == IDLE && start && blind) || phase == BLIND;

  // Stop when a drift carries the phase over the span between two codes
  // A saturated code on the far side after one on the near side means the span was passed, unlike
  // the turn at half a reference period, which a retard from a late phase meets first.
  assign near_side = saturated_now && ((error_now > 0) == ahead_now);
  assign jumped    = phase == SWEEP && near_seen && saturated_now && !near_side;

  // Drive M while the bring-in runs
  always_comb begin
    m_next = ratio;
    if (take_blind) begin
      if (phase == IDLE || index < blind_length) m_next = blind_m;
      else if (!one_way) m_next = forward_m;
    end else if (jumped) begin
      if (flight_now && !one_way) m_next = back_m;
    end else if (deciding) begin
      if (saturated_now) m_next = forward_m;
      else if (past_half && !flight_now) m_next = forward_m;
      else if (!past_half && flight_now) m_next = back_m;
    end
  end

  assign active = (phase == IDLE && start) || phase != IDLE;
  assign done   = phase == FINISH && finish_wait == 2'd0;

  // Step the bring-in
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase       <= IDLE;
      index       <= '0;
      ahead       <= 1'b0;
      in_flight   <= 1'b0;
      near_seen   <= 1'b0;
      finish_wait <= '0;
      failed      <= 1'b0;
      cycles      <= '0;
    end else if (abort) begin
      phase <= IDLE;
    end else begin
      if (phase != IDLE && cycles != 6'(LIMIT_CYCLES)) cycles <= cycles + 6'd1;
      case (phase)
        IDLE:
          if (start) begin
            ahead     <= ahead_now;
            cycles    <= '0;
            failed    <= 1'b0;
            index     <= 3'd1;
            in_flight <= 1'b0;
            near_seen <= !blind && near_side;
            if (blind) begin
              phase <= BLIND;
            end else if (saturated_now) begin
              phase     <= SWEEP;
              in_flight <= 1'b1;
            end else begin
              phase       <= FINISH;
              finish_wait <= m_next != ratio ? 2'd1 : 2'd0;
            end
          end
        BLIND:
          if (index < blind_length) begin
            index <= index + 3'd1;
          end else begin
            phase     <= SWEEP;
            in_flight <= !one_way;
          end
        SWEEP: begin
          if (near_side) near_seen <= 1'b1;
          if (cycles == 6'(LIMIT_CYCLES) || jumped) begin
            // Give up and leave the phase to the drift measurement or the loop
            phase       <= FINISH;
            finish_wait <= m_next != ratio ? 2'd1 : 2'd0;
            failed      <= 1'b1;
          end else if (one_way && in_flight) begin
            in_flight <= 1'b0;
          end else if (saturated_now) begin
            in_flight <= 1'b1;
          end else begin
            // Wait until the registered code holds the last move
            phase       <= FINISH;
            finish_wait <= m_next != ratio ? 2'd1 : 2'd0;
          end
        end
        default:
          if (finish_wait != 2'd0) finish_wait <= finish_wait - 2'd1;
          else phase <= IDLE;
      endcase
    end

endmodule
