// Loop sequencer

module ormsel_sequencer
  import ormsel_arithmetic::*;
#(
    parameter bit         PRESET_TRACK     = 1'b0,
    parameter logic [3:0] PRESET_BAND      = 4'd8,
    parameter logic [9:0] PRESET_FINE      = 10'd512,
    parameter logic [15:0] DESIGN_BAND_RISE = 16'd2000,
    parameter logic [15:0] DESIGN_BAND_RISE_SLOPE = 16'd109,
    parameter int         WAIT_CYCLES      = 15,
    parameter int         SYNC_CYCLES      = 2,
    parameter int         PHASE_TRIES      = 2,
    parameter int         WALK_CYCLES      = 16,
    parameter int         RETRY_CYCLES     = 300,
    parameter int         COLD_BUDGET      = 450,
    parameter int         RATIO_BUDGET     = 150,
    parameter int         STANDBY_BUDGET   = 45,
    parameter int         BRING_BUDGET     = 15,
    parameter logic [7:0] PERIOD_BOUND     = 8'd59,
    parameter int         FINE_MARGIN      = 128
) (
    input  logic               clk,
    input  logic               reset_n,
    input  logic               standby,
    input  logic [1:0]         ratio,
    input  logic signed [6:0]  error,
    input  logic               saturated,
    input  logic signed [6:0]  error_now,
    input  logic               saturated_now,
    input  logic [7:0]         period_steps,
    input  logic               period_measured,

    output logic               search_check,
    output logic               search_start,
    output logic [7:0]         search_target,
    input  logic               search_done,
    input  logic               search_running,
    input  logic [3:0]         trial_band,
    input  logic [3:0]         found_band,
    input  logic signed [7:0]  residual,

    output logic               normalise_start,
    output logic               normalise_drift_only,
    output logic               normalise_abort,
    output logic               ratio_zero,
    input  logic               offset_load,
    input  logic signed [10:0] offset,
    input  logic               normalise_move,
    input  logic               normalise_done,
    input  logic [15:0]        codes_per_step,
    input  logic [15:0]        codes_per_reference,
    input  logic [11:0]        codes_per_count,

    input  logic [9:0]         fine,
    input  logic [9:0]         integral_code,
    input  logic               at_top,
    input  logic               at_bottom,
    output logic               preset,
    output logic [9:0]         preset_fine,
    output logic               update,
    output logic               clear_saturation,

    input  logic               lock,
    input  logic               lock_rising,
    input  logic               window_full,
    input  logic               window_quiet,
    input  logic               window_below,
    output logic               lock_restart,
    output logic               lock_allowed,
    output logic               timeout,
    output logic               clear_loss,

    output logic [2:0]         state,
    output logic [3:0]         band,
    output logic [1:0]         m,
    output logic               div_sync,
    output logic               bias_standby,
    output logic               no_band,
    output logic [9:0]         band_step,
    output logic [1:0]         ratio_now,
    output logic               ever_locked,
    output logic [15:0]        cycles_to_lock
);

  typedef enum logic [2:0] {
    START     = 3'd0,
    TRACK     = 3'd1,
    STANDBY   = 3'd2,
    SEARCH    = 3'd3,
    ACQUIRE   = 3'd4,
    NORMALISE = 3'd5,
    NOBAND    = 3'd6,
    WAKE      = 3'd7
  } state_t;

  typedef enum logic [3:0] {
    WAIT,
    CHECK,
    RUN,
    MULTIPLY,
    ADD,
    MOVE,
    SYNC,
    BRING,
    PHASE,
    PHASE_WAIT,
    DRIFT,
    CLOSED
  } phase_t;

  typedef enum logic [1:0] {
    FROM_SEARCH,
    FROM_RATIO,
    FROM_DRIFT,
    FROM_BOUND
  } origin_t;

  state_t             current;
  phase_t             phase;
  origin_t            origin;
  logic [8:0]         step;
  logic [1:0]         ratio_last;
  logic               ratio_steady;
  logic               ratio_changed;
  logic               calibrate;
  logic               recalibrate;
  logic               resume;
  logic               take_ratio;
  logic               closed;
  logic [1:0]         sync_age;
  logic               codes_valid;
  logic               preset_request;
  logic [9:0]         preset_value;
  logic [3:0]         band_pending;
  logic               restart_request;
  logic signed [7:0]  operand;
  logic [15:0]        multiplier;
  logic [3:0]         product_shift;
  logic [9:0]         base;
  logic signed [24:0] product;
  logic signed [25:0] sum;
  logic signed [15:0] target;
  logic signed [3:0]  moved;
  logic [3:0]         band_code;
  logic [9:0]         step_up, step_down, step_here, step_below;
  logic               relock_ratio;
  logic               resume_acquire;
  logic               resume_preset;
  logic [9:0]         normalise_fine;
  logic [1:0]         tries;
  logic               bring_start;
  logic               bring_blind;
  logic               bring_advance;
  logic               bring_abort;
  logic               bring_active;
  logic [1:0]         bring_m;
  logic               bring_done;
  logic               bring_failed;
  logic               bring_overshot;
  logic               overshot_last;
  logic               brought_in;
  logic signed [6:0]  error_before;
  logic               saturated_before;
  logic               left_by_drift;
  logic               drift_near;
  logic               close_beyond;
  logic               pair_slow;
  logic               phase_late;
  logic               phase_reachable;
  logic               wake_release;
  logic [1:0]         drift_tries;
  logic signed [7:0]  bound_last;
  logic               bound_reversed;
  logic               drift_taken;
  logic signed [7:0]  drift_bound;
  logic [4:0][6:0]    codes;
  logic [4:0]         codes_saturated;
  logic               pair_found;
  logic signed [7:0]  pair_difference;
  logic [1:0]         pair_log2;
  logic [4:0]         top_count, bottom_count;
  logic               walk_up, walk_down;
  logic [9:0]         relock_count;
  logic [9:0]         relock_budget;
  logic               relock_active;
  logic               lock_last;
  logic               locked_now;
  logic [1:0]         m_next;
  logic signed [10:0] offset_fine;
  logic               move_up, move_down, move_noband, move_preset;

  // Accept a ratio only once both bits agree on two edges
  assign ratio_steady  = ratio == ratio_last;
  assign ratio_changed = ratio_steady && ratio != ratio_now;

  // Take codes from the third reference edge after div_sync falls
  // The TDC reads full scale while the divider is held, and its first code after the restart is
  // read on that edge.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sync_age <= '0;
    else if (div_sync) sync_age <= '0;
    else if (sync_age != 2'd3) sync_age <= sync_age + 2'd1;

  assign codes_valid = sync_age == 2'd3;

  // Choose the longest span of unsaturated codes among the drift samples
  function automatic logic [10:0] drift_pair(input logic [4:0][6:0] samples, input logic [4:0] skipped);
    logic [10:0] choice;
    choice = '0;
    for (int span_log2 = 0; span_log2 <= 2; span_log2++)
      for (int first = 4 - (1 << span_log2); first >= 0; first--)
        if (!skipped[first] && !skipped[first+(1<<span_log2)])
          choice = {1'b1, 2'(span_log2),
                    8'($signed(samples[first+(1<<span_log2)])) - 8'($signed(samples[first]))};
    return choice;
  endfunction

  assign {pair_found, pair_log2, pair_difference} = drift_pair(codes, codes_saturated);

  // A measured drift under 4 steps a cycle, which cannot carry the phase far beyond the span while the
  // step is taken
  assign pair_slow = (pair_difference < 0 ? -pair_difference : pair_difference) < (8'sd4 <<< pair_log2);

  // Bound the drift from below when the phase leaves the span within a cycle
  // The first saturated code gives the sign, and the room left by the code before it the least
  // drift, with 8 steps more. A first code already saturated is taken as 24 steps; the sequence takes
  // no bound from it where the bring-in's own last move put the phase beyond the span.
  function automatic logic signed [7:0] least_drift(input logic signed [6:0] first,
                                                     input logic signed [6:0] second,
                                                     input logic first_saturated);
    if (first_saturated) return first > 0 ? 8'sd24 : -8'sd24;
    return (second > 0 ? 8'sd40 : -8'sd40) - 8'(first);
  endfunction

  assign drift_bound = least_drift(codes[0], codes[1], codes_saturated[0]);

  // Step back by half the last bound when it carried the drift past zero
  // A saturated first code is taken as 24 steps, which can be twice the true drift on a fine TDC
  // step, and a second full step would only return to the code before it.
  assign bound_reversed = bound_last != 8'sd0 && (bound_last < 0) != (drift_bound < 0);

  // Bring the divider's phase into the TDC span
  // After a restart the bring-in moves blind and then sweeps. A saturated code without a restart
  // is swept from where it lies, towards the nearer reference edge when M can move that way, and
  // otherwise the divider is restarted.
  assign phase_late      = error > 0;
  assign phase_reachable = phase_late ? ratio_now != 2'd0 : ratio_now != 2'd3;
  assign wake_release    = current == WAKE && step == 9'(WAIT_CYCLES - 1) && !take_ratio
                           && ratio == ratio_now && !resume_acquire;
  assign bring_blind     = !(current == ACQUIRE && phase == PHASE);
  assign bring_advance   = phase_late;
  assign bring_start     = !standby
                           && ((current == ACQUIRE && phase == SYNC && step == 9'(SYNC_CYCLES - 1))
                               || (current == ACQUIRE && phase == PHASE && saturated
                                   && tries != 2'(PHASE_TRIES) && phase_reachable)
                               || wake_release);
  assign bring_abort     = standby && current != STANDBY;

  // A phase that M cannot reach, read inside the span at the end of a bring-in and saturated on the
  // next edge with no move between, has shown its drift
  assign left_by_drift = current == ACQUIRE && phase == PHASE && brought_in && saturated && !saturated_before
                         && !phase_reachable;

  // Close on the sticky saturation after a measured drift step where M cannot reach the phase, if the
  // phase left the span slowly at the end of the measurement and so lies just beyond it
  assign close_beyond = drift_taken && drift_near && !phase_reachable;

  ormsel_bring_in #(
      .PERIOD_BOUND(PERIOD_BOUND)
  ) bring_in (
      .clk          (clk),
      .reset_n      (reset_n),
      .start        (bring_start),
      .blind        (bring_blind),
      .advance      (bring_advance),
      .abort        (bring_abort),
      .ratio        (ratio_now),
      .saturated_now(saturated_now),
      .error_now    (error_now),
      .period_steps (period_steps),
      .period_measured(period_measured),
      .active       (bring_active),
      .m_next       (bring_m),
      .done         (bring_done),
      .failed       (bring_failed),
      .overshot     (bring_overshot)
  );

  // Decide the band moves of the preset
  assign move_up     = (target > 16'sd1023 || (target > 16'sd1023 - 16'(FINE_MARGIN) && moved >= 0))
                       && band_pending != 4'd15;
  assign move_down   = (target < 16'sd0 || (target < 16'(FINE_MARGIN) && moved <= 0)) && band_pending != 4'd0;
  assign move_noband = (origin == FROM_SEARCH || origin == FROM_RATIO) && (target > 16'sd1023 || target < 16'sd0);
  assign move_preset = phase == MOVE && !move_up && !move_down && !move_noband;

  // Drive the divider ratio
  // A ratio change keeps the old count until its preset reaches the DCO, so the phase does not run
  // away by up to three DCO periods a cycle in between. The divider counts a new M from the period
  // after the one that loads it, so the new ratio leaves one edge ahead of the preset fine code.
  always_comb begin
    m_next = ratio_now;
    case (current)
      START, SEARCH: m_next = 2'd0;
      WAKE:          if (take_ratio) m_next = ratio;
      NORMALISE:     if (normalise_move) m_next = ratio_now == 2'd0 ? 2'd1 : ratio_now - 2'd1;
      ACQUIRE:
        if (origin == FROM_RATIO && (phase == MULTIPLY || phase == ADD || (phase == MOVE && !move_preset)))
          m_next = m;
      default:       m_next = ratio_now;
    endcase
    if (bring_active) m_next = bring_m;
  end

  // Preset the fine code
  assign offset_fine = $signed({1'b0, normalise_fine}) + offset;
  assign preset      = preset_request || (offset_load && current == NORMALISE);
  assign preset_fine = !(offset_load && current == NORMALISE) ? preset_value
                     : offset_fine < 0 ? 10'd0 : offset_fine > 11'sd1023 ? 10'd1023 : offset_fine[9:0];

  // Size the band steps from the measured gain
  assign step_up    = band_codes(codes_per_reference, band_pending, DESIGN_BAND_RISE, DESIGN_BAND_RISE_SLOPE);
  assign step_down  = band_codes(codes_per_reference, band_pending - 4'd1, DESIGN_BAND_RISE,
                                 DESIGN_BAND_RISE_SLOPE);
  assign step_here  = band_codes(codes_per_reference, band, DESIGN_BAND_RISE, DESIGN_BAND_RISE_SLOPE);
  assign step_below = band_codes(codes_per_reference, band - 4'd1, DESIGN_BAND_RISE, DESIGN_BAND_RISE_SLOPE);
  assign band_step  = step_here;
  assign locked_now = lock && !lock_last;

  // Walk the band when the integrator rests at either end
  assign walk_up   = top_count == 5'(WALK_CYCLES);
  assign walk_down = bottom_count == 5'(WALK_CYCLES);

  // Pulse the band search and the normaliser
  assign search_check    = current == START && phase == WAIT && step == 9'(WAIT_CYCLES - 1);
  assign search_start    = current == START && phase == CHECK && search_done && search_running;
  assign search_target   = 8'd48 + 8'd3 * 8'(ratio_now);
  assign normalise_start = current == ACQUIRE && phase == CLOSED && (calibrate || recalibrate) && window_full
                           && window_quiet && window_below && !walk_up && !walk_down
                           && !standby;
  assign ratio_zero      = ratio_now == 2'd0;
  assign normalise_drift_only = !calibrate;
  assign normalise_abort      = current == NORMALISE && ratio_changed && !calibrate;

  // Step the sequence
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      current         <= PRESET_TRACK ? WAKE : START;
      phase           <= WAIT;
      origin          <= FROM_SEARCH;
      step            <= '0;
      ratio_last      <= '0;
      ratio_now       <= '0;
      calibrate       <= 1'b0;
      recalibrate     <= 1'b0;
      resume          <= PRESET_TRACK;
      take_ratio      <= PRESET_TRACK;
      ever_locked     <= PRESET_TRACK;
      closed          <= 1'b0;
      div_sync        <= 1'b1;
      bias_standby    <= 1'b0;
      no_band         <= 1'b0;
      band_code       <= PRESET_TRACK ? PRESET_BAND : 4'd8;
      band_pending    <= PRESET_TRACK ? PRESET_BAND : 4'd8;
      preset_request  <= 1'b0;
      preset_value    <= PRESET_TRACK ? PRESET_FINE : 10'd512;
      restart_request <= 1'b0;
      operand         <= '0;
      multiplier      <= '0;
      product_shift   <= '0;
      base            <= '0;
      product         <= '0;
      target          <= '0;
      moved           <= '0;
      relock_ratio    <= 1'b0;
      resume_acquire  <= 1'b0;
      resume_preset   <= 1'b0;
      normalise_fine  <= '0;
      tries           <= '0;
      drift_tries     <= '0;
      bound_last      <= '0;
      drift_taken     <= 1'b0;
      overshot_last   <= 1'b0;
      brought_in      <= 1'b0;
      drift_near      <= 1'b0;
      error_before    <= '0;
      saturated_before <= 1'b1;
      codes           <= '0;
      codes_saturated <= '1;
      top_count       <= '0;
      bottom_count    <= '0;
      relock_count    <= '0;
      relock_budget   <= 10'(PRESET_TRACK ? STANDBY_BUDGET : COLD_BUDGET);
      relock_active   <= 1'b1;
      timeout         <= 1'b0;
      clear_loss      <= 1'b0;
      cycles_to_lock  <= '0;
      lock_last       <= 1'b0;
      m               <= '0;
    end else begin
      ratio_last      <= ratio;
      lock_last       <= lock;
      error_before    <= error;
      saturated_before <= saturated;
      m               <= m_next;
      preset_request  <= 1'b0;
      restart_request <= 1'b0;
      timeout         <= 1'b0;
      clear_loss      <= 1'b0;
      step            <= step + 9'd1;
      if (preset_request) band_code <= band_pending;

      // Time each relock, flagging one that overruns its budget
      // A lock that rises on the budget's last edge ends the relock on the next, as any other lock does,
      // so that no time-out is raised beside it.
      if (relock_active) begin
        relock_count <= relock_count + 10'd1;
        if (locked_now) begin
          relock_active  <= 1'b0;
          cycles_to_lock <= 16'(relock_count);
        end else if (relock_count == relock_budget - 10'd1 && !lock_rising) begin
          relock_active <= 1'b0;
          timeout       <= 1'b1;
        end
      end

      // Keep how the last bring-in ended
      if (bring_done) begin
        overshot_last <= bring_overshot;
        brought_in    <= !bring_failed && !bring_overshot;
      end

      // End a relock on its lock
      if (locked_now) begin
        ever_locked  <= 1'b1;
        relock_ratio <= 1'b0;
      end

      // Count updates at either end of the integrator
      if (preset || !closed) begin
        top_count    <= '0;
        bottom_count <= '0;
      end else if (update) begin
        top_count    <= at_top ? (walk_up ? top_count : top_count + 5'd1) : '0;
        bottom_count <= at_bottom ? (walk_down ? bottom_count : bottom_count + 5'd1) : '0;
      end

      if (standby && current != STANDBY) begin
        // Hold every code through standby
        current       <= STANDBY;
        closed        <= 1'b0;
        div_sync      <= 1'b0;
        bias_standby  <= 1'b1;
        relock_active <= 1'b0;
        if (current != WAKE) resume <= ever_locked;

        // Keep an unfinished ratio relock for the wake, noting whether its preset was applied
        // A preset not yet applied is taken again from the held operand on the old codes.
        if (current != WAKE) begin
          resume_acquire <= relock_ratio && relock_active;
          resume_preset  <= current == ACQUIRE && (phase == MULTIPLY || phase == ADD || phase == MOVE)
                            && origin == FROM_RATIO;
        end
      end else begin
        case (current)
          START: begin
            // Take a new ratio before the search, clearing the flag of an overrun
            if (ratio_changed) begin
              ratio_now  <= ratio;
              clear_loss <= 1'b1;
              if (!relock_active) begin
                relock_active <= 1'b1;
                relock_count  <= '0;
                relock_budget <= 10'(COLD_BUDGET);
              end
            end
            case (phase)
              WAIT:
                if (step == 9'(WAIT_CYCLES - 1)) begin
                  div_sync <= 1'b0;
                  phase    <= CHECK;
                end
              default:
                // Leave once a count shows the DCO running
                if (search_done) begin
                  if (search_running) begin
                    current   <= SEARCH;
                    phase     <= RUN;
                    ratio_now <= ratio;
                  end else begin
                    current <= NOBAND;
                    no_band <= 1'b1;
                    relock_active <= 1'b0;
                    step    <= '0;
                  end
                end
            endcase
          end

          SEARCH:
            if (ratio_changed) begin
              // Search again for the new ratio
              current        <= START;
              phase          <= WAIT;
              step           <= '0;
              div_sync       <= 1'b1;
              preset_request <= 1'b1;
              preset_value   <= 10'd512;
              band_pending   <= 4'd8;
              ratio_now      <= ratio;
              clear_loss     <= 1'b1;
              relock_active  <= 1'b1;
              relock_count   <= '0;
              relock_budget  <= 10'(COLD_BUDGET);
            end else if (search_done) begin
              current      <= ACQUIRE;
              phase        <= MULTIPLY;
              origin       <= FROM_SEARCH;
              operand      <= residual;
              multiplier   <= 16'(codes_per_count);
              product_shift <= '0;
              base         <= 10'd512;
              band_code    <= found_band;
              band_pending <= found_band;
              moved        <= '0;
              calibrate    <= 1'b1;
            end

          ACQUIRE:
            case (phase)
              // Preset arithmetic: target = base + operand multiplier / 2^shift
              MULTIPLY: begin
                product <= operand * $signed({1'b0, multiplier});
                phase   <= ADD;
              end
              ADD: begin
                target <= sum > 26'sd16383 ? 16'sd16383 : sum < -26'sd16383 ? -16'sd16383 : 16'(sum);
                phase  <= MOVE;
              end

              // Move the band until the fine code fits with a margin at either end
              // The band step comes from a gain measured at another code, so a preset near an end may
              // still lie beyond it. A margin move is taken only in the direction already moved, so it
              // never reverses the last one.
              MOVE:
                if (move_up) begin
                  band_pending <= band_pending + 4'd1;
                  target       <= target - $signed({6'd0, step_up});
                  moved        <= moved + 4'sd1;
                end else if (move_down) begin
                  band_pending <= band_pending - 4'd1;
                  target       <= target + $signed({6'd0, step_down});
                  moved        <= moved - 4'sd1;
                end else if (move_noband) begin
                  current <= NOBAND;
                  no_band <= 1'b1;
                  relock_active <= 1'b0;
                  step    <= '0;
                end else begin
                  preset_request <= 1'b1;
                  preset_value   <= target < 0 ? 10'd0 : target > 16'sd1023 ? 10'd1023 : 10'(target);
                  // Restart the divider after the search, or when standby still holds it, and keep
                  // it running through a ratio change or a drift step
                  step  <= '0;
                  tries <= '0;
                  if (origin == FROM_SEARCH || div_sync) begin
                    phase    <= SYNC;
                    div_sync <= 1'b1;
                  end else begin
                    phase <= PHASE_WAIT;
                  end
                  if (origin == FROM_DRIFT) drift_taken <= 1'b1;
                  if (origin == FROM_SEARCH || origin == FROM_RATIO) begin
                    no_band     <= 1'b0;
                    drift_tries <= '0;
                    bound_last  <= '0;
                  end
                end

              // Restart the divider and bring its phase in
              SYNC:
                if (step == 9'(SYNC_CYCLES - 1)) begin
                  div_sync <= 1'b0;
                  phase    <= BRING;
                end
              BRING:
                if (bring_done && drift_taken && !bring_failed) begin
                  drift_taken     <= 1'b0;
                  phase           <= CLOSED;
                  closed          <= 1'b1;
                  restart_request <= 1'b1;
                  if (!calibrate && !recalibrate) current <= TRACK;
                end else if (bring_done) begin
                  // After a bring-in that gave up, measure the drift or close without another
                  phase <= PHASE;
                  if (bring_failed) tries <= 2'(PHASE_TRIES);
                end

              // Bring a saturated phase in, or measure the drift, or close
              PHASE: begin
                brought_in <= 1'b0;
                if (left_by_drift) begin
                  // Measure the drift from the last code inside the span, which the phase left by
                  // drift alone on the edge after it, rather than restart the divider
                  codes[0]           <= error_before;
                  codes_saturated[0] <= 1'b0;
                  codes[1]           <= error;
                  codes_saturated[1] <= 1'b1;
                  phase              <= DRIFT;
                  step               <= 9'd2;
                end else if (saturated && tries != 2'(PHASE_TRIES) && !close_beyond) begin
                  tries <= tries + 2'd1;
                  step  <= '0;
                  if (phase_reachable) begin
                    phase <= BRING;
                  end else begin
                    phase    <= SYNC;
                    div_sync <= 1'b1;
                  end
                end else if (drift_taken) begin
                  drift_taken     <= 1'b0;
                  phase           <= CLOSED;
                  closed          <= 1'b1;
                  restart_request <= 1'b1;
                  if (!calibrate && !recalibrate) current <= TRACK;
                end else begin
                  codes[0]           <= error;
                  codes_saturated[0] <= saturated;
                  phase              <= DRIFT;
                  step               <= 9'd1;
                end
              end
              PHASE_WAIT:
                if (step == 9'd1) phase <= PHASE;

              // Measure the drift over four open-loop cycles, from the first code read
              DRIFT:
                if (step <= 9'd4) begin
                  codes[step[2:0]]           <= error;
                  codes_saturated[step[2:0]] <= saturated;
                end else if (pair_found) begin
                  phase         <= MULTIPLY;
                  origin        <= FROM_DRIFT;
                  drift_near    <= !codes_saturated[4] && pair_slow;
                  operand       <= pair_difference;
                  bound_last    <= '0;
                  multiplier    <= codes_per_step;
                  product_shift <= 4'd8 + 4'(pair_log2);
                  base          <= integral_code;
                  band_pending  <= band;
                  moved         <= '0;
                end else if (drift_tries != 2'd2 && !(codes_saturated[0] && overshot_last)) begin
                  // Step the fine code by the least drift and measure again
                  // Before the first normalisation G is the design value, and a DCO with up to twice
                  // that gain would be stepped past its target, so the step is halved there.
                  phase         <= MULTIPLY;
                  origin        <= FROM_BOUND;
                  operand       <= bound_reversed ? -(bound_last >>> 1) : drift_bound;
                  bound_last    <= bound_reversed ? -(bound_last >>> 1) : drift_bound;
                  multiplier    <= codes_per_step;
                  product_shift <= calibrate ? 4'd9 : 4'd8;
                  base          <= integral_code;
                  band_pending  <= band;
                  moved         <= '0;
                  drift_tries   <= drift_tries + 2'd1;
                end else begin
                  // Close with the sticky saturation alone when no drift was readable, or when every code
                  // lay beyond the far end after a bring-in whose own last move put the phase there, which
                  // shows no drift
                  phase           <= CLOSED;
                  closed          <= 1'b1;
                  restart_request <= 1'b1;
                  if (!calibrate && !recalibrate) current <= TRACK;
                end

              // Close in the high gear until a quiet window under the lock bound
              // A new ratio before G is measured again is taken from TRACK at once.
              default:
                if (ratio_changed && recalibrate) begin
                  current <= TRACK;
                end else if (normalise_start) begin
                  current        <= NORMALISE;
                  closed         <= 1'b0;
                  normalise_fine <= fine;
                end
            endcase

          NORMALISE:
            if (normalise_abort) begin
              current <= TRACK;
            end else if (normalise_done) begin
              current         <= TRACK;
              closed          <= 1'b1;
              restart_request <= 1'b1;
              calibrate       <= 1'b0;
              recalibrate     <= 1'b0;
            end

          TRACK:
            if (ratio_changed) begin
              // Preset for the new ratio and acquire
              current       <= ACQUIRE;
              phase         <= MULTIPLY;
              origin        <= FROM_RATIO;
              operand       <= 8'($signed({1'b0, ratio}) - $signed({1'b0, ratio_now}));
              multiplier    <= 16'(ratio_codes(codes_per_reference, ratio_now));
              product_shift <= '0;
              base          <= integral_code;
              band_pending  <= band;
              moved         <= '0;
              ratio_now     <= ratio;
              relock_ratio  <= 1'b1;
              closed        <= 1'b0;
              calibrate     <= 1'b0;
              recalibrate   <= 1'b1;
              clear_loss    <= 1'b1;
              relock_active <= 1'b1;
              relock_count  <= '0;
              relock_budget <= 10'(RATIO_BUDGET);
            end

          NOBAND:
            if (ratio_changed || step == 9'(RETRY_CYCLES - 1)) begin
              // Retry from the start with a fresh budget
              // The no-band flag already reports the failure, so the relock time-out runs only
              // from a retry, and a DCO that starts late can still lock without loss of lock.
              current        <= START;
              relock_active  <= 1'b1;
              relock_count   <= '0;
              relock_budget  <= 10'(COLD_BUDGET);
              phase          <= WAIT;
              step           <= '0;
              div_sync       <= 1'b1;
              ever_locked    <= 1'b0;
              preset_request <= 1'b1;
              preset_value   <= 10'd512;
              band_pending   <= 4'd8;
              if (ratio_changed) begin
                ratio_now  <= ratio;
                clear_loss <= 1'b1;
              end
            end

          STANDBY:
            if (!standby) begin
              bias_standby  <= 1'b0;
              div_sync      <= 1'b1;
              step          <= '0;
              clear_loss    <= 1'b1;
              relock_active <= 1'b1;
              relock_count  <= '0;
              if (!resume) begin
                // A standby before the first lock restarts from the start
                current        <= START;
                phase          <= WAIT;
                preset_request <= 1'b1;
                preset_value   <= 10'd512;
                band_pending   <= 4'd8;
                relock_budget  <= 10'(COLD_BUDGET);
              end else begin
                // Allow a wake the bring-in that follows the restart of the divider
                current       <= WAKE;
                relock_budget <= 10'(ratio != ratio_now || resume_acquire ? WAIT_CYCLES + RATIO_BUDGET
                                     : STANDBY_BUDGET + BRING_BUDGET);
              end
            end

          WAKE:
            if (step == 9'(WAIT_CYCLES - 1)) begin
              take_ratio <= 1'b0;
              if (!take_ratio && ratio != ratio_now) begin
                // Take the ratio changed during standby
                current       <= ACQUIRE;
                phase         <= MULTIPLY;
                origin        <= FROM_RATIO;
                operand       <= 8'($signed({1'b0, ratio}) - $signed({1'b0, ratio_now}));
                multiplier    <= 16'(ratio_codes(codes_per_reference, ratio_now));
                product_shift <= '0;
                base          <= integral_code;
                band_pending  <= band;
                moved         <= '0;
                ratio_now     <= ratio;
                relock_ratio  <= 1'b1;
                calibrate     <= 1'b0;
                recalibrate   <= 1'b1;
              end else if (!take_ratio && resume_acquire) begin
                // Resume the relock that standby interrupted, from its preset or its restart
                current      <= ACQUIRE;
                calibrate    <= 1'b0;
                band_pending <= band;
                moved        <= '0;
                step         <= '0;
                if (resume_preset) phase <= MULTIPLY;
                else phase <= SYNC;
                drift_tries  <= '0;
                bound_last   <= '0;
              end else if (take_ratio) begin
                // Track from the preset codes, the bench having placed the reference on the div edge
                current         <= TRACK;
                div_sync        <= 1'b0;
                closed          <= 1'b1;
                restart_request <= 1'b1;
                ratio_now       <= ratio;
              end else begin
                // Release the divider, bring its phase in and close on the kept codes
                current     <= ACQUIRE;
                phase       <= BRING;
                div_sync    <= 1'b0;
                drift_taken <= 1'b1;
                drift_near  <= 1'b0;
                calibrate   <= 1'b0;
                tries       <= '0;
              end
            end

          default: current <= START;
        endcase

        // Walk the band, or give up at the end bands
        if (closed && (walk_up || walk_down) && !preset_request && !standby
            && ((current == TRACK && !ratio_changed) || (current == ACQUIRE && phase == CLOSED))) begin
          if ((walk_up && band == 4'd15) || (walk_down && band == 4'd0)) begin
            current <= NOBAND;
            closed  <= 1'b0;
            no_band <= 1'b1;
            relock_active <= 1'b0;
            step    <= '0;
          end else begin
            // Measure G again at the new band once the loop is quiet, as after a ratio change
            current         <= ACQUIRE;
            phase           <= CLOSED;
            recalibrate     <= 1'b1;
            preset_request  <= 1'b1;
            restart_request <= 1'b1;
            band_pending    <= walk_up ? band + 4'd1 : band - 4'd1;
            preset_value    <= walk_up ? (integral_code > step_here ? integral_code - step_here : 10'd0)
                             : (11'(integral_code) + 11'(step_below) > 11'd1023 ? 10'd1023
                                : integral_code + step_below);
          end
        end

        // Forget the first lock on a cold restart
        if (current == START && phase == WAIT && step == 9'd0) begin
          ever_locked  <= 1'b0;
          relock_ratio <= 1'b0;
          recalibrate  <= 1'b0;
        end
      end
    end

  // Add the preset arithmetic
  assign sum = 26'($signed({1'b0, base})) + 26'(product >>> product_shift);

  // Drive the loop
  // The band search drives the band while it runs.
  assign state        = current;
  assign band         = current == SEARCH ? trial_band : band_code;
  assign update       = closed && codes_valid;
  assign lock_restart = restart_request || (standby && current != STANDBY);
  // Withhold lock while the integrator sits at an end, because a band walk may follow
  assign lock_allowed = current == TRACK && !at_top && !at_bottom;

  // Forget the held saturation direction on a preset, over a divider restart, where the TDC reads
  // full scale without meaning, and while the bring-in moves the divider, because one move of a DCO
  // period can carry the phase across the whole span on a fine TDC step
  assign clear_saturation = preset || !codes_valid || bring_active;

endmodule
