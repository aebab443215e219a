// Divider phase bring-in

module ormsel_bring_in #(
    parameter int         LIMIT_CYCLES = 32,
    parameter logic [7:0] PERIOD_BOUND = 8'd59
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
    input  logic              period_measured,
    output logic              active,
    output logic [1:0]        m_next,
    output logic              done,
    output logic              failed,
    output logic              overshot
);

  typedef enum logic [1:0] {
    IDLE,
    BLIND,
    SWEEP,
    FINISH
  } phase_t;

  phase_t            phase;
  logic [2:0]        index;
  logic              ahead;
  logic signed [2:0] flight_last, flight_before;
  logic signed [2:0] flight;
  logic signed [2:0] pending;
  logic signed [2:0] needed;
  logic signed [2:0] correction;
  logic signed [2:0] step_now;
  logic              one_way;
  logic              ahead_now;
  logic [2:0]        blind_length;
  logic [1:0]        blind_m;
  logic [1:0]        forward_m, back_m;
  logic signed [8:0] approach;
  logic [7:0]        judged_period;
  logic              past_half;
  logic              past_back;
  logic              pre_move;
  logic              give_up;
  logic              judging;
  logic              settled;
  logic              resume;
  logic              careful;
  logic [5:0]        cycles;
  logic              near_seen;
  logic              near_side;
  logic              jumped;
  logic              moved_inside;

  // Lay out the blind moves after a restart
  // The first div edge comes 0.4 to 0.9 ns plus 4 to 8 DCO cycles after the releasing edge, and
  // the first whole period counts 16 whatever M is. With that period's own advance of M, the
  // divider advances by 5 periods (retards by 6 at ratio 0, towards the next reference edge)
  // without passing the nearest edge. Each M is held over the cycles that may hold the fall of
  // the divider period that loads it, so every move lands exactly once, and the code holds every
  // blind move from the second cycle after the last.
  always_comb begin
    case (ratio)
      2'd0:    begin blind_length = 3'd3; blind_m = 2'd3; end
      2'd1:    begin blind_length = 3'd4; blind_m = 2'd0; end
      2'd2:    begin blind_length = 3'd3; blind_m = 2'd1; end
      default: begin blind_length = 3'd1; blind_m = 2'd1; end
    endcase
  end

  // Step one DCO period forward or back
  assign forward_m = ahead_now ? ratio - 2'd1 : ratio + 2'd1;
  assign back_m    = ahead_now ? ratio + 2'd1 : ratio - 2'd1;

  // Count the moves not yet in the code of this edge
  // A move reaches the code three edges after the cycle that makes it, so the moves of the last two
  // cycles are still in flight.
  assign ahead_now = phase == IDLE ? (blind ? ratio != 2'd0 : advance) : ahead;
  assign one_way   = ahead_now ? ratio == 2'd3 : ratio == 2'd0;
  assign flight    = flight_last + flight_before;
  assign settled   = flight_last == 3'sd0 && flight_before == 3'sd0;

  // Judge the code of this edge
  // A code inside the span asks for the move that leaves the phase within half a period of zero by
  // the P in use, less the moves in flight. Until P is measured, a sweep that can move one way only
  // judges by the largest P the TDC may have, because a move past the far end of the span could not
  // be taken back, and no move it makes can then leave the span.
  assign judged_period = one_way && !period_measured ? PERIOD_BOUND : period_steps;
  assign approach      = ahead_now ? 9'(error_now) : -9'(error_now);
  assign near_side     = saturated_now && ((error_now > 0) == ahead_now);
  assign past_half     = $signed({approach, 1'b0}) > $signed({2'b00, judged_period});
  assign past_back     = $signed({approach, 1'b0}) < -$signed({2'b00, judged_period});
  assign needed     = past_half ? 3'sd1 : past_back ? -3'sd1 : 3'sd0;
  assign correction = one_way && needed < flight ? 3'sd0 : needed - flight;

  // Stop when a drift carries the phase over the span between two codes where M cannot move back
  // A saturated code on the far side after one on the near side means the span was passed, unlike
  // the turn at half a reference period, which a retard from a late phase meets first.
  assign jumped  = phase == SWEEP && near_seen && saturated_now && !near_side;
  assign give_up = phase == SWEEP && (cycles == 6'(LIMIT_CYCLES) || (one_way && jumped));

  // Sweep while the code is saturated, towards the span from either side
  // The sweep moves every cycle whatever is in flight, and the first code inside the span takes
  // back what would overshoot. Where M can move one way only, a move is made only once the code
  // holds every move, because an overshoot could not be taken back, and a code beyond the span on
  // the far side is left by going on to the next reference edge.
  assign pre_move = phase == BLIND && index >= blind_length && !one_way;
  assign judging  = (phase == IDLE && start && !blind)
                    || (phase == SWEEP && !give_up && !((one_way || careful) && !settled));

  // Sweep again from a code that has left the span once every move has reached it
  // The phase drifts while moves are in flight, so the sweep taken again judges each code only once
  // it holds every move, and a steady drift cannot keep it cycling over the span.
  assign resume = phase == FINISH && pending == 3'sd0 && settled && saturated_now && !failed
                  && cycles != 6'(LIMIT_CYCLES) && !(one_way && !near_side);

  always_comb begin
    step_now = '0;
    if (phase == FINISH) step_now = pending > 0 ? 3'sd1 : pending < 0 ? -3'sd1 : 3'sd0;
    else if (pre_move) step_now = 3'sd1;
    else if (judging) begin
      if (saturated_now) step_now = near_side || one_way ? 3'sd1 : -3'sd1;
      else step_now = correction > 0 ? 3'sd1 : correction < 0 ? -3'sd1 : 3'sd0;
    end

    m_next = step_now > 0 ? forward_m : step_now < 0 ? back_m : ratio;
    if ((phase == IDLE && start && blind) || (phase == BLIND && index < blind_length)) m_next = blind_m;
  end

  assign active = (phase == IDLE && start) || phase != IDLE;
  assign done   = phase == FINISH && pending == 3'sd0 && settled && !resume;

  // Flag an end beyond the far end of the span that the last move made from a code inside it explains
  // That code and a period put the phase there, so its saturation shows no drift.
  assign overshot = done && one_way && moved_inside && saturated_now && !near_side;

  // Step the bring-in
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase         <= IDLE;
      index         <= '0;
      ahead         <= 1'b0;
      flight_last   <= '0;
      flight_before <= '0;
      pending       <= '0;
      near_seen     <= 1'b0;
      moved_inside  <= 1'b0;
      careful       <= 1'b0;
      failed        <= 1'b0;
      cycles        <= '0;
    end else if (abort) begin
      phase         <= IDLE;
      flight_last   <= '0;
      flight_before <= '0;
      pending       <= '0;
    end else begin
      flight_last   <= step_now;
      flight_before <= flight_last;
      if (phase != IDLE && cycles != 6'(LIMIT_CYCLES)) cycles <= cycles + 6'd1;
      case (phase)
        IDLE:
          if (start) begin
            ahead        <= ahead_now;
            cycles       <= '0;
            failed       <= 1'b0;
            index        <= 3'd1;
            pending      <= '0;
            careful      <= 1'b0;
            near_seen    <= !blind && near_side;
            moved_inside <= judging && !saturated_now && step_now != 3'sd0;
            if (blind) phase <= BLIND;
            else if (saturated_now) phase <= SWEEP;
            else phase <= FINISH;
          end
        BLIND:
          if (index < blind_length + 3'd1) index <= index + 3'd1;
          else phase <= SWEEP;
        SWEEP: begin
          if (near_side) near_seen <= 1'b1;
          if (give_up) begin
            // Give up, taking back what is in flight, and leave the phase to the drift measurement or the loop
            phase   <= FINISH;
            pending <= one_way ? 3'sd0 : -flight;
            failed  <= 1'b1;
          end else if (judging && !saturated_now) begin
            phase        <= FINISH;
            pending      <= correction - step_now;
            moved_inside <= step_now != 3'sd0 || correction != step_now;
          end
        end
        default:
          if (pending != 3'sd0) pending <= pending - step_now;
          else if (resume) begin
            phase   <= SWEEP;
            careful <= 1'b1;
          end
          else if (done) phase <= IDLE;
      endcase
    end

endmodule
