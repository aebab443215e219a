// Loop logic testbench

`timescale 1ns / 1ps

module tb_logic #(
    parameter bit         PRESET_TRACK = 1'b0,
    parameter logic [3:0] PRESET_BAND  = 4'd7,
    parameter logic [9:0] PRESET_FINE  = 10'd470
);

  localparam real PERIOD_NS = 1000.0 / 150.0;

  logic        clk = 1'b0;
  logic        reset_n = 1'b1;
  logic        standby = 1'b0;
  logic [1:0]  ratio = 2'd1;
  logic [63:0] tdc_q = '0;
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

  ormsel_logic #(
      .PRESET_TRACK(PRESET_TRACK),
      .PRESET_BAND (PRESET_BAND),
      .PRESET_FINE (PRESET_FINE)
  ) dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  // Plant: DCO, divider and TDC, one step a reference cycle
  // The DCO's period falls by the same time for each band, as a binary capacitor bank gives, from
  // 1.85 GHz at band 0 to 3.44 GHz at band 15, scaled by frequency_scale and with a relative gain of
  // fine_gain a fine code. The phase error is kept in TDC steps of step_ps.
  real    step_ps = 10.5;
  real    fine_gain = 1.145e-4;
  real    frequency_scale = 1.0;
  real    sync_offset = 0.0;
  real    restart_ps = 605.0;
  bit     aligned = 1'b0;
  real    phase = 0.0;
  real    kick = 0.0;
  bit     silent = 1'b0;
  int     restart = 2;
  int     m_loaded = 0;
  int     cycle = 0;
  real    errors_ps[16];

  function automatic real band_ghz(input real value);
    return frequency_scale / (0.5405 - 0.01668 * value);
  endfunction

  function automatic real frequency_ghz();
    if (silent || bias_standby) return 0.0;
    return band_ghz(band) * (1.0 + fine_gain * (real'(fine) - 512.0));
  endfunction

  function automatic real true_mean_ps();
    real total = 0.0;
    foreach (errors_ps[i]) total += errors_ps[i] < 0 ? -errors_ps[i] : errors_ps[i];
    return total / 16.0;
  endfunction

  task automatic show_code(input real value);
    int ones;
    ones = value >= 32.0 ? 64 : value <= -32.0 ? 0 : 32 + $rtoi(value + (value < 0 ? -0.5 : 0.5));
    tdc_q    = ones == 0 ? '0 : {64{1'b1}} >> (64 - ones);
    tdc_sign = value > 0.0;
  endtask

  always @(posedge clk) begin
    real f, span;
    #0.5;
    cycle++;
    f = frequency_ghz();
    if (div_sync === 1'b1 || f == 0.0) begin
      restart  = 2;
      m_loaded = 0;
      show_code(64.0);
    end else if (restart != 0) begin
      // Place the first div edge 4 to 8 DCO periods past the kit flip-flop's delay, as the
      // free-running prescaler does
      if (restart == 2 && aligned) phase = sync_offset;
      else if (restart == 2) phase = sync_offset + (restart_ps + (4.0 + (cycle % 4) + 0.37) * 1000.0 / f) / step_ps;
      restart--;
      show_code(64.0);
    end else begin
      phase += kick;
      kick = 0.0;
      show_code(phase);
    end
    errors_ps[cycle % 16] = restart == 0 ? phase * step_ps : 1.0e4;

    // Move to the next edge, wrapping at half a reference period
    // The divider counts the M that it loaded in the period before, and none in the first after a restart.
    if (restart <= 1 && f > 0.0) begin
      phase += (16.0 + m_loaded - f * PERIOD_NS) * 1000.0 / (f * step_ps);
      m_loaded = m;
      span = PERIOD_NS * 1000.0 / step_ps;
      if (phase > span / 2) phase -= span;
      if (phase < -span / 2) phase += span;
    end
  end

  // Toggle div_half at f / 2N while the divider runs
  always begin
    real f;
    f = frequency_ghz();
    if (f == 0.0 || div_sync !== 1'b0) #1;
    else begin
      #((16.0 + m) / f);
      div_half = ~div_half;
    end
  end

  task automatic expect_true(input string name, input bit condition, input string detail);
    if (!condition) begin
      failures++;
      $display("FAIL %s: %s", name, detail);
    end else $display("pass %s: %s", name, detail);
  endtask

  // Read one register between edges
  task automatic read_register(input int address, output logic [15:0] value);
    @(negedge clk);
    reg_addr = 4'(address);
    #0.1 value = reg_data;
  endtask

  // Count edges until lock, up to a limit
  task automatic wait_lock(input int limit, output int cycles);
    cycles = 0;
    while (lock !== 1'b1 && cycles < limit) begin
      @(posedge clk);
      #0.2;
      cycles++;
    end
  endtask

  task automatic wait_state(input int wanted, input int limit, output int cycles);
    cycles = 0;
    while (dut.state !== 3'(wanted) && cycles < limit) begin
      @(posedge clk);
      #0.2;
      cycles++;
    end
  endtask

  // Band whose mid-code frequency lies nearest the target
  function automatic int nearest_band(input real target_ghz);
    int  best = 0;
    real distance, least = 1.0e9;
    for (int b = 0; b < 16; b++) begin
      distance = band_ghz(b) - target_ghz;
      distance = distance < 0 ? -distance : distance;
      if (distance < least) begin
        least = distance;
        best  = b;
      end
    end
    return best;
  endfunction

  // Accept a band whose distance is within one search count (50 MHz) of the least
  function automatic bit near_enough(input int found, input real target_ghz);
    real least, distance;
    least    = band_ghz(nearest_band(target_ghz)) - target_ghz;
    distance = band_ghz(found) - target_ghz;
    least    = least < 0 ? -least : least;
    distance = distance < 0 ? -distance : distance;
    return distance <= least + 0.05;
  endfunction

  function automatic real target_ghz(input int value);
    return 0.15 * (16 + value);
  endfunction

  // Reset and hold the pins
  task automatic start(input int ratio_value);
    ratio   = 2'(ratio_value);
    standby = 1'b0;
    #1 reset_n = 1'b0;
    #20;
    @(negedge clk) reset_n = 1'b1;
  endtask

  // Cold start to lock, with the normaliser's results checked against the plant
  task automatic cold_start(input int ratio_value, input string label);
    int          cycles, found;
    logic [15:0] value, shifts, mantissas;
    real         period, drift, kp, ki;
    start(ratio_value);
    wait_state(3, 60, cycles);
    expect_true({label, ": search begins"}, dut.state === 3'd3 && cycles <= 40,
                $sformatf("SEARCH after %0d edges", cycles));
    wait_state(4, 300, found);
    read_register(1, value);
    expect_true({label, ": nearest band"}, near_enough(value[3:0], target_ghz(ratio_value)),
                $sformatf("band %0d, nearest %0d, count %0d", value[3:0],
                          nearest_band(target_ghz(ratio_value)), value[15:8]));
    wait_state(1, 450, found);
    wait (dut.normalise_busy === 1'b0);
    read_register(10, shifts);
    read_register(5, value);
    read_register(6, mantissas);
    period = 1000.0 / (target_ghz(ratio_value) * step_ps);
    drift  = fine_gain * PERIOD_NS * 1000.0 / step_ps;
    kp = real'(mantissas[7:0]) / (2.0 ** shifts[11:8]);
    ki = real'(mantissas[15:8]) / (2.0 ** shifts[15:12]);
    expect_true({label, ": P measured"}, shifts[7:0] >= 8'($rtoi(period - 1.5))
                && shifts[7:0] <= 8'($rtoi(period + 1.5)),
                $sformatf("P %0d, plant %.2f", shifts[7:0], period));
    expect_true({label, ": G measured"}, value / 65536.0 > 0.92 * drift && value / 65536.0 < 1.08 * drift,
                $sformatf("G %.5f, plant %.5f", value / 65536.0, drift));
    expect_true({label, ": Kp normalised"}, kp * drift > 0.11301 * 0.9 && kp * drift < 0.11301 * 1.1,
                $sformatf("Kp %.4f, Kp G %.4f", kp, kp * drift));
    expect_true({label, ": Ki normalised"}, ki * drift > 0.0034027 * 0.9 && ki * drift < 0.0034027 * 1.1,
                $sformatf("Ki %.5f, Ki G %.5f", ki, ki * drift));
    wait_lock(450, cycles);
    expect_true({label, ": cold start"}, lock === 1'b1 && cycle < 450 && true_mean_ps() < 110.0,
                $sformatf("lock %b after %0d cycles from reset, true mean error %.1f ps", lock,
                          cycle, true_mean_ps()));
    repeat (2) @(negedge clk);
    read_register(9, value);
    expect_true({label, ": cycles to lock"}, value > 16'd200 && value < 16'd450,
                $sformatf("register 9 is %0d", value));
  endtask

  // Relock after a ratio change, checking the preset frequency
  task automatic change_ratio(input int ratio_value, input int limit, input string label);
    int          cycles;
    real         error_mhz;
    logic [15:0] value;
    ratio  = 2'(ratio_value);
    cycles = 0;
    while (!(dut.state === 3'd4 && div_sync === 1'b1) && cycles < 20) begin
      @(posedge clk);
      #0.6;
      cycles++;
    end
    @(posedge clk);
    #0.6;
    error_mhz = 1000.0 * (frequency_ghz() - target_ghz(ratio_value));
    expect_true({label, ": preset frequency"}, error_mhz > -40.0 && error_mhz < 40.0,
                $sformatf("%.1f MHz off the target after the preset, %0d edges", error_mhz, cycles));
    wait_lock(limit, cycles);
    cycles += 20;
    expect_true({label, ": relock"}, lock === 1'b1 && loss_of_lock === 1'b0 && true_mean_ps() < 110.0,
                $sformatf("lock %b loss %b within %0d cycles, true mean error %.1f ps", lock,
                          loss_of_lock, cycles, true_mean_ps()));
    repeat (2) @(negedge clk);
    read_register(9, value);
    expect_true({label, ": cycles to lock"}, value > 16'd20 && value <= 16'(cycles + 4),
                $sformatf("register 9 is %0d", value));
  endtask

  task automatic run_main();
    int          cycles, held_fine, held_band;
    logic [15:0] value;
    bit          steady;

    // Start, search and normalise at ratio 1
    start(1);
    cycles = 0;
    while (div_sync !== 1'b0 && cycles < 40) begin
      @(posedge clk);
      #0.1;
      cycles++;
    end
    expect_true("start length", cycles == 17,
                $sformatf("div_sync falls %0d edges after reset release", cycles));
    cold_start(1, "ratio 1");

    // Hold lock
    steady = 1'b1;
    repeat (64) begin
      @(posedge clk);
      #0.2 if (lock !== 1'b1 || loss_of_lock !== 1'b0) steady = 1'b0;
    end
    expect_true("lock held", steady, $sformatf("lock %b loss %b", lock, loss_of_lock));
    read_register(0, value);
    expect_true("normal gear in lock", value[8] == 1'b0 && value[2:0] == 3'd1,
                $sformatf("register 0 is %h", value));

    // Kick the phase late and time the fine code's answer
    @(negedge clk);
    held_fine = fine;
    kick = 10.0;
    @(posedge clk);
    #0.2 expect_true("no move on the kick edge", fine >= held_fine - 2 && fine <= held_fine + 2,
                     $sformatf("fine %0d from %0d", fine, held_fine));
    held_fine = fine;
    @(posedge clk);
    #0.2 expect_true("no move one edge later", fine >= held_fine - 2 && fine <= held_fine + 2,
                     $sformatf("fine %0d from %0d", fine, held_fine));
    held_fine = fine;
    @(posedge clk);
    #0.2 expect_true("late code raises fine two edges later", fine >= held_fine + 10,
                     $sformatf("fine %0d from %0d", fine, held_fine));
    $display("fine moves on the second edge after the edge that took the code");
    wait_lock(100, cycles);

    // Change the ratio by one step each way, then by three
    change_ratio(2, 150, "ratio 1 to 2");
    change_ratio(3, 150, "ratio 2 to 3");
    repeat (2) @(negedge clk);
    read_register(3, value);
    expect_true("band step from the measured gain",
                value > 0.8 * (band_ghz(band + 1) / band_ghz(band) - 1.0) / fine_gain
                && value < 1.2 * (band_ghz(band + 1) / band_ghz(band) - 1.0) / fine_gain,
                $sformatf("band step %0d, plant about %.0f", value,
                          (band_ghz(band + 1) / band_ghz(band) - 1.0) / fine_gain));
    change_ratio(2, 150, "ratio 3 to 2");
    change_ratio(1, 150, "ratio 2 to 1");
    change_ratio(0, 150, "ratio 1 to 0");
    change_ratio(3, 450, "ratio 0 to 3");

    // Hold every code through standby
    repeat (20) @(negedge clk);
    standby = 1'b1;
    cycles  = 0;
    while (bias_standby !== 1'b1 && cycles < 10) begin
      @(posedge clk);
      #0.2;
      cycles++;
    end
    expect_true("standby powers the bias down", bias_standby === 1'b1 && cycles <= 4,
                $sformatf("bias_standby after %0d edges", cycles));
    held_fine = fine;
    held_band = band;
    repeat (60) @(negedge clk);
    expect_true("standby holds the codes", fine == held_fine && band == held_band && m == 2'd3
                && lock === 1'b0 && loss_of_lock === 1'b0,
                $sformatf("fine %0d band %0d m %0d lock %b", fine, band, m, lock));

    // Leave standby and track again
    @(negedge clk);
    standby = 1'b0;
    cycles  = 0;
    while (div_sync !== 1'b1 && cycles < 10) begin
      @(posedge clk);
      #0.2;
      cycles++;
    end
    expect_true("exit restarts the divider", div_sync === 1'b1 && bias_standby === 1'b0
                && cycles <= 4, $sformatf("div_sync after %0d edges", cycles));
    cycles = 0;
    while (div_sync !== 1'b0 && cycles < 30) begin
      @(posedge clk);
      #0.2;
      cycles++;
    end
    expect_true("bias wait", cycles == 15, $sformatf("div_sync high for %0d edges", cycles));
    wait_lock(45, cycles);
    expect_true("standby relock", lock === 1'b1 && true_mean_ps() < 110.0,
                $sformatf("lock %b %0d edges after the bias wait, true mean %.1f ps", lock, cycles,
                          true_mean_ps()));

    // Change the ratio during standby
    repeat (20) @(negedge clk);
    standby = 1'b1;
    repeat (30) @(negedge clk);
    ratio = 2'd2;
    repeat (10) @(negedge clk);
    standby = 1'b0;
    wait_state(4, 30, cycles);
    expect_true("ratio taken on exit", dut.state === 3'd4, $sformatf("ACQUIRE after %0d edges", cycles));
    wait_lock(165, cycles);
    expect_true("relock after standby with a new ratio", lock === 1'b1 && true_mean_ps() < 110.0,
                $sformatf("lock %b after %0d more edges", lock, cycles));

    // Lose lock on a phase jump, and clear the flag on the relock
    repeat (40) @(negedge clk);
    kick   = 45.0;
    cycles = 0;
    while (loss_of_lock !== 1'b1 && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    expect_true("loss of lock", loss_of_lock === 1'b1 && lock === 1'b0,
                $sformatf("loss_of_lock %b lock %b after %0d edges", loss_of_lock, lock, cycles));
    wait_lock(200, cycles);
    expect_true("relock clears the flag", lock === 1'b1 && loss_of_lock === 1'b0,
                $sformatf("lock %b loss_of_lock %b", lock, loss_of_lock));
    change_ratio(1, 150, "ratio change clears the flag");
  endtask

  // A DCO silent for 10 us after reset
  task automatic run_silent();
    int          cycles;
    logic [15:0] value;
    silent = 1'b1;
    start(1);
    repeat (100) @(negedge clk);
    read_register(0, value);
    expect_true("silent DCO flagged", value[5] == 1'b1 && value[3] == 1'b0,
                $sformatf("register 0 is %h", value));
    wait (cycle == 1400);
    read_register(0, value);
    expect_true("no band reported, no time-out", loss_of_lock === 1'b0 && lock === 1'b0 && value[5] == 1'b1,
                $sformatf("loss_of_lock %b lock %b register 0 %h after %0d cycles", loss_of_lock, lock, value,
                          cycle));
    wait (cycle == 1500);
    silent = 1'b0;
    wait_lock(750, cycles);
    expect_true("lock after the DCO starts", lock === 1'b1 && loss_of_lock === 1'b0,
                $sformatf("lock %b after %0d cycles, loss_of_lock %b", lock, cycles, loss_of_lock));
  endtask

  // A dead fine DAC with the target between two bands
  task automatic run_dead_dac();
    logic [15:0] value;
    fine_gain = 0.0;
    frequency_scale = 1.0207;
    start(1);
    wait (cycle == 440);
    expect_true("no time-out before 450 cycles", loss_of_lock === 1'b0,
                $sformatf("loss_of_lock %b after %0d cycles", loss_of_lock, cycle));
    wait (cycle == 470);
    read_register(0, value);
    expect_true("time-out flagged", loss_of_lock === 1'b1 && lock === 1'b0 && value[5] == 1'b0,
                $sformatf("loss_of_lock %b lock %b register 0 %h after %0d cycles", loss_of_lock, lock, value,
                          cycle));
  endtask

  // A target beyond the end bands, then a reachable ratio
  task automatic run_no_band();
    int          cycles;
    logic [15:0] value;
    frequency_scale = 0.68;
    start(3);
    wait_state(6, 600, cycles);
    read_register(0, value);
    expect_true("no band at ratio 3", value[5] == 1'b1 && dut.state === 3'd6 && value[3:0] == 4'd6,
                $sformatf("register 0 is %h", value));
    repeat (400) @(negedge clk);
    read_register(0, value);
    expect_true("no lock, no band flagged", lock === 1'b0 && value[5] == 1'b1,
                $sformatf("lock %b register 0 %h", lock, value));
    wait_state(6, 600, cycles);
    wait_state(0, 400, cycles);
    expect_true("retry after 2 us", dut.state === 3'd0 && cycles >= 299 && cycles <= 301,
                $sformatf("START after %0d edges in NOBAND", cycles));
    ratio = 2'd0;
    wait_lock(600, cycles);
    read_register(0, value);
    expect_true("lock at a reachable ratio", lock === 1'b1 && loss_of_lock === 1'b0
                && value[5] == 1'b0, $sformatf("lock %b after %0d edges, register 0 %h", lock,
                cycles, value));
  endtask

  // A slow drift of the DCO that needs the next band down
  task automatic run_band_walk();
    int cycles, held_band;
    frequency_scale = 1.0;
    cold_start(0, "band walk start");
    held_band = band;
    for (int i = 0; i < 4000 && band == held_band; i++) begin
      @(negedge clk);
      frequency_scale += 0.00003;
    end
    expect_true("band walk", band == held_band - 1, $sformatf("band %0d from %0d", band, held_band));
    wait_lock(200, cycles);
    expect_true("lock after the walk", lock === 1'b1, $sformatf("lock %b after %0d edges", lock, cycles));
  endtask

  // A standby begun before the first lock
  task automatic run_early_standby();
    int cycles;
    start(2);
    repeat (100) @(negedge clk);
    standby = 1'b1;
    repeat (20) @(negedge clk);
    standby = 1'b0;
    wait_state(0, 10, cycles);
    expect_true("early standby restarts", dut.state === 3'd0, $sformatf("START after %0d edges", cycles));
    wait_lock(450, cycles);
    expect_true("lock after the restart", lock === 1'b1 && loss_of_lock === 1'b0,
                $sformatf("lock %b after %0d edges", lock, cycles));
  endtask

  // A reset held through a relock, then a cold start at the new ratio
  task automatic run_held_reset();
    int cycles, off;
    cold_start(1, "held reset start");
    repeat (20) @(negedge clk);
    ratio = 2'd3;
    repeat (12) @(negedge clk);
    reset_n = 1'b0;
    off     = 0;
    repeat (60) begin
      @(negedge clk);
      if (!(lock === 1'b0 && loss_of_lock === 1'b0 && div_sync === 1'b1 && bias_standby === 1'b0
            && m === 2'd0 && fine === 10'd512 && band === 4'd8)) off++;
    end
    expect_true("outputs held at their reset values", off == 0, $sformatf("%0d edges off", off));
    @(negedge clk) reset_n = 1'b1;
    wait_lock(450, cycles);
    expect_true("cold start after a held reset", lock === 1'b1 && loss_of_lock === 1'b0 && m === 2'd3
                && true_mean_ps() < 110.0, $sformatf("lock %b loss %b m %0d after %0d edges, true mean %.1f ps",
                lock, loss_of_lock, m, cycles, true_mean_ps()));
  endtask

  // Leave reset as from standby with kept codes
  task automatic run_preset_track();
    int cycles;
    frequency_scale = 1.0;
    frequency_scale = 2.55 / (band_ghz(PRESET_BAND) * (1.0 + fine_gain * (PRESET_FINE - 512.0)));

    // Align the reference to the first div edge, as the loop bench does
    aligned     = 1'b1;
    sync_offset = 3.0;
    start(1);
    expect_true("preset codes", band === PRESET_BAND && fine === PRESET_FINE && dut.state === 3'd7,
                $sformatf("band %0d fine %0d state %0d", band, fine, dut.state));
    cycles = 0;
    while (div_sync !== 1'b0 && cycles < 40) begin
      @(posedge clk);
      #0.1;
      cycles++;
    end
    expect_true("bias wait", cycles == 17 && m == 2'd1,
                $sformatf("div_sync falls %0d edges after reset release, m %0d", cycles, m));
    wait_lock(45, cycles);
    expect_true("lock from preset codes", lock === 1'b1 && dut.state === 3'd1,
                $sformatf("lock %b after %0d edges", lock, cycles));
  endtask

  // Divider restarts whose first edge lies far beyond the TDC span
  int moves_seen = 0;
  int bring_ins = 0;
  int bring_failures = 0;
  int bring_outside = 0;

  bit bring_ended = 1'b0;

  // Judge the code registered on the edge after each bring-in ends, which holds its last move
  always @(negedge clk) begin
    if (dut.sequencer.bring_active === 1'b1 && dut.sequencer.bring_m !== dut.sequencer.ratio_now) moves_seen++;
    if (bring_ended && dut.saturated === 1'b1) bring_outside++;
    bring_ended = dut.sequencer.bring_done === 1'b1;
    if (bring_ended) begin
      bring_ins++;
      if (dut.sequencer.bring_failed === 1'b1) bring_failures++;
    end
  end

  task automatic run_phase_moves(input int ratio_value, input real offset);
    int cycles;
    sync_offset = offset;
    cold_start(ratio_value, $sformatf("restart %.0f steps off", offset));
    expect_true("phase brought in after each restart", bring_ins >= 1 && bring_failures == 0 && bring_outside == 0,
                $sformatf("%0d bring-ins, %0d gave up, %0d ended outside the span, %0d cycles of moves",
                          bring_ins, bring_failures, bring_outside, moves_seen));
    expect_true("blind moves", moves_seen >= 3, $sformatf("%0d cycles of moves", moves_seen));
  endtask

  string test_case;
  real   scale;
  int    start_ratio = 1;

  initial begin
    if (!$value$plusargs("case=%s", test_case)) test_case = "main";
    if ($value$plusargs("gain=%f", scale)) fine_gain *= scale;
    void'($value$plusargs("ratio=%d", start_ratio));
    $display("tb_logic: start, case %s, fine gain %.4g", test_case, fine_gain);
    if (test_case == "main") run_main();
    else if (test_case == "gain") cold_start(start_ratio, $sformatf("gain %.2f, ratio %0d",
                                                                  fine_gain / 1.145e-4, start_ratio));
    else if (test_case == "silent") run_silent();
    else if (test_case == "dead_dac") run_dead_dac();
    else if (test_case == "no_band") run_no_band();
    else if (test_case == "band_walk") run_band_walk();
    else if (test_case == "early_standby") run_early_standby();
    else if (test_case == "preset_track") run_preset_track();
    else if (test_case == "held_reset") run_held_reset();
    else if (test_case == "late_restart") run_phase_moves(2, 25.0);
    else if (test_case == "early_restart") run_phase_moves(1, -18.0);
    else expect_true("known case", 1'b0, test_case);
    if (failures != 0) $fatal(1, "tb_logic: %0d failures", failures);
    $display("tb_logic: all checks passed");
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #200000;
    $fatal(1, "tb_logic: FAIL, no end after 200 us");
  end

endmodule
