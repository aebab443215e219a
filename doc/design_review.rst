Design review
=============

The plan was read before any circuit was drawn, by reviewers who had only the requirements and the plan.
Each finding below came with a failing case worked by hand from the kit's model cards and Liberty. Every
finding changed the plan, no limit was eased, and each is covered by the test or run named in its row. A
row whose part is not built yet says so, and the part stands in ``signoff/pending``.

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
     - Row tdc_span at every corner; ``tdc.step_ps`` is printed. The jitter model is not built yet
       (pending).
   * - 6
     - The planned gains gave a 5 MHz crossover but a 9.1 MHz closed-loop bandwidth, and 44 degrees with
       the RTL's latency.
     - serious
     - The bandwidth row is the closed-loop -3 dB frequency; targets 5 MHz at -3 dB, crossover near
       2.7 MHz, zero near 0.7 MHz.
     - Not built yet: the z-domain model and its bandwidth measurement (pending).
   * - 7
     - At ratio 3 one extra move wraps M to 0, so the measured P is negative and every lock threshold is
       wrong.
     - serious
     - At ratios 1 to 3, P is measured from one move left out with the phase near +P/2.
     - Not built yet: the normaliser (pending).
   * - 8
     - With 100 MHz a count, a quarter to half of cold starts ended in NOBAND, and a late vcc left the
       logic in NOBAND for good.
     - serious
     - Nearest band and band walk; NOBAND only beyond the end bands' reach; START waits for a count;
       NOBAND retried on a ratio change and every 2 us.
     - Not built yet: band search and sequencer states (pending).
   * - 9
     - Band-search resolution left up to 190 MHz of error, beyond the fine reach, so acquisition took up
       to 1,050 cycles.
     - serious
     - Both edges of div_half counted (50 MHz a count), fine preset from the residual, a 4-cycle drift
       measurement and a second preset.
     - Not built yet: band search and ACQUIRE (pending).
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
     - Not built yet: SEARCH and ACQUIRE (pending).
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
     - Not built yet: standby store and its logic bench cases (pending).
   * - 4
     - A normal wake-up from standby saturates the TDC for about 10 cycles and sets the sticky
       loss-of-lock flag together with lock.
     - serious
     - Loss-of-lock detection is armed only once lock has been asserted after the last reset, ratio
       change or standby exit.
     - The lock detector flags loss of lock only while lock is asserted, and lock clears on reset, ratio
       change and standby exit (rtl/ormsel_lock_detect.sv). The logic bench case with several wake-up
       phases is not built yet (pending).
