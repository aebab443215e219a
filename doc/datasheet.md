# Ormsel datasheet

Ormsel is an all-digital PLL for the forwarded clock of a die-to-die transmitter on IHP SG13G2. It takes a 150 MHz reference and gives 2.40, 2.55, 2.70 or 2.85 GHz (N = 16 + ratio) as a differential CML clock. Every figure below names the bench and corner that made it and where it comes from: the schematic (hand-written transistor SPICE with junction areas and estimated wire loads), the extracted layout of the divider front end, which every bench that holds that block simulates, or the z-domain model. The routed logic does not exist yet, and the rows that need it stand in `signoff/pending`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| ref | in | 150 MHz reference, driven through 50 ohm |
| ratio[1:0] | in | M, so N = 16 + ratio |
| standby | in | Powers the bias down and keeps every code |
| reset_n | in | Asynchronous reset, released through two flip-flops |
| clk_p, clk_n | out | CML clock into the link's clock driver (an npn13G2 pair with a 2 mA tail and 100 fF of wire a side) |
| lock, loss_of_lock | out | Lock flags |
| reg_addr[3:0], reg_data[15:0] | in, out | Register read port, combinational from reference-domain registers |
| vcc, vdd, vss | supply | 2.5 V for the HBT blocks and 1.2 V for MOS and logic, each 5 % either way, common ground |

In the transistor decks the top subcircuit `ormsel_core` (spice/ormsel_core.spice) holds the analog blocks, and the logic sits beside it in d_cosim. The core has a separate pin, vdd_div, for the divider counter's supply, so that a simulation can find the operating point before the counter is powered.

## Blocks

| Block | Rail | Design | Power (bench, tt) |
|---|---|---|---|
| bias | vdd | PTAT core with an rsil resistor, start-up injector, standby shutdown. Three vb outputs, each the base voltage of the unit source (one npn13G2 over 1 kohm of rppd, 100 uA at tt) | 1.6 mW (own deck) |
| dco | vcc | Three differential cells, each a switching pair and a cross-coupled latch pair with loads to vcc. 4-bit binary cap_cmim bank on the six ring nodes, switched by lv NMOS with drains held at ground through rhigh. 10-bit tail DAC into the switching pairs. Two follower pairs, one for the divider and one for the driver | 16.1 mW (dco) |
| div_frontend | vcc, vdd | Two divide-by-2 stages of two-level CML master-slave latches (600 uA and 400 uA), followers into resistive taps, four NMOS-pair level converters, transmission-gate 4:1 multiplexer, Muller-element glitch filter | 11.2 mW with bias and counter (divider) |
| div_counter | vdd | One-hot select flip-flops each gated by its own phase, TSPC request on falling F4, TSPC divide-by-4 and div_half, kit cells for the ratio register | included above |
| tdc | vdd | Two Vernier lines of 32 taps, sense-amplifier flip-flops, sign sampler | 1.1 mW (tdc) |
| cml_driver | vcc | AC-coupled input, cascoded predriver, output pair with a 4 mA tail into 99 ohm | 14.5 mW (buffer) |
| logic | vdd | SystemVerilog at 150 MHz: TDC encoder, proportional-integral filter with gear shifting, sequencer, register block | not routed yet |

Supply power of the whole transistor loop at tt is the loop bench's `power_mw` (see the README's results table).

## Frequency plan

The DCO covers its range in sixteen bands, and the fine DAC covers at least 1.25 times the largest band step, so a ratio change moves at most two bands.

