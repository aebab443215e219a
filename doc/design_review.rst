Design review
=============

The plan was read before any circuit was drawn, by reviewers who had only the requirements and the plan.
Each finding below came with a failing case worked by hand from the kit's model cards and Liberty. Every
finding changed the plan, no limit was eased, and each is covered by the test or run named in its row. A
row whose part is not built yet says so, and the part stands in ``signoff/pending``. The third review read
the first closed loop and its benches.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Passive and HBT capacitance spread of about 10 % each moves the ring's frequency by 0.80 to 1.23.
       The top band then ended at 2.80 GHz at ss_hot and the bottom band started at 2.56 GHz at ff_cold,
       so neither range row held.
     - serious
     - Sixteen bands reaching about 1.85 to 3.7 GHz at tt, and a fine range of at least 1.25 times the
       largest band step at every corner.
     - ``dco`` bench at every corner (rows range_low, range_high, band_overlap); the crossing runs of
       ``make crossings``.
   * - 2
     - Band search visits every band, up to about 4.6 GHz at ff_cold, while the divider was rated to
       3.1 GHz only, so a miscount gives the search a false count.
     - serious
     - M = 0 during the search, and the CML stages and the TSPC chain divide exactly over the DCO's whole
       range.
     - Row band_search_count (``dco.m0_count_errors``), with the real divider as the DCO's load.
   * - 3
     - With M = 1 at 3.1 GHz a move decision not yet cleared made a second move (N + 1), and the decision
       launched by the rising edge of F4 was sampled while it changed between 2.2 and 3.1 GHz.
     - serious
     - The request toggles on the falling edge of F4, and each select flip-flop moves only while the
       request differs from its acknowledge, copying it as it moves.
     - ``divider`` bench, every code at 2.2, 2.65 and 3.1 GHz at every corner (rows divider_count,
       divider_checked).
   * - 4
     - A second multiplexer, a register and a select driver put six stages (290 to 360 ps at ss_hot)
       between the phase edge and the pass gate, against 263 ps at 3.1 GHz.
     - serious
     - One transistor-level select flip-flop for each phase, clocked by that phase and driving its pass
       gate, in at most four stages.
     - Row switch_margin (``divider.switch_margin_ps``) on the schematic; on the extracted front end once
       it is drawn (pending).
   * - 5
     - A kit inverter with its load takes 48 to 60 ps at ss_hot, so a plain chain quantises to 14 to 17 ps
       rms of unfiltered jitter.
     - serious
     - A Vernier TDC with a step of at most 20 ps at ss_hot and a span of at least 417 ps at ff_cold; the
       model quantises in time over a record of at least 100 us.
     - Row tdc_span at every corner, from codes observed at each end; ``tdc.step_ps`` is printed. Row
       jitter (``model.jitter_ps``) from a 100 us record with the measured step; tests/test_model.py
       checks a 50 ps step with 1 ps of noise and a noiseless loop against step/sqrt(12).
   * - 6
     - The planned gains gave a 5 MHz crossover but a 9.1 MHz closed-loop bandwidth, and 44 degrees with
       the RTL's latency.
     - serious
     - The bandwidth row is the closed-loop -3 dB frequency; targets 5 MHz at -3 dB, crossover near
       2.7 MHz, zero near 0.7 MHz.
     - Rows bandwidth, phase_margin and gear_phase_margin (``model`` bench); tests/test_model.py checks
       the bandwidth on a loop whose crossover and -3 dB frequency differ by 1.8 times.
   * - 7
     - At ratio 3 one extra move wraps M to 0, so the measured P is negative and every lock threshold is
       wrong.
     - serious
     - At ratios 1 to 3, P is measured from one move left out with the phase near +P/2.
     - tests/rtl/tb_normaliser.sv and the logic bench's cold starts at every ratio, which check P
       against the plant.
   * - 8
     - With 100 MHz a count, a quarter to half of cold starts ended in NOBAND, and a late vcc left the
       logic in NOBAND for good.
     - serious
     - Nearest band and band walk; NOBAND only beyond the end bands' reach; START waits for a count;
       NOBAND retried on a ratio change and every 2 us.
     - tb_logic cases silent, no_band and band_walk; logic bench cases no_band and silent_dco.
   * - 9
     - Band-search resolution left up to 190 MHz of error, beyond the fine reach, so acquisition took up
       to 1,050 cycles.
     - serious
     - Both edges of div_half counted (50 MHz a count), fine preset from the residual, a 4-cycle drift
       measurement and a second preset.
     - Logic bench cold starts at 0.7 and 1.4 of the design gain and from four start phases; row
       cold_start.
   * - 10
     - Emitter followers feeding an emitter-coupled pair put 2 Vbe, up to 2.0 V at -40 C, across the off
       device, against the 1.6 V rating.
     - serious
     - No follower feeds a pair unless it is cascoded; at least 0.2 V on the latch tail at ss_cold.
     - Rows vce_oscillator, vce_divider and vce_buffer at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - After band search the phase is arbitrary, so ACQUIRE can measure a saturated TDC, read no drift and
       start a false band walk (ss_hot, ratio 3, target at 90 % of the fine range).
     - serious
     - After SEARCH the logic issues div_sync, brings the phase into the TDC span with extra or omitted
       moves, and takes drift from unsaturated codes only. The cold-start row runs from several start
       phases.
     - Logic bench cold starts at every ratio from four start phases; row cold_start.
   * - 2
     - At 3.1 GHz and ss_hot the old pass gate turned off only 23 ps before phase k fell, while the bench
       timed only the new gate.
     - serious
     - The old gate must be off 60 ps before the window closes, with a fast clear path.
     - ``divider.switch_margin_ps`` is measured from the window's opening to the new gate turning on and
       from the old gate turning off to the window's closing, at every code at 2.2, 2.65 and 3.1 GHz. The
       least margin on the schematic is 103 ps, at ss_cold (row switch_margin).
   * - 3
     - A ratio change made during standby resumes tracking at the old frequency, with a saturated TDC,
       and misses the 1 us relock.
     - serious
     - The standby store keeps the ratio with the codes. On exit a changed ratio takes the ratio-change
       preset and ACQUIRE, and a standby that began before the first lock restarts from START.
     - Logic bench cases standby_ratio_change and standby_before_lock.
   * - 4
     - A normal wake-up from standby saturates the TDC for about 10 cycles and sets the sticky
       loss-of-lock flag together with lock.
     - serious
     - Loss-of-lock detection is armed only once lock has been asserted after the last reset, ratio
       change or standby exit.
     - Logic bench case standby_wake_phases, waking at four divider phases with loss_of_lock checked
       clear.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Twice Kp and four times Ki in the high gear doubled the crossover to 5.67 MHz, where 2.5 cycles of
       latency left 42.5 degrees, and 39.7 degrees at a normalisation error of 1.13.
     - serious
     - The high gear is 1.5 Kp with 2.25 Ki and ends after the first 16 codes without a saturated one.
     - Row gear_phase_margin (``model.gear_phase_margin_deg``, 48.9 degrees at tt); tests/rtl/tb_loop_filter.sv.
   * - 2
     - The logic's default drift, period and band step were 2 to 3.7 times off the built blocks, so its
       high gear was unstable with its own defaults.
     - serious
     - Defaults from the built blocks (P 37, G 0.072, band step 512), and the gains in operation come only
       from the normaliser as KP_NORMALISED / G and KI_NORMALISED / G.
     - tests/rtl/tb_normaliser.sv (reset values and gains at three drifts); the logic bench runs on the
       defaults.
   * - 3
     - The loop closed on TDC codes taken while div_sync held the divider, so the first updates used
       full-scale codes and kicked the phase by 175 ps or more.
     - serious
     - Codes are taken only from the third reference edge after div_sync falls, the preset clears the
       held saturation, and the settling run's divider obeys div_sync.
     - tb_logic cases early_restart and late_restart; the loop bench's settling run.
   * - 4
     - A ratio step needs about 551 fine codes at tt against 512 either side of mid-scale, and the band
       was loaded only in START, so a ratio change could never relock and nothing flagged it.
     - serious
     - The ratio-change preset with a band move and the learned band step, and a relock time-out that
       raises loss of lock.
     - Logic bench cases ratio_steps (every one-step change both ways) and ratio_change_during_relock; row relock.
   * - 5
     - The fine DAC's rhigh, rppd and isrc weights drift apart over corners, so at ss_hot the local gain
       turned negative near code 512.
     - serious
     - A DAC of identical unit sources and an R-2R ladder of one rppd size, substrate on vss.
     - Row fine_dnl (``dco.fine_dnl_lsb``, at most 0.12 LSB at every corner in the dco bench runs).
   * - 6
     - The settled error was averaged inside the high-gear transient.
     - serious
     - The settling run lasts until at least 16 cycles after the gear shift, and the TDC's offset is
       printed on its own. The run starts from a 150 ps step, set by the divider's restart phase, so the
       step lies inside the TDC span at every corner and the gear shifts after the first 16 codes.
     - Rows lock_corners and model_settling; figure ``loop.tdc_offset_ps``.
   * - 7
     - The filter path missed the slow corner by 0.62 ns, and a third register would break the bandwidth
       and gear rows.
     - serious
     - Gains aligned and summed ahead of their use, carry-save sums, two registers of latency kept.
     - The logic bench's latency case; the routed flow's slack rows (flow not built yet, pending).
   * - 8
     - Thresholds beyond 201.5 ps were modelled, so the observed span was only about 403 ps at ff_cold.
     - serious
     - The span is taken from cycles aimed at each end that read inside it.
     - Row tdc_span (463 ps at ff_cold in the tdc bench run).
   * - 9
     - The lines that compute the benches' figures were untested, so a swapped minimum or a factor of 2
       passed every test.
     - serious
     - Each figure has a test with a known answer, both orders where a worst is picked, and a garbled
       input.
     - tests/test_dco.py, test_divider.py, test_buffer.py, test_tdc.py, test_loop_measure.py.
   * - 10
     - A failed AVG measure kept its old value, so the TDC printed 0 mW.
     - serious
     - No figure comes from a .meas any more; power is integrated in Python and a missing window fails the
       bench.
     - tests/test_tdc.py (power window); the benches' own checks.
   * - 11
     - The switch margin covered two of its four distances and did not compare moves made with moves
       wanted.
     - serious
     - All four distances are measured, and the moves of each period are counted against M. The new
       distance found the new gate's PMOS half late at ss_hot (52 ps), mended with a stronger select
       pull-down.
     - Row switch_margin (least of four distances) and figure ``divider.move_errors``.
   * - 12
     - The divider bench drove the front end with 0.39 V a side (0.78 V peak to peak) and edges of 0.35 of a
       period at vcc - 1.10 V at every corner, while the DCO's followers give 0.28 to 0.36 V peak to peak a
       side with 20-80 % edges of 68 to 100 ps, at vcc - 1.00 V (ss_hot) to vcc - 1.10 V (ss_cold). The switch margin, the
       largest Vce (1.42 to 1.54 V on the first latch's clock pair) and the first stage's tail headroom
       were measured with a larger and steeper clock than the DCO gives.
     - serious
     - The divider benches measure the ring node's swing, level and edge at each corner from the DCO at codes
       near 2.2, 2.65 and 3.1 GHz, and drive the front end through the DCO's own follower from a source
       fitted to them. The DCO cannot reach 2.2 GHz at ff_cold nor 3.1 GHz at ss_hot, so the DCO itself
       cannot serve as the source there. With the new drive the first stage's tail units keep 0.30 V at
       ss_cold and 0.51 V at ss_hot.
     - Rows switch_margin, divider_count and vce_divider on the extracted front end, and the frontend
       configuration's switch_margin, at every corner in the clean-clone CI run.

Fourth review
-------------

The fourth review read the calibrating loop against its rows at every corner, the model against the
transistor loop, and the relock after every sequence of ratio changes and standby. Figures are from
``signoff sim`` runs of the model and logic benches at each corner on the release's sources, and from
the clean-clone CI run that the README's results table names.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and result
   * - 1
     - Bandwidth and both margins came from the design gains at fixed normalisation errors of 0.87 and
       1.13, with no figure of the corner. G was measured once at the cold-start code and used up to 560
       codes away, and every corner's plant had a straight fine gain.
     - serious
     - G is measured again after every ratio relock. The model bench fits the fine gain's bend from five
       codes at each corner, takes the scale of every lock that the logic makes on that plant, and judges
       the rows at the worst of those scales and of 0.87 and 1.13.
     - Rows bandwidth, phase_margin, gear_phase_margin and jitter at every corner. Measured bends -0.11 to
       -0.18, measured scales 0.94 to 1.11 in the clean-clone run at 4bc05d7, so the design errors stay
       the worst. Logic case normalisation_scale (bend -0.22, G in use within 2 % of the local G), and
       the model test of a G
       read 10 % low used where the gain is 8.5 % higher (scale 1.206, bandwidth above 6 MHz). G is also
       measured again after a band walk: logic cases band_move_scale (bend -0.22, G 1.3 % from the local
       G) and band_walk, which the model bench runs on each corner's plant and whose lock adds its scale.
   * - 2
     - The comparison of the model with the loop used a 50 % band, which is a rise time, compared
       overshoots in points of the step, and ran on the model's own fitted DCO.
     - serious
     - A step run on the transistor DCO with a counted divider, the TDC's tap thresholds and settling time
       as the same bench measures them, a +200 ps step and a 10 % band held for 8 cycles. The model starts
       from the run's state at the step: its filter takes the logic's own TDC codes (it gives back the
       run's codes exactly), its band is scaled to the run's drift before the step, and it takes the fine
       DAC's step at each carry from held codes in the same deck.
     - Rows model_settling and model_overshoot at every corner in the clean-clone CI run: settling
       disagreements of 1.7, 16.7, 6.2 and 1.8 % and overshoot disagreements of 5.5, 14.6, 2.9 and 0.1 %
       (tt, ss_hot, ff_cold, ss_cold), settled errors of 11.7 to 30.7 ps. The run found a step of 1.43
       codes at each carry of the fine DAC at ss_hot (``signoff/pending``, fine_dac_carry).
   * - 3
     - The lock and loss-of-lock bounds took P from the cold-start ratio, so after a change from 0 to 3
       lock was judged at 89 ps.
     - serious
     - The normaliser keeps the reference period in TDC steps, and both bounds come from it.
     - Logic case lock_bound_ss_hot (ss_hot's TDC with a -16 ps offset, lock pin judged on the true
       phase); row logic_failures.
   * - 4
     - The plant restarted the divider within half a DCO cycle of the reference edge, while the
       transistor divider's first edge comes 2.4 to 3.0 ns after the release.
     - serious
     - The model bench measures the restart at every corner on transistors: 427 ps (ff_cold), 607 ps (tt),
       856 ps (ss_cold) and 872 ps (ss_hot) fixed, plus 4 to 8 DCO cycles, and the plant places every
       restart so. The divider keeps running through ratio changes, drift steps and band walks, and after
       the restarts that remain a bring-in block moves M blind by the part of the offset that every corner
       shares, then sweeps one DCO cycle at a time while the TDC reads saturated.
     - Logic cases restart_offsets (cold starts and wakes at ratios 0 and 3 over fixed parts of 427 to
       872 ps and 4 to 7 cycles) and standby_every_ratio, tb_bring_in, and the model bench's time rows at
       every corner with the measured delay. The case fast_tdc_corners, which puts a 7 ps TDC step and G
       at 1.9 times the design value on corner-like plants, misses twice and is a listed miss
       (``signoff/pending``, logic_listed_miss).
   * - 5
     - A change from 1 to 3 with the unlearned band step of 512 codes never relocked on the fast-TDC plant,
       a standby inside a relock woke into tracking with the standby budget and left loss of lock high
       beside lock, and lock stayed high one cycle into standby.
     - serious
     - The band step comes from the bank's relative step and the measured G before any move, a wake
       resumes an unfinished relock with its own budget, lock falls on entering standby and loss of lock
       clears when lock rises, and m keeps the old count until the preset lands.
     - Logic cases band_step_fast_tdc, standby_in_relock and random_sequence (seed 20261223, one-step and
       multi-step changes, standby inside a relock, a ratio change during standby and reset during a
       relock on three plants); tb_logic case held_reset. The logic bench passed 24 of 24.
   * - 6
     - The loop bench's runs cost 57 to 76 CPU-minutes a corner, a wall-clock time-out failed the divider
       on a busy machine, and one configuration waited for the other.
     - serious
     - The configurations run side by side, no bench has a time-out of its own, and each ngspice run logs
       its CPU seconds and time points.
     - The README's bench-cost table and doc/bench_runs.md. The clean-clone run at 4bc05d7 took 53 minutes
       and 341 CPU-minutes. The aim of 240 CPU-minutes stands in ``signoff/pending`` (ci_cost).

Fifth review
------------

The fifth review read the measured loop rows: the step run, the model bench, the bring-in block and the
fine DAC. Finding 19 is fixed. The other three are open, with the attempts made so far in
``doc/failures.md`` and their rows in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by and result
   * - 17
     - The step run's model scaled its band to the run's own drift, started from the run's state and took
       its fine gain and carry step from held-code runs of the same deck. The carry fit alone moved
       ss_hot's overshoot disagreement from 27 to 14.6 %.
     - serious
     - Open. A step run with every model parameter from the block routines, both loops in lock for 64
       cycles before the same 200 ps step, and the rest offset and fine drift printed, was built and run
       at tt and ss_hot. It rests 4.49 and 3.45 codes from the model's lock code and misses the settling
       agreement at ss_hot (34 %), and its step side costs about 3,300 CPU-seconds a corner. At tt
       the offset was then taken apart into the blocks' early windows, the step run's longer time step,
       wire loads that the dco deck lacked (now added), the front end's stand-in and the bridge that
       feeds the DCO's edges to the bench module.
     - Pending row model_from_blocks. Unit tests of the new comparison were not landed
       with the run.
   * - 18
     - Bandwidth, phase margin and high-gear margin printed 5.8477 MHz, 58.4 deg and 48.9 deg at every
       corner, because the design's errors of 0.87 and 1.13 outranked the measured scales, and the
       TDC's local gain near zero never entered.
     - serious
     - Open. Each row at the corner's own loop scales (the G scale of every lock on the corner's plant
       times the TDC's mean step over the mean width of codes -1, 0 and +1), the high-gear margin also at
       the envelope's ends, was built with a TDC sweep that aims cycles at the four taps next to mid-scale,
       which it had placed up to 6 ps off. Every model row then held at tt, ff_cold and ss_cold, but in the
       clean-clone run at 6fe9ca5 the new thresholds took the step run's settling disagreement at tt to
       22.4 %, so both were taken back. On the fixed record of finding 19 it stayed 22.4 % at tt, where
       both loops crawl along a TDC threshold that lies 0.08 ps inside the settling band's edge.
     - Pending row corner_loop_gain. The work and its tests (a TDC whose local step is 20 % below its mean
       lifts the bandwidth by 1.37 times) were not landed.
   * - 19
     - The step run ended once the error had held a 20 ps band for 17 cycles, and the settled error was
       the mean of the 16 cycles after settling, so it could not exceed about 36 ps.
     - serious
     - Fixed. The run lasts 80 comparisons after the step at every corner, 1.5 times the slowest model
       settling on the design plant, and lock_corners takes the mean magnitude over its last 16, with the
       largest magnitude there printed beside it (loop.settled_error_max_ps).
     - Unit test ``test_settled_errors_see_a_late_drift``: a record that settles and then drifts to 200 ps
       reads 110 ps, past the row's 100 ps. At tt the run read 12.3 ps mean and 15.5 ps largest.
   * - 20
     - At ss_hot the fine DAC's binary groups outweighed the ladder's 128 codes by about 1.4 codes while the
       ring oscillated, which the DC row fine_dnl cannot see.
     - serious
     - Open. The main cause found is the bias line: each unit switched on loads vb_dco with its base
       current, and every source in the ring follows (about +1.9 LSB at ss_hot). Steering the units'
       currents held vb flat but left a larger step that shows only while the ring oscillates. A twin for
       every unit, switched the other way onto vdd, took the carry to -0.27 LSB at ss_hot but broke the DC
       row fine_dnl there at one code. With keepers on the switched-off legs (not landed) every dco
       row held at four corners and the loop and model rows at tt, but the carry sweep of
       ``make fine-carry`` read -0.558 LSB at carry 512 at ss_hot, and the model bench at ss_hot failed
       in the logic's normaliser on that plant. Four mends were tried and none is kept. The model bench
       now takes the DAC's carry steps from the DAC's currents at its own operating point, and the planted
       fault fine_dac_extra_unit (a fifth unit in the top group) guards the DAC.
     - Fault fine_dac_extra_unit, caught by fine_dnl (113.7 LSB at ss_hot, signoff sim dco on a patched
       copy). Pending rows fine_carry, fine_dac_carry, fault_circuit_model and normaliser_reset_gains.
   * - 21
     - The counter counts a new ratio one period after loading it; the logic assumed the same period, so
       normalisation was refused.
     - serious
     - Logic and plant follow the counter.
     - Rows ratio_first_period, restart_first_count, divider_timing; cold starts check normalise_failed.
   * - 22
     - A lock rising on a relock budget's last edge left lock and loss of lock both high.
     - minor
     - No time-out on the edge where lock rises.
     - Logic case lock_at_budget_end.
   * - 23
     - Before P was measured, a ratio-0 sweep overshot the span; the drift step took the still, saturated
       code as drift.
     - serious
     - One-way sweeps judge by the largest P; an overshoot gives no drift bound.
     - Logic cases restart_delay_starts and restart_delay_low_bands.
   * - 24
     - The known limitations gave the late ratio-0 lock pin at ff_cold only for bands 0.3 % low; the
       nominal plant misses too, with loss_of_lock set until lock rises.
     - minor
     - Datasheet and pending row name the corner and ratio.
     - Logic case restart_delay_low_bands (listed miss).