| Figure (dco bench, schematic with the front end's estimated wire loads, before it was drawn) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Lowest frequency, band 0 fine 0 (GHz) | 1.795 | 1.465 | 2.205 | 1.503 |
| Highest frequency, band 15 fine 1023 (GHz) | 3.715 | 3.002 | 4.575 | 3.147 |
| Least band overlap (% of a band) | 49.9 | 51.3 | 50.0 | 47.5 |
| Fine range, least over bands (% of f) | 10.8 | 10.8 | 10.8 | 10.6 |
| Largest band step (%) | 5.4 | 5.2 | 5.4 | 5.6 |
| Fine gain spread over the middle 80 % of codes (%) | 7.9 | 13.1 | 7.2 | 8.6 |
| Divider periods at M = 0 not equal to 16 | 0 | 0 | 0 | 0 |

These were made by `signoff sim signoff/ormsel.toml dco --corner CORNER` with the real divider and driver as loads, before the front end was drawn. The README's results table gives the rows of the latest run, which holds the extracted front end. The thinnest margin is at ss_hot, where 2.85 GHz needs band 15. The fine gain spread exceeds the plan's 8 % at ss_hot and ss_cold and is listed as pending.

## Divider

The divider is the phase-switching prescaler with semi-sequential selection of "A Robust Programable Frequency Divider for Fractional Synthesizers" (Gonzalez-Diaz, Espinosa Flores-Verdad, Garcia-Andrade and Maloberti, IEEJ International Workshop on AVLSI, 2010), carried to SG13G2 HBTs. Each move of the selection from phase k to the lagging phase k+1 swallows one DCO cycle, so M moves a div period give N = 16 + M.

What changed from the original design, and why:

| Item | Original (Section 2 and 3 of the paper) | Ormsel |
|---|---|---|
| Process and supply | 0.35 um CMOS at 3.3 V | SG13G2: HBT front end at 2.5 V, MOS counter at 1.2 V |
| Divide-by-2 | Crossed-output CMOS master-slave | Two-level CML master-slave latches, because the input reaches 4.7 GHz during band search |
| Selection logic | Register chain clocked by the multiplexer output, a late selection corrected a cycle later | One transistor-level select flip-flop a phase, clocked by that phase and driving its pass gate in at most four stages; a move request toggled on the falling edge of F4 and taken when it differs from the acknowledge, so a request makes exactly one move |
| Range | 1.49 to 1.64 GHz, N = 64 to 79 | 2.2 to 3.1 GHz for every code, and 1.5 to 4.6 GHz at M = 0 |
| Margins | Worst-case post-layout window (Fig. 7) | Every switch at least 60 ps inside both edges of its window, measured from the window's opening to the new gate turning on and from the old gate turning off to the window's closing |

| Figure (divider bench, every code at 2.2, 2.65 and 3.1 GHz, extracted front end, clean-clone .ci/run of 2026-12-23 at eaf4f4f) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Count errors | 0 | 0 | 0 | 0 |
| Periods checked | 72 | 72 | 72 | 72 |
| Least switch margin (ps) | 145.5 | 100.1 | 109.3 | 73.0 |
| Least switch margin, front end alone (frontend bench, ps) | 145.5 | 100.2 | 109.3 | 72.9 |
| Least switch margin on the schematic before drawing (ps) | 148.6 | 78.4 | 111.6 (old drive) | 65.5 |
| Largest HBT Vce (V) | 1.31 | 1.25 | 1.40 | 1.23 |
| Least latch tail voltage (V) | 0.59 | 0.61 | 0.63 | 0.39 |
| Least Vce of a first-stage tail source (V) | 0.49 | 0.51 | 0.53 | 0.30 |
| Power with bias and counter (mW) | 11.0 | 9.6 | 12.8 | 8.2 |

The counter loads m0 and m1 into its ratio register as div falls, and that register sets the moves of the following div period. A ratio written just after a div rise, as the logic writes it just after a reference edge in lock, therefore first counts in the next div period, and moves the div edge two reference edges after the write. div_sync clears the register, and no div fall comes before the first div edge after the release, so the first whole period after a restart counts 16 whatever the ratio pins hold. The model bench measures both on transistors at every corner (rows ratio_first_period and restart_first_count of signoff/ormsel.toml) and holds the model's divider to them (row divider_timing).

The divider benches drive the front end through the DCO's own follower from a source fitted to the ring's swing, level and 20-80 % edge, which each bench measures at its corner from the DCO at codes near 2.2, 2.65 and 3.1 GHz (0.28 to 0.36 V peak to peak a side, edges of 68 to 100 ps). The schematic row comes from the divider bench with that drive on the schematic as it stood before drawing, with its estimated wire loads (tt in a run of `signoff sim` at eaf4f4f with the old schematic files, ss_hot and ss_cold in the runs made while the drive was built). The ff_cold schematic figure is from the clean-clone run at 68bf030 with the earlier, larger drive, because no schematic run with the new drive was made there.

## Drawn front end

The divider front end is the drawn block: `layout/div_frontend.py` places the kit's PCells and writes the GDS, 292 x 51 um with 174 devices. The signal runs from left to right, from the first CML stage at the DCO side through its followers and the second stage to the level shift, the four converters stacked in the order of the phases and the multiplexer. The four phase wires between the converters and the multiplexer are straight and of one length, and so are the four quadrature wires between the CML part and the level shift. HBT pairs are single devices drawn side by side and mirror-symmetric, MOS pairs and mirrors are interdigitated (ABBA), and the unit sources of each stage's two tails are interleaved. The block passes the kit's KLayout DRC deck with no error and matches its schematic in LVS (Magic and Netgen), and its capacitance-only extraction is what every bench that holds it simulates.

![Drawn divider front end](frontend_layout.png)

| Net (extracted, fF to every other net) | Drawn | Schematic estimate before drawing |
|---|---|---|
| inp, inn | 5.9, 7.0 | 6 |
| c2p, c2n (second stage clock) | 12.8, 14.7 | 10 |
| lip, lin, lqp, lqn (converter inputs) | 12.4 to 14.4, with 4.6 to 4.7 to the opposite tap | 4 |
| ph0 to ph3 | 3.1 each, plus 8 estimated in the counter | 12 |
| sel0 to sel3 | 1.9 to 4.7, plus 10 estimated in the counter | 10 in the counter |

These come from `signoff extract signoff/ormsel.toml div_frontend` on the committed script. The tap lines were first drawn as a full-height bus at three times their estimate, which under-compensated the resistive taps and shortened every phase's high time by about 20 ps. They now span only their own taps, and the speed-up capacitors are 32 fF for the drawn load. The selects that switch together in opposite directions alternate between Metal3 and Metal5. Both are described in `doc/failures.md`.

## TDC

| Figure (tdc bench, schematic) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Span (ps) | 660 | 924 | 500 | 870 |
| Mean step (ps) | 10.5 | 14.7 | 7.9 | 13.8 |
| Largest step (ps) | 11.3 | 15.4 | 9.3 | 14.5 |
| Offset at mid-scale (ps) | -11 | -16 | -3 | -14 |

The count of ones is 32 at zero phase error and rises as the div edge comes later than the reference. The code settles 2.0 to 4.1 ns after the later edge and holds until at least 298 ps past the next reference edge, so the logic's clock insertion delay plus hold time must stay below 298 ps.

## Output clock

| Figure (buffer bench, schematic with the front end's estimated wire loads, before it was drawn) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Duty cycle at 2.40 / 2.85 GHz (%) | 50.0 / 50.0 | 49.9 / 50.0 | 49.9 / 50.0 | 50.0 / 50.1 |
| Single-ended swing (mV) | 415 | 408 | 415 | 353 |

In the 16-sample mismatch run at tt the duty cycle lay between 49.4 and 51.1 %, with a sigma of 0.40 %.

## Operating modes

After reset_n is released, the logic starts the DCO and finds its band by itself. You only need to hold ratio steady and wait for lock.

| State (register 0) | What the logic does | Budget, reference cycles |
|---|---|---|
| START (0) | Bias on, fine code at mid-scale, div_sync. Leaves once a count of div_half shows the DCO running, else goes to NOBAND | 15 |
| SEARCH (3) | M = 0. Binary search over the 16 bands with 48-cycle windows on both edges of div_half, then the nearest band and a fine preset from the residual count | 192 |
| ACQUIRE (4) | Restarts the divider after the search and brings its phase into the TDC span (see Divider restart), measures the drift over 4 open-loop cycles from unsaturated codes, presets the fine code and closes the loop in the high gear | 40 |
| NORMALISE (5) | Measures P, the DCO period in TDC steps (one move added at ratio 0, one left out at ratios 1 to 3), and G, the drift for one fine code, then sets the gains | 32 to 45 |
| TRACK (1) | Normalised gains. The high gear (1.5 Kp, 2.25 Ki) ends after the first 16 codes without a saturated one | 60 |
| NOBAND (6) | The target lies beyond the end bands plus the fine range. no_band is set and lock stays low. Retried every 2 us and on a ratio change | |
| STANDBY (2) | Bias off, every code, gain and state kept | |
| WAKE (7) | 15 cycles of bias wait after standby, then div_sync falls and the phase is brought in (in ACQUIRE) before TRACK in the high gear | 15 |

A ratio change presets the fine code by dN P / G, which moves the DCO by dN x 150 MHz. When that leaves the fine range, or lands within 128 codes of either end, the band moves by one or two and the fine code by the band step. The band step is computed before any move from the bank's relative step for the band and the measured G (register 3), so nothing has to be learned from an earlier relock. The divider keeps its old count until the preset reaches the DCO and then takes the new ratio without a restart, so the phase stays near zero. Because the divider counts a new ratio one period after it loads it, the logic writes the new ratio one reference cycle before the preset fine code. Once the relock has settled, the normaliser measures G again at the new code and the gains are set from it, so the gains in use always come from the code where the loop locks. A ratio changed during standby takes the same preset on exit, and a standby begun before the first lock restarts from START. A standby entered during a relock resumes that relock on wake, with the budget of a ratio change. If the fine integrator stays at either end for 16 cycles, the band moves by one (band walk), and G is measured again at the new code once the loop is quiet, as after a ratio change.

Lock is asserted when the sum of the TDC error magnitudes over the last 16 codes falls below a bound of 75 ps of mean error, with fewer than four saturated codes, and once one full window has run on the gains in use. Both lock bounds are taken from the reference period in TDC steps (register 4), so they do not change with the ratio. Loss of lock is flagged in TRACK when that sum exceeds 200 ps of mean error or four of 16 codes saturate, and it clears when lock rises again. Lock and loss of lock are never high together. Lock falls on the edge at which standby is entered. A relock that does not lock within its budget (450 cycles from a cold start, 150 after a ratio change, 60 after standby, of which 15 cover the bring-in) also raises loss of lock, so that no failure is silent. A lock that rises on the last cycle of a budget is within it, and register 9 then reads the budget. A silent DCO is reported by no_band instead, and each retry from NOBAND starts a fresh budget.

### Divider restart

The logic restarts the divider with div_sync after the band search and on a wake from standby. The divider's first edge after the release comes 0.4 to 0.9 ns plus 4 to 8 DCO cycles after the releasing reference edge, because the front end's divide-by-4 runs free, so the phase starts 1.9 to 4.2 ns late. The first whole period counts 16, which advances the phase by M periods against the ratio's own count. Before the loop closes, the logic brings the phase into the TDC span with single moves of M (one DCO period each). It moves blind by the part of the offset that every corner shares, then sweeps while the TDC reads saturated, judging each code before it is registered. A move reaches the code three reference edges after the cycle that makes it, so the moves of the last two cycles are counted as in flight. On the first code inside the span the sweep makes or takes back moves, so that with those in flight the phase ends within half a period of zero by the P in use. Until the first normalisation has measured P, a sweep that can move one way only judges by 59 steps, the largest P that the normaliser's move target allows (1.6 times the design value), so that its last move cannot carry the phase past the far end of the span, where M could not take it back. If the code has left the span again once every move has reached it, because the phase drifted while the moves were in flight, the sweep is taken again and judges each code only once it holds every move, so that a steady drift cannot keep it cycling over the span. At ratio 0 the divider can only retard and at ratio 3 only advance, so there each move is judged only once it has reached the code.

| Ratio | Direction | M in each cycle from the release | Moves with the first period | Phase left after them (model) | Sweep |
|---|---|---|---|---|---|
| 0 | Retard | 3, 3, 3, then 0, 0 | 6 | 2.2 ns early to 0.16 ns late | One move every third cycle |
| 1 | Advance | 0, 0, 0, 0, then 0, 0 (two sweep moves) | 5 | 0.09 ns early to 2.2 ns late | One move a cycle |
| 2 | Advance | 1, 1, 1, then 1, 1 (two sweep moves) | 5 | 0.07 ns early to 2.1 ns late | One move a cycle |
| 3 | Advance | 1, then 3, 3 | 5 | 0.05 ns early to 2.0 ns late | One move every third cycle |

The phase left after the blind moves is taken from the model's divider (model/plant.py, Counter) over restart delays of 0.3 to 1.0 ns plus 4 to 8 DCO cycles at the ratio's own frequency. The sweep's first judgment comes two cycles after the last blind M, once the code holds every blind move.

Each blind M is held over every cycle that can hold the fall of the divider period that loads it, so each move lands exactly once. A saturated code at the end of a relock or a drift step is swept in the same way from where it lies, without a restart, unless M cannot move that way, in which case the divider is restarted. A relock to a new ratio, a drift step and a band walk keep the divider running. With PRESET_TRACK = 1 the start from reset releases the divider straight into TRACK, because the benches that use it place the reference on the first div edge.

When the phase leaves the TDC span within a cycle of the drift measurement, the drift is bounded from the last code inside the span, or taken as 24 steps if none was read, and the fine code is stepped by that bound. Where M cannot reach the phase (late at ratio 0, early at ratio 3), a phase that leaves the span on the edge after a bring-in is bounded from the bring-in's last code instead of restarting the divider, and a phase that leaves slowly after a measured drift step (under 4 steps a cycle) is closed on, so that the loop pulls it back. A bring-in that ends beyond the far end right after its own move from a code inside the span has shown no drift, and no bound is taken from the saturated codes that follow. If the next measurement finds the drift reversed, the step went past the target, and the fine code is stepped back by half the last step. While the bring-in runs, a saturated code takes its direction from the TDC's sign bit on every edge. Outside the bring-in the direction of the first saturated code is held, so that a cycle slip never reverses a correction. With a fine TDC step, one move of a DCO period can carry the phase across the whole span, and a held direction would then point the drift step the wrong way.

## Registers

reg_data is combinational from reference-domain registers.

| Address | Bits | Contents |
|---|---|---|
| 0 | [2:0] | State (see Operating modes) |
| 0 | [3], [4], [5] | Lock, loss of lock, no band |
| 0 | [7:6] | Ratio in use |
| 0 | [8], [9], [10] | High gear, loop closed, normaliser busy |
| 0 | [11], [12] | Last normalisation failed (P, G and gains kept), locked since the last cold start |
| 1 | [3:0], [15:8] | Band, edge count of the last band-search window |
| 2 | [9:0] | Fine code |
| 3 | [9:0] | Band step up from the band in use, in fine codes, from the bank's relative step and the measured G |
| 4 | [12:0] | Reference period in TDC steps (P times 16 + ratio at the ratio where P was measured) |
| 5 | [15:0] | G in use, TDC steps a reference cycle for one fine code, unsigned Q0.16, measured again after every ratio change and band walk |
| 6 | [7:0], [15:8] | Kp mantissa, Ki mantissa (normal gear) |
| 7 | [6:0], [7], [8] | Count of ones of the last TDC code, its sign, saturated |
| 8 | [15:0] | Signed sum of the error over the last 16 codes |
| 9 | [15:0] | Cycles from the start of the last relock to its lock |
| 10 | [7:0], [11:8], [15:12] | P in TDC steps at the ratio where it was measured, Kp shift, Ki shift |

## Loop

The logic reads the TDC code taken at one reference edge on the next, and the fine code moves just after the edge that follows, so the loop is G C(z) z^-2 / (z - 1) with C(z) = Kp + Ki z / (z - 1), plus the half-cycle hold of the fine code. The normaliser computes Kp = 0.1130 / G and Ki = 0.003403 / G (the parameters KP_NORMALISED = 7406 and KI_NORMALISED = 223 in Q0.16) as 8-bit mantissas with shifts, so the loop gains do not depend on the corner's TDC step or fine gain. The design values P = 37 steps and G = 0.072 are the reset values and come from the built blocks at tt.

| Figure (model bench at tt in the clean-clone .ci/run of 2026-12-26 at e6a3d95, model) | Value | Limit |
|---|---|---|
| Closed-loop -3 dB bandwidth, worst of normalisation errors 0.87 and 1.13 and the scales met (0.97 to 1.04) | 5.85 MHz | 4 to 6 MHz |
| Phase margin, same scales | 58.4 deg | at least 45 |
| High-gear phase margin, same scales | 48.9 deg | at least 45 |
| Integrated jitter, 10 kHz to 75 MHz (estimate) | 4.45 ps | at most 15 |
| Cold start, worst of four ratios and four start phases | 2.36 us | at most 3 |
| Relock after a one-step ratio change, worst | 0.43 us | at most 1 |
| Relock from standby, worst of the four ratios | 300 ns | 300 (stretch) |

The jitter is an estimate from the DCO's simulated impulse sensitivity (charge kicks in one transient against an unkicked run) and device noise from .noise at the cycle's bias points, the TDC quantised in time over a 100 us phase record, the fine DAC's steps and a reference path taken at 1 ps a cycle (not simulated). ngspice devices are silent in transient, so no figure here is the jitter of a noiseless run. `doc/phase_noise.png` shows the phase noise by source. The time rows run the RTL under cocotb and Icarus around the Python plant with the corner's measured parameters. The results table of the README gives every corner.

The loop bench closes the loop twice at each corner. The step run holds the DCO with its bias and driver load as transistors and the RTL preset in tracking in the normal gear, with the P and G that the corner's blocks give. A bench module counts the DCO's own edges as the divider and turns each pair of edges into the code of the corner's transistor TDC, from every tap's threshold and the settling time that the TDC's short sweep measures in the same bench, because the transistor divider and TDC would cost too much over the run's hundred cycles. The band in use is fitted in the same deck from four runs with held codes, two of them across the fine DAC's nearest carry, and once the loop rests a +200 ps step moves the reference edges. The run lasts 80 comparisons after the step at every corner, 1.5 times the slowest settling of the model on the design plant (52.8 cycles at ss_hot in the loop bench of an unfinished clean-clone run at fc22a2c, 51.7 in the run at 0365c8c). The model is then put in the run's state at the step: its band is scaled so that the codes applied before the step give the run's own phase drift, its filter takes the TDC codes that the logic took (it gives back the codes that the run applied), and from the step on it closes on its own plant. Settling is the time after which the error stays within 10 % of the step for at least 8 cycles, the overshoot is compared relative to the simulated one, and the settled error is the mean magnitude of the error over the last 16 comparisons, with the largest magnitude there printed beside it (loop.settled_error_max_ps). The rows that name the settling run come from this run. The whole-loop run holds every analog block as transistors, starts in lock with the first div edge about 88 ps late and runs ten reference cycles. Both runs start the RTL with PRESET_TRACK = 1, which leaves reset as from standby with the measured P and G kept.

The model bench fits the DCO's fine gain and its bend from five codes of band 9 at each corner and runs the logic on that plant. At every lock the logic records the G in use, and the bench takes the scale of the plant's local G over it. Bandwidth, both margins and jitter are judged at the worst of the scales met and of normalisation errors of 0.87 and 1.13. The loop keeps its bandwidth inside 4 to 6 MHz for scales from 0.85 to 1.15 (model/loop.py at the normalised gains), and the logic bench holds every measured G within 10 % of the plant's local G, which leaves 5 % for the gain to change between the code where G is measured and the codes the loop then works at. The bench also measures the divider's restart on transistors at each corner, with the kit flip-flop on div_sync, the extracted front end, the counter and the TDC's input stages, and the plant places its first div edge after every release by that delay plus 4 to 7 whole DCO cycles and a fraction of one, so the time rows include the bring-in. The same run goes on for four div periods with ratio 1 on the pins, and two kit flip-flops clocked from div write ratio 3 just after the second div edge. It counted 16, 17, 19 and 19 DCO cycles in those periods at all four corners in the clean-clone .ci/run of 2026-12-26 at e6a3d95, and the model's divider, run over the same times, must count the same. The logic cases that the bench runs on the corner's plant include a band walk, whose lock adds its scale to the others.

## Known limitations

The routed logic and the fractional mode are not built yet. At ss_hot the fine DAC steps by +1.69 to +1.77 LSB at its carries while the ring oscillates (schematic DCO with the extracted front end, staircases of held codes in the dco bench's deck, made outside the benches), mostly because each unit source that is switched on loads the bias line with its base current. The fine_dnl row, which holds the DAC's vb with an ideal source, does not see it, and neither do the carry steps that the model bench takes from the same DC currents. `make fine-carry` measures the oscillating step at every carry of the two lock bands at one corner, at too high a cost for CI. The step run's model is still fitted on the run it judges. The bandwidth, phase margin and jitter are still judged at the design's normalisation errors of 0.87 and 1.13 whenever those outrank the corner's own scales, and without the TDC's local step near zero. With G at 1.9 times the design value and a 7 ps TDC step, the lock pin can come late, past the cold-start limit in cold starts at ratio 0 (logic cases fast_tdc_corners and normalise_high_drift, listed misses): before G is measured the preset and the drift steps overshoot, and at ratio 0 the bring-in can only retard and judges a move only once it has reached the code, one move every third cycle. At ff_cold and ratio 0 a cold start can raise the lock pin after the 450-cycle limit, although its phase has locked within 3 us, so loss_of_lock is set from the sequencer's time-out at 450 cycles until lock rises and clears it (one restart delay in 80 on the nominal ff_cold plant with one set of plant seeds, 2 of 32 with its bands 0.3 % low; logic case restart_delay_low_bands, listed miss): the band search ends after 295 cycles there, and the normalisation and the 200 ps that its move at ratio 0 leaves take the rest. Relock from standby took up to 320 ns (ff_cold) in the clean-clone .ci/run of 2026-12-26 at e6a3d95, past the 300 ns stretch row, because the bring-in after the wake waits for moves in flight. In standby the unit current sources have their bases at vss and their collectors pulled towards vcc, which puts up to 2.6 V across them at ff_cold, so the core fails the 1.6 V row of Vce in standby. Each of these is a row of `signoff/pending`.
