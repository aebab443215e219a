# Design failures

Each failure met while the design was built, with its cause and the fix that was made.

## Device tables

- **Capacitance columns read zero.** In an AC plot `frequency` is complex, so `imag(i)/(2*pi*frequency)` was complex too, `wrdata` wrote two columns under one name and the reader kept the zero imaginary part. The division now uses `real(frequency)`, and `spicerun.read_table` refuses a table that names a vector twice.
- **`{param}` in a control section.** `dc vg 0 {vdd} 0.01` inside `.control` gave "Bad syntax", because control commands do not expand parameter expressions. The table script writes the corner's numbers into the deck.
- **Unequal TDC inverter edges.** With a 1:2 NMOS to PMOS width, the fall delay was 11 % above the rise delay at FO1. A 1.6 um PMOS keeps the two within 6 % from FO1 to FO1 plus 8 fF at tt.

## Logic and co-simulation

- **Wide d_cosim port lost bits.** A single 71-bit input lost bits above 31, because the ivlng and Verilator shims keep one 32-bit word a port. The wrapper takes three words of at most 30 bits and joins them.
- **Unknown levels counted as edges.** START ended after 9 reference edges instead of 17. adc_bridge passes a level between in_low and in_high as unknown, and the logic saw 0 to x and x to 1 as two rising edges. Every adc_bridge now has in_low = in_high = vdd/2.
- **d_cosim delay.** d_cosim has its own delay parameter, 1 ns by default. The decks set 10 ps.
- **Missing vvp file.** ngspice hangs with no error when the compiled logic is missing, so every run checks the file first.
- **Logic never reset.** With reset_n high from time zero the outputs stayed unknown. Benches pulse reset_n low at the start.
- **Testbench delays dropped.** Testbenches without a timescale turned `#0.1` into zero. Each has a timescale.
- **Three cycles of loop latency.** A sample register after the TDC made the loop delay three reference cycles, which left at most 43 degrees of margin at 13 % gain error. The register was removed, so the code taken at one edge moves the fine code after the next.
- **Loop filter path too long.** The filter path missed the slow corner by 2.0 ns. Moving the sticky saturation into the encoder, finding the span ends with their own reduction tree and trimming widths brought it to -0.62 ns with the default adder map.

- **Held saturation kept the divider hold's direction.** Full-scale codes read while div_sync held the divider set the held direction to late, so ACQUIRE moved the phase the wrong way. The held direction is cleared on every preset and while codes are not yet valid.
- **Drift pair lost to phase ordering.** The drift measurement skipped the first two codes after the restart, so a large drift left no unsaturated pair. It starts at the first valid code.
- **Phase far out at closing.** The open-loop drift measurement left the phase about 100 steps out. The divider is restarted after the drift preset, and if no pair is readable the fine code is stepped by a lower bound on the drift and the measurement repeated.
- **Relock timer stopped at once.** The timer stopped on the stale lock flag one cycle after a ratio change, so register 9 read 0 and the ratio time-out could never fire. It stops on the rising edge of lock.
- **Band search missed commands.** A search interrupted by standby kept running and ignored START's check, which delayed START by about 100 cycles. Every command restarts the search, and standby aborts it.
- **Lock flag toggled under saturation.** A window below the bound but with four saturated codes asserted lock again. Lock also needs fewer than four saturated codes.
- **Filter path too long.** The gains are aligned and summed three registers ahead of their use, each sum is one carry-save tree and a prefix adder, and the serial gain division and the band-search total have registered stages. A Yosys and OpenSTA estimate on the slow library without wires gives -1.84 ns against -3.54 ns for the old filter by the same method; the routed flow has not been run.
- **Loss of lock after a late DCO.** A DCO silent for 10 us ran the 450-cycle cold-start budget out in NOBAND, and the loss-of-lock flag stayed set after the DCO started and the loop locked. The no-band flag already reports that case, so NOBAND stops the relock timer and each retry starts a fresh budget.
- **Ratio counted a period late.** The counter loads the ratio as div falls and counts it in the next period, and div_sync clears it, so the first period after a restart counts 16. The plant took the ratio in the same period, and the logic was timed to the plant: on the counter's timing the normaliser read the jump one cycle early and refused the result in every cold start of the logic bench (P 37 and G 0.0720 kept, 22 of 29 cases failed at 81534ec with the plant corrected, the listed miss included). The plant's divider now follows the counter, the model bench holds it to a transistor run, and the logic reads the jump one cycle later, writes a new ratio one cycle before its preset, lays out the blind moves for a first period of 16 and counts two moves in flight in the sweep. Tries that did not stay: judging one-way sweeps every second cycle with one move in flight left 5 cases failing (overshoot past the span), and a check after the last move that moved again on any code past half a period cycled over the span on a drift of a quarter period a cycle (ss_cold, cold start at ratio 2 past 450 cycles). The kept design judges one-way sweeps every third cycle and sweeps again, judging only settled codes, when the phase has left the span. Cold starts at ratio 0 on a plant with G at 1.9 times the design value and a 7 ps TDC step, and one unit-testbench cold start, still miss the 450-cycle budget and are listed misses.
- **Time-out beside a lock.** A lock that rose on the edge at which a relock's budget ran out left lock and loss of lock both high, because the time-out was set on that edge and raised loss of lock on the next, and register 9 kept 0. The lock detector now passes its rising lock to the sequencer, which raises no time-out on that edge and times the relock on the next (logic case lock_at_budget_end, register 9 reads 150).
- **Ratio-0 sweep past the far end before P was measured.** Until the first normalisation the bring-in judged half a period by the reset P of 37 steps, while P is 55 steps at ratio 0 at ff_cold. A sweep that can only retard moved again from a code of -20 steps (-151 ps) and put the phase past the far end of the span, where M cannot take it back. In the failing starts of the logic case restart_delay_low_bands at 0812956 the divider was then restarted twice into the same overshoot before the fine code was stepped by the 24-step bound taken from a saturated code, about 40 cycles late; on a DCO that is nearly on frequency that bound is a drift that is not there. Until P is measured a one-way sweep now judges by 59 steps, the largest P that the normaliser's move target allows, so none of its moves can leave the span. A bring-in that still ends past the far end right after its own move from a code inside the span is flagged, and no drift bound is taken from the saturated codes after it. Where M cannot reach the phase, a phase that leaves the span on the edge after a bring-in has its drift bounded from the bring-in's last code instead of a divider restart, and one that leaves slowly after a measured drift step (under 4 steps a cycle) is closed on. The logic case restart_delay_low_bands (ff_cold plant with its bands 0.3 % low, 32 restart delays at ratio 0) missed 3 starts at 0812956, 2 of them with the overshoot; it now misses 2, neither with an overshoot, and stays a listed miss (next entry). Cold starts over 32 restart delays at ratio 0 on the nominal ff_cold plant (restart_delay_starts), and over 16 at ratios 1 to 3 at ff_cold and every ratio at ss_hot (scratch scan, not kept), all locked within the budget. Tries that did not stay, each from 0812956 with the logic cases run through benches/logicsim.run from a scratch script: the 59-step judgment and the overshoot flag alone missed 35 of 240 cold starts at ratio 0 on the model bench's ff_cold plant with its bands scaled by 0.997 to 1.002 (52 at 0812956), and 1 of 80 restart delays on the logic bench's ff_cold plant, which passed at 0812956; adding the bound from the bring-in's last code brought the 240 to 25 and left the 1 of 80; judging by a bound of 64 steps, so that no move is made from a code inside the span before P is measured, missed the same 1 of 80. The kept design adds the close after a slow measured drift step: that start then locks its true phase after 366 cycles, but its normalisation takes 57 cycles and the lock pin still comes after 450 (next entry); with another set of plant seeds all 80 restart delays lock, the last lock pin at 449 cycles. In the fast_tdc_corners listed miss the run of cold starts at ratio 0 on the ss_hot-like plant, which had passed at 0812956 with its lock pin at 447 cycles, now misses: the sweep no longer moves from code 3, and the measured drift step that follows uses the design G against 1.9 times it, reverses the drift, and the retard-only sweep cannot catch the phase.
- **Lock pin late at ratio 0 on shifted ff_cold bands (open).** On the logic bench's ff_cold plant with its bands scaled by 0.998, 1.001 or 1.002, 25 of 96 cold starts at ratio 0 still raise the lock pin after the 450-cycle limit (none at 0.997, 0.999 or 1.0; 48 of 192 at 0812956 over the six scales; scratch scan over 4 to 8 restart cycles, not kept). The band search ends after about 295 cycles there; acquisition takes 50 to 110, the normalisation 30 to 57, and its move at ratio 0 leaves the phase about 200 ps late for the loop to pull back before the lock window fills. On the nominal bands one start of 80 misses in the same way (entry above). Three attempts are recorded in the entry above. A faster approach in the normalisation or a band search that needs fewer than five windows at band 0 would give the margin; neither is built.
- **Late lock pin given for shifted bands only.** The datasheet's known limitations and the pending row gave the late lock pin at ratio 0 only for the ff_cold plant with its bands 0.3 % low, so they read as if the ff_cold corner itself raised the pin within 450 cycles. One restart delay in 80 on the nominal ff_cold plant misses too (entry above), and in such a start the sequencer's time-out at 450 cycles sets loss_of_lock until lock rises and clears it. Both documents now name the corner and the ratio.
- **Gains of the model and the logic apart.** The logic's defaults (Kp G 7340, Ki G 216 in Q0.16) differed from the model's (7406, 223). Both use 7406 and 223.
- **Lock pin ahead of the true phase.** At ss_hot and ss_cold the lock pin rose while the true mean error was still above 100 ps, because the TDC's offset (up to 16 ps) and half-step rounding made the codes read low. Lock is judged at 75 ps of code error.
- **Lock while the integrator was pinned.** After a ratio change the fine code sat at 1023 when lock rose, and the band walk that followed threw the phase out by 450 ps. Lock is withheld while the integrator sits at either end.
- **Normalisation failed at ff_cold.** At ff_cold P is 55 steps at ratio 0 and 52 at ratio 1, while the move that measures P was made at a threshold worked out from the design P of 37, so the jump ended at or beyond the end of the TDC span, the result was flagged, and P and G kept their reset values. G was only about 1.17 times its design value there. The approach now has a step of its own, sized from the first drift window, and the move is made 25 steps out whatever P is. A jump that ends past the span is read again on up to three later edges, and a drift window that saturates at its turn uses its four cycles nearest zero.
- **Logic harness lost a clock edge.** The plant's jittered reference let a div_half edge fall after the logic's next clock edge, so the logic clocked twice in one plant cycle, and one normalisation at ff_cold read G 25 % low. The harness holds each edge before the next clock edge.

- **Band step not learned before use.** On the fast-TDC plant a change from ratio 0 to 1 stayed in its band, so the learned band step kept its design value of 512 codes, and a change from 1 to 3 then subtracted 512 twice against a real step of about 300 codes. Band 9 was preset about 6 % slow, every drift code saturated and the loop did not relock in 214 cycles. The band step is now computed before any move from the bank's relative step for the band (DESIGN_BAND_RISE and DESIGN_BAND_RISE_SLOPE) and the codes for one reference period, which come from the measured G. Nothing is learned from moves.
- **Preset at the end of the fine range.** On the slow TDC a change from 1 to 0 preset fine code 22 on band 8, where the target lay below code 0, so lock rose while the phase drifted and a band walk followed. A preset within 128 codes of either end now moves to the next band, in the direction already moved.
- **Slip in a multi-step change.** m took the new ratio about 5 cycles before the preset reached the DCO, so a change from 3 to 0 ran the phase by three DCO periods a cycle and slipped a cycle. m keeps the old count until the preset lands.
- **Overshoot of a fast DCO's cold start.** Before the first normalisation the drift step used the design G, so a DCO with 1.9 times that gain was stepped past its target twice and then crawled for 70 cycles. The step is halved until G has been measured.
- **Standby inside a relock.** Standby entered 14 cycles into a relock from 0 to 1 woke into tracking on the unfinished codes with the 45-cycle standby budget. The relock took 80 cycles, loss of lock rose and stayed high beside lock for about 430 cycles. A wake now resumes the unfinished relock with its own budget of 15 + 150 cycles, and loss of lock clears when lock rises.
- **Lock high after the DCO stopped.** Lock fell one cycle after standby stopped the DCO, because lock detection ran until the loop opened. Entering standby restarts the lock detector on the same edge.
- **Lock judged on the old gains.** Lock could rise while the gain dividers were still working on a new G. Lock now waits for one 16-cycle window on the new gains, which adds about 34 cycles to a cold start (2.27 us worst on the design plant against 1.83 us before).
- **Lock bounds from the cold-start ratio.** The lock and loss-of-lock bounds were 0.18 P N and 0.48 P N with P measured at the cold-start ratio, so after a change from 0 to 3 lock was judged at 89 ps instead of 75 ps, and at ss_hot the model's lock flag rose at a true mean error of 89.7 ps. The normaliser keeps the reference period in TDC steps, which does not depend on the ratio, and both bounds come from it (register 4).
- **G from a distant code.** G was measured once at the cold-start code and used after ratio changes up to 560 codes away, where the fine gain differs by up to 13 %. It is measured again after every ratio relock, from the code where the loop settles, and the case normalisation_scale (bend -0.22) finds the G in use within 2 % of the plant's local G at every lock. G is not yet measured again after a band walk.
- **Restart offset.** Every restart assumed that the divider's first edge came within half a DCO cycle of the reference edge, while on transistors it comes 2.4 to 3.0 ns late. The divider now keeps running through ratio changes, drift steps and band walks, and after the restarts that remain (after the band search, on a wake, and at ratio 0 or 3 where a drift step cannot be swept from where it lies) a bring-in block moves M blind by the part of the offset that every corner shares and then sweeps one DCO cycle at a time while the TDC reads saturated.
- **Lost moves.** A move held for one reference cycle in which no divider period took M was lost, so the sweep never ended. Each blind M is held over every cycle that can hold the middle of the divider period that takes it, and sweep moves are made only near the span, where each cycle holds exactly one.
- **Stale blind index.** The first blind M came from the previous bring-in's index, so ratio 3 advanced 4 periods instead of 5 and random_sequence missed its lock pin. The index is 0 while the block is idle.
- **Wake time-out.** The 45-cycle standby time-out raised loss of lock at cycle 49 on wakes at ratio 0. Wakes get 15 more cycles for the bring-in.
- **Sweep carried over the span.** With a large drift a sweep skipped the span and went round the period, and random_sequence failed on an ss_hot plant. A saturated code on the far side after one on the near side ends the sweep.
- **G after a band walk.** G was not measured again after a walk, where with a bend of -0.22 the G from before it was 7.7 % off. A walk now starts the same drift-only normalisation as a ratio change, and the case band_move_scale finds the G in use 1.3 % from the plant's local G.
- **Held saturation direction across a bring-in move.** The TDC encoder keeps the direction of the first saturated code, so that a cycle slip never reverses a correction. With a 7 ps step, one bring-in move of a DCO period plus the drift carried the phase across the whole span, from early to late, and the held direction sent the drift step the wrong way (fine code 341 to 174), so ACQUIRE never locked. The held direction is cleared while the bring-in runs.
- **Drift-bound steps looping.** With a saturated first code the drift bound of 24 steps was about twice the true drift on a 7 ps step, and after it overshot the next bound step returned to the starting code (617, 418, 616). When the next bound has the opposite sign, the fine code steps back by half the last bound step.
- **Lock pin late under a large drift (open).** With G at 1.9 times the design value and a 7 ps TDC step on plants like ff_cold, the true phase locks in ACQUIRE, but the pin then waits for a quiet window, the normaliser, the gain dividers and one window on the new gains, about 80 cycles in all. One cold start of fast_tdc_corners passes the 450-cycle limit and one wake after a ratio change in standby passes its 167 cycles. The case stays in the logic bench as a listed miss. Dividers that take four bits a cycle would save 8 cycles and need a timing check at 150 MHz.

## TDC

- **Every code read 0.** The sense-amplifier flip-flop took the data as arrived only 55 to 120 ps after its clock. The divider input is delayed by two stages and the reference by a trim, which cancel that decision offset.
- **Early line's step moved with the error.** With the flip-flop inputs wired straight to the chain, a flip-flop that had fired loaded the chain more and slowed it by about 9 ps a stage. Each sampler input has its own local buffer.
- **Unequal line steps (26 ps against -1 ps).** The flip-flop's clock input loads about three times as much as its data input. Clock and data now have identical buffer inputs.
- **Stage delays rippled by 3 ps.** This was integration error at a 30 ps maximum time step, not the circuit. The bench uses a 10 ps maximum step.
- **Middle bin of 17.8 ps beside 10 ps bins.** The first stage was driven by the slow edge of the loaded input node. The input stage is of double strength, with half trims on the first cells.
- **Half-level output at ss_cold.** When the data turned round during a decision, one regenerative source node floated and q43 sat at 0.615 V for over 1 ns. An always-on 0.3 um NMOS joins the two source nodes.
- **Middle bin of 20.3 ps at ss_hot.** Trimming the tap node changed only the slow chain's edge at the sampler, so the two lines' decision offsets differed by up to 7 ps. Only the inner node is trimmed now, and the offsets agree within 2 ps.
- **Sweep out of budget.** A fixed-step sweep cost 13 s a reference cycle. The bench takes each threshold from the tap skews plus one fitted offset for each line.
- **Modelled span.** Thresholds beyond plus or minus 201.5 ps came from the tap skews and one fitted offset for each line, so the decisions observed proved only about 403 ps at ff_cold. The span is taken from cycles aimed at each end that read inside it (463 ps at ff_cold).
- **Failed measure read 0 mW.** The TDC power came from an AVG measure that keeps its old value when it fails. The power is integrated in Python over one whole reference cycle, and a missing window fails the bench.
- **Moved divider edge without breakpoints.** A pulse altered in a paused run got no breakpoints, so its 50 ps ramp was stepped over and the error read 13 ps off. Each cycle is a run of its own, altered before it starts.
- **No operating point at the slow corners.** Source stepping fails on the slow models, so the ss corners use gmin stepping, and the others fall back on it.
- **Decision time at ss_hot.** An output still moved 0.3 ns after both edges reached its tap. Taps count as decided 0.9 ns after.
- **Taps next to mid-scale placed from far cycles (open).** Once the model bench took the TDC's gain near zero (the mean width of codes -1, 0 and +1 against the mean step), the bandwidth read 6.38 MHz at ff_cold, because codes -1 to +1 came out 6.61 ps wide against a 7.58 ps mean step. Single cycles bisected onto bits 30 to 33 found those codes 8.03 ps wide at ff_cold and 10.80 ps at tt (mean steps 7.58 and 10.23 ps), so the circuit was right and the sweep was wrong: the short sweep placed those four thresholds from skews interpolated between cycles near +100 ps and the span ends, up to 6 ps off. A sweep that aims two rounds of early-read cycles at the modelled thresholds of bits 30 to 33 and refits after each, gave a gain near zero of 0.881, 0.983 and 1.021 at tt, ss_hot and ff_cold in the tdc bench against 0.947 and 0.943 bisected at tt and ff_cold. The first taps' skews scatter by 1 to 2 ps from cycle to cycle, so more rounds do not converge, and the placement stayed within about 1 to 2 ps of the bisection. The added cycles cost about 3 CPU-minutes a sweep (254 CPU-seconds for the tdc bench at tt on an idle machine, against 72 before). In the clean-clone run at 6fe9ca5 the new thresholds moved the loop bench's step run at tt to a settling disagreement of 22.4 % (run 66.4 cycles, model 51.6, settled error 25.1 ps against a 20 ps band), so the aimed cycles were taken back with the loop scales below and were not landed.

## Bias and output driver

- **Current spread of a vcc-fed reference.** A resistor from vcc into a diode gave -18 to +16 % of current over the corners. A PTAT core with an rsil resistor replaced it.
- **Bias stress in standby.** Once standby grounds the vb lines, any single device between vcc and vb exceeds its rating. The bias runs from vdd, and the unit source's emitter drop was cut to 0.1 V for headroom.
- **Start-up stuck at zero.** An NMOS sensing the core turned the injector off at 0.5 V, before the core's HBT conducted, so the core stayed in a leakage-held zero state. The sense is a PMOS copy of the core current.
- **Start-up stuck at ss_cold.** Injecting into the wrong core node made a PMOS diode over an HBT diode that carries only nA at 1.14 V. The injector pulls the other node to vss.
- **Output mirror length.** L = 0.5 um lost 8 % of current at ss_cold, and L = 2 um restarted too slowly. L = 1 um is used.
- **Slow restart after standby.** Restart took 167 ns at ss_hot, because the sense node floated high in standby. It is pulled low in standby and the injector is stronger, so restart takes 47 to 78 ns.
- **Operating point with `.ic` on the ring.** Initial conditions on the ring nodes made the transient operating point fail in the HBT self-heating limiter. The buffer bench sets none, and the ring starts from its own asymmetry within about 1 ns.
- **Too few edges in a scan segment.** 1.5 ns segments held fewer than three rising edges at band 0. Segments are 2.5 ns after 0.8 ns of settling.
- **Figures not read.** Names printed as `buffer.duty_pct` were not taken by signoff, which wants the bare name after the bench's own.
- **Duty spread from the predriver.** Single predriver devices gave a duty sigma of 1.05 % (worst 47.5 %), partly because the pair ran below its knee current. Each side of the predriver is four Nx = 2 devices and each side of the output pair four Nx = 1 devices, which cut the driver's own sigma to 0.11 %.
- **DCO follower offset.** The follower offset alone moved one mismatch sample to 47.6 %. AC coupling at the driver input removes it (49.6 % in that sample).
- **Search time step.** 5 ps gave only 41 points a period at 4.85 GHz. The search uses 4 ps.

## DCO

- **Band code polarity.** An NMOS switch closing on a high bit made the frequency fall as the band code rose. Kit inverters close each switch on a low bit.
- **Stale copies of the unit source.** The unit source moved from 2 kohm and 0.2 V to 1 kohm and 0.1 V, and the merged sources kept the old resistor, so their currents halved. Merged sources follow the rule written in the bias file.
- **Tail source Vce.** With 0.1 V across the unit's emitter resistor, the tail sources sat near 1.5 V Vce at tt and above it at high vcc. Series resistors of 0.3 to 0.4 V in the tails and 0.2 V in the follower sources keep them below the rating.
- **Fine range too wide and curved.** The first DAC (0.39 mA a stage) gave about 20 % of range. Halving it to 0.19 mA gave 10.6 to 12.8 %.
- **rhigh DAC bits 12 % weak.** Their lengths were trimmed from a DC sweep at tt.
- **Top band too high.** The first bank reached 4.12 GHz at tt, about 5.2 GHz at ff_cold, more than the divider needs to follow. New bank and fixed capacitors put the top band at 3.71 GHz.
- **Operating point with a kick.** `.ic` on any ring node made the operating point fail. A 1 mA current kick on divp, released at 100 ps, starts the ring.
- **Ideal link tail.** An ideal 2 mA source on the link load's tail gave a NaN operating point. A 680 ohm rppd serves in the bench.
- **Operating point of the whole bench.** With the divider blocks loaded, the operating point can fail in NaN. It is solved in a run of its own with a sequence of aids, and the transient starts from its node sets.
- **Divider never ran.** With sync low from time zero the one-hot select started all zero. The bench pulses sync at start-up.
- **Boundary miscounts.** Counting on one DCO edge falsely flagged periods of 17, 15 and 17 when a div edge landed within a few ps of a DCO edge. A period is counted on both edges and is wrong only if both counts miss.
- **Vce table of 215 MB.** Saving every HBT node over the whole run was too large. Vce comes from a short run at the four corner codes.
- **Fine DAC step at each carry in the oscillating ring (open).** The fine_dnl row measures the DAC's current with vb held by an ideal source, and reads 0.013 LSB at ss_hot. In the oscillating DCO the frequency steps by 1.3 to 3.4 LSB more than one code at every carry of 128 codes at ss_hot, largest at 128 (bands 11 and 15, dco deck with the carry states added, 30 periods of settling and a 20-period window a state, about 30 CPU-minutes a band, not kept). Three causes were weighed, in runs made outside the benches. Holding the sink quiet removed only about 15 % of the step. DC operating points with the real bias cell show vb_dco rising 0.48 mV at each carry, because six fewer units a DAC are on and each loads the bias line's 1 kohm with its base current (beta 266 at 20 uA at ss_hot, 779 at tt), and every source in the ring, the fixed tails included, follows vb. A held-code transient of the bias and DCO gives 1.84 LSB at carry 128 from that alone. The first mend steered each unit's collector current between the DAC's output and vdd through cascoded NMOS pairs, so every unit conducts at every code: vb_dco then held within 0.002 mV and the DC carry step fell from 6.3, 19.5, 1.6 and 6.0 LSB of tail current to -0.37, -0.38, -0.37 and -0.27 at tt, ss_hot, ff_cold and ss_cold, but the oscillating step became -4.8 to -6.5 LSB at tt and ss_hot, a dynamic step that DC does not show. The second mend also fed the groups into the tail, which gave 0.06 LSB at DC at every corner and 1.25 LSB oscillating at ss_hot, and sped the ring up by 5 to 9 %, past the dco bench's band plan (range_low failed at tt and ff_cold). Neither mend is kept. The measurement itself is not yet fit for a row: a code reached from below read 0.15 to 0.25 LSB low after 50 periods and was still creeping, so every state depends on its history, and the cost is about ten times what a corner can pay. Row fine_carry stays pending.
- **Carry step measured again, and a third mend (open).** A staircase of held codes in the dco bench's own ss_hot deck, with the bias cell, the extracted front end, the counter and the driver's link load, gave 30 ns to the first code and 25 ns to each later one before a 15 ns window, after which the frequency moves by about 0.03 LSB. A repeated code read the same within 0.001 to 0.014 LSB (once 0.11 LSB), at 206 to 241 CPU-seconds a code on a loaded machine. The carry DNL at ss_hot was +1.70, +1.72 and +1.77 LSB at carry 128 of bands 11, 13 and 15 and +1.69 LSB at carry 512 of band 13. vb_dco rises 0.50 mV at carry 128, worth about +1.9 LSB, and the groups' current through the 300 ohm between tail and sink lowers the sink by 6.5 to 7.9 mV, which the fixed Nx=8 source's output conductance of 7.7 uA/V turns into about -0.3 LSB. What is left is small. The third mend gave every unit a twin of the same HBT, resistor and switch with its collector on vdd, switched by the inverted bit, so that the base current into vb never changes. The carry DNL fell to -0.27 LSB at ss_hot (carry 128 of band 13, carry 512 of band 15) and to -0.15 and -0.12 LSB at tt (carries 128 and 512 of band 8), with vb within 0.016 mV across the codes and the band plan unchanged within 0.05 %. The dco bench met every row at tt and ff_cold, but fine_dnl read 20.47 LSB at ss_hot, from one code (543) whose DC point came out 3.2 uA low after gmin stepping, most likely a false operating point of the floating emitters of the switched-off units and twins. The twins were not kept. Keeping every emitter node defined while its switch is off is the next step, and the measurement above is the candidate for fine_carry once its cost fits. A fourth version, not landed, gives both legs of every unit a keeper (an always-on 0.15/8 um NMOS from the switched emitter leg to vss). The DC DNL deck then solves at every code, and the dco bench met every printed row at tt, ss_hot and ss_cold (fine_dnl 0.064, 0.014 and 0.032 LSB, fine gain spread 6.8, 6.1 and 6.8 %, least fine range 8.99, 9.22 and 8.65 %, signoff sim dco runs). In the staircase at ss_hot, carry 128 of band 13 read -0.37 LSB, with single steps of 1.00 and 1.01 LSB beside it and the carry code repeated within 0.002 LSB (1,681 CPU-seconds for the run). It was not run at the other carries and corners, nor through the loop, model, buffer and divider benches, so it is not landed.
- **Twin DAC through the other benches (open).** The fourth version (not landed) was run further. The dco bench met every row at all four corners (fine_dnl 0.064, 0.014, 0.126 and 0.032 LSB at tt, ss_hot, ff_cold and ss_cold), the loop bench met every row at tt (settled error 11.8 ps, settling and overshoot 4.9 and 5.8 % from the model, power 43.8 mW) and the model bench every row at tt (signoff sim runs). The carry sweep of `make fine-carry` (below) read all but one of the 56 carries negative, from +0.03 to -0.56 LSB, largest at carry 512 in each band: -0.558 LSB in band 15 at ss_hot, -0.386 in band 10 at tt, -0.300 in band 5 at ff_cold and -0.394 in band 14 at ss_cold, so the groups now fall short of the ladder while the ring oscillates and row fine_carry is still missed at ss_hot. The step grows with the number of units that change at the carry, which points at the units' switched emitter legs rather than the bias line. The model bench at ss_hot then failed twice. Its noise operating point at the second input level no longer solved from the bias guess alone (timestep too small in the bias cell), and now starts again from the node sets of the level before, which solved it. The logic case cold_start_ratio0 then failed on the corner's plant: at the first start phase the normaliser left P and G at their reset values (P reads 37 against the plant's 28.7 steps), although the loop locked. The same case failed the same way without the model's carry steps, so the plant of the twin DAC at ss_hot, not the carries, trips it. The case's record shows why: its G is 0.60 of the design value, so the approach that carries the phase to the move target did not reach it, the move came at the normaliser's last cycle without crossing and the result was refused (normalise_failed set), and the sequencer, which takes no input from normalise_failed, went on to track and lock with the reset P and G. The twin DAC is not landed, and both logic faults are listed (pending row normaliser_reset_gains).
- **Carry sweep as a make target.** `make fine-carry CORNER=c` runs the dco bench at one corner and then `benches/dco_carry.py`, which takes the lock bands of 2.40 and 2.85 GHz from its tuning curve and runs one staircase transient a band in the dco bench's deck (code 0, both codes of every carry, the top code; 20 ns to the first code, 12 ns to each later one, a 32-period window). It costs 2,400 to 3,500 CPU-seconds a band on a loaded machine, about 260 to 380 CPU-minutes for all four corners, so it is not a CI bench and row fine_carry takes no figure from it. The twin DAC's tables were not landed.

## Divider

- **Level converter dead at the slow corners.** The self-biased complementary converter gave no output at ss_cold and 39 to 44 % duty at ss_hot, because Vtn plus |Vtp| and headroom do not fit in 1.14 V. An NMOS pair with a mirror load and a resistor-referenced tail replaced it, fed from a tap at 0.57 of the follower level, with a low-threshold first inverter that keeps the duty at or above 50 %.
- **Select path too slow.** The new gate turned on at 191 ps and the old one off at 239 ps at tt, because the phase edges took 100 ps and the stack and drivers were weak. Wider phase drivers, a 4 um stack, a 5 um clear PMOS and a stronger select driver fixed it.
- **Move outside its window at ss_hot, 3.1 GHz.** The margin was -98 ps, because the glitch filter took 630 ps over six small stages and the kit flip-flop for the request took 415 ps. The filter is a two-inverter delay line and a Muller element, and the request is a TSPC stage.
- **M never loaded at ss_hot.** The ratio register's load multiplexer settled 11 ps before its clock. The register is clocked by the falling edge of div with D = m directly, and the move enable is a TSPC stage on the rising edge of F4.
- **No operating point with the whole counter.** Latches with keepers and floating TSPC nodes stopped the solver. Benches bring the counter's supply up from 0 V over the first nanosecond with sync high.
- **Bias off for 24 ns.** A bench that ramped all of vdd held the bias (now fed from vdd) off. Bias and front end start at full supply, and only the counter and logic supplies ramp.
- **Follower sources at 1.65 V Vce at ff_cold.** The unit source's emitter drop had been cut to 0.1 V. 600 ohm in series on each side brings them to 1.40 V.
- **Feedback from dynamic nodes.** The Johnson feedback and the div_half toggle were fed from dynamic TSPC nodes, a hazard seen in the netlist. They are fed through static inverters.
- **Last move without a window.** The bench stopped on a move after the last div edge, whose window had no closing edge. Such moves are not judged.
- **Fine gain step at code 512 at ss_hot.** The most significant DAC bit is a unit source with 0.1 V across its emitter resistor, while the lower bits carry a Vbe difference, so when vb_dco sagged to 0.80 V under load the top bit fell by more than the rest. A rebuild with equal emitter drops brought the DAC's static spread under 0.7 %, but it did not lower the DCO's fine gain spread (see next), so the original DAC was kept and the spread is listed as pending.
- **A linear DAC did not give a linear fine gain.** With a DAC linear to 0.1 %, the fine gain still spread 8.4 % at tt, because the ring's frequency bends with tail current by about 12 % across the middle 80 % of the codes. Small bits with MOhm rppd resistors also settled slowly after a code step (their resistor capacitance charged at 0.2 uA). The cure lies in the cell's current ratio or a narrower fine range.
- **Oversized divider clock.** The divider bench drove 0.78 V peak to peak a side with 35 % edges, 2.2 to 2.8 times the 0.28 to 0.36 V that the DCO's follower gives and far steeper, and that clock set the divider's largest Vce (1.42 to 1.54 V on the first latch's clock pair). The front end is now driven through the DCO's own follower from the ring's swing, level and edge measured at each corner, and the largest Vce is 1.23 V at ss_cold and 1.25 V at ss_hot on the schematic.
- **Drive window too short.** The first drive measurement wanted two whole periods in a 1.2 ns probe window, which holds only one at 2.1 GHz, so it failed at ss_hot. It needs one whole period.

## Drawn divider front end

- **Tap nodes three times their estimate.** On the first extracted netlist the new gate turned on only 52.2 ps before its window closed at 3.1 GHz and ss_hot (78.3 ps on the schematic), and 47 to 51 ps less than the schematic at 2.2 and 2.65 GHz as well. The level-shift taps carried 17 to 22 fF of wire against the 4 fF estimate, because every tap line ran the full height of the converters as a bus. The speed-up capacitors had been sized for 11 fF of tap load, so they under-compensated the dividers and each phase was high for about 20 ps less. Each tap line now spans only its feed and its two taps (12 to 14 fF, 4.7 fF of it to the opposite tap), and the capacitors are 4.6 um squares (32 fF) for the drawn load of about 24 fF. The phases' high time at 2.65 GHz came back to within 5 ps of the schematic's, and the 3.1 GHz distance to 69.0 ps.
- **Selects coupled to their neighbours.** The move into phase 1 turned the new gate on 27 ps later than on the schematic, the move into phase 2 16 ps later, and the move into phase 3 only 3 ps later. The selects ran up the multiplexer as neighbouring Metal3 tracks and down to the block's edge as four parallel Metal2 runs, so each select that rose had the one that fell beside it, with 1.4 to 3.1 fF between them. Neighbouring tracks now alternate between Metal3 and Metal5, and the selects are labelled where they enter the multiplexer, which leaves at most 0.5 fF between any two.
- **Phase wires lost their far end.** The schematic's 12 fF on each phase covered the wire to the multiplexer and to the counter's select flip-flops. The drawn block holds only the first (3.1 fF), so the counter, which stays a schematic, now carries 8 fF of estimated wire on each phase input.
- **Rule and extraction slips while drawing.** pSD closer than 0.31 um between neighbouring devices (a follower's resistors against the HBT, the converter's mirror against its inverter, the multiplexer's keeper against its driver) was mended by merging or moving the implants. The deck grows nBuLay under every well wider than 3 um and each ntap1 draws its own, which left notches (NBL.a, NBL.b), so each well gets one drawn nBuLay rectangle. Via pads of 0.31 um on Metal2 to Metal5 are under the 0.144 um2 minimum area and are drawn 0.4 um wide. A part cell named like the test wrapper's top cell was renamed on writing and lost its port labels.

## Closed loop

- **d_cosim dropped input bits.** A 71-bit input read zeros above bit 33, because the Icarus shim keeps each port in one 32-bit word. The wrapper's input is three words.
- **Second Icarus instance in one run.** ngspice stopped with "VVP simulation has already run" and then crashed, because one process can hold only one Icarus d_cosim. A behavioural TDC used while the loop was first closed was built from XSPICE delays and flip-flops instead.
- **Logic outputs at zero at the operating point.** The dac_bridge outputs read 0 before the Verilog has run. Each code output drives its node through 1 kohm, and the nodes are held at the preset code for the operating point.
- **Start error of 68 ps instead of 200 ps.** In the settling run the div path had one buffer fewer than the reference path. The div path now copies the reference buffer chain.
- **Settling run too slow.** 150 cycles on the transistor TDC took over 14 minutes of CPU, because the TDC holds 3,550 devices. The run takes 48 cycles, with START on fast edges.
- **No operating point for the whole core.** Gmin and source stepping failed with the bias and the whole counter on one supply, with or without node sets for the bias and the counter, and a start from zero with ramped supplies stopped on a time step too small at 1.25 ns. With the counter removed the operating point solved in seconds. The counter now has its own supply pin in ormsel_core, which the loop bench raises after the operating point with the divider held in sync, as the divider bench does.
- **A mean that passes by being negative.** The settled error and the error ratio were signed, so a loop that overshot read as a negative error. Both now compare magnitudes.
- **TDC read low in the whole-loop run at ss_cold.** The whole-transistor run drove its reference as 0.3 ns pulses, while the TDC bench and the settling run use half-period pulses. At ss_cold the TDC read the short pulses about 10 steps low for a late div edge (29 to 30 ones at +112 ps against 41), so the loop pulled the fine code down against a positive error and ended at 2.96 times its start error. The run gives the reference half-period pulses, and the ratio at ss_cold is 0.74.
- **Whole-transistor deck run twice.** A first run found the div edge and a second repeated it. The reference starts on a trigger from the first div edge after the restart, with the reference path's delay taken from a short run.
- **Settling divider ran through div_sync.** The behavioural divider kept counting while the logic held div_sync, so the settling run never saw the restart. It is held at zero and restarts a whole count later.
- **A/D bridges on the TDC outputs.** Bridge events on the 65 TDC outputs took 4.4 times the time points of a run without them, so the settling run's TDC reference skips the wake-up edges.
- **Plant import shadowed.** With benches/ first on the path, benches/model.py hid the model package. The package has an __init__.py and the project root goes first on the path.
- **cocotb lost the import path.** The cocotb runner hands sys.path to the simulator as PYTHONPATH, so relative entries broke imports there. The harness makes every entry absolute.
- **Noise analysis would not start.** The .noise operating point did not converge from scratch with the latch pairs, and the analysis stopped without an AC value on its input. An operating-point run hands it node sets, and a separate unconnected AC source serves as its input.
- **Kick shift read too early.** A kick's phase shift read half a period after the kick came out up to 20 % short. It is read at least one period later.
- **Clustered kick phases.** Kicks bunched in one part of the cycle raised the mean sensitivity (238 against 80 fs/fC) and the jitter estimate from 4.5 to 7.2 ps. The kicks are weighted by trapezoids round the cycle.
- **Settling run too short at ff_cold.** The settling run started from the step that the restart gave by itself (234 ps at ff_cold, 292 ps at tt, 345 ps at ss_hot and ss_cold). At ff_cold that saturated the TDC (span 229 to 234 ps), so the high gear lasted to cycle 31 and the 35-cycle run held fewer than 16 cycles past the gear shift. A short run with the TDC's input stages as the only load now finds the restart's own step, and the behavioural divider restarts at the phase that makes the step 150 ps at every corner, inside the span.
- **Settling time on the undershoot.** The settling time was the last cycle outside 30 % of the step, and the loop's undershoot of about 30 % lies on that band. The model and the run differed by 62 and 67 % at ss_hot and ss_cold while their undershoots differed by 1 to 3 %, because the model stayed inside the band from cycle 6 and the run left it again and settled at cycle 16 or 18. The band is now half the step, well above the undershoot, and the last crossing is placed between cycles by interpolation.
- **Divider miscount across a frequency step.** The dco bench counted one period of 15 at ss_cold where the frequency fell 12 % inside one div period. The delay from a DCO edge to its div edge is fixed in time, so a step inside a period moves a cycle from one count to the next. The bench now finds that delay (1036 ps at ss_cold, every div edge within 0.01 of a period of it) and counts between the making edges.
- **New gate's PMOS half late at ss_hot.** Judged by its later half, the new pass gate turned on only 52 ps before its window closed at 3.1 GHz, because the select inverter pulled selb down through a 1 um NMOS. A 3 um pull-down gives 78 ps at ss_hot and 66 ps at ss_cold.
- **Divider steps above 4.5 ps stop.** From about 8 ps up, a Newton solve fails at a switching edge and every retry fails, down to steps of 1e-23 s, with trap, gear or backward Euler integration and whatever the tolerances, trtol, itl4, gmin, rshunt or solver. With the HBTs' self-heating off (tried on a copy only) the same runs got past over a hundred rejected steps at about 32 iterations a step, so the lost recovery goes with the thermal node of the kit's HBT model. The bench runs at 6 ps, which gives the switch distances of 4.5 ps within 0.3 ps.
- **Breakpoints of the pulse source.** The divider bench's trapezoid source set a breakpoint at each corner, which added about 20 % time points at 6 ps. The input is now the 35 % trapezoid summed to its ninth harmonic, within 11 mV of it, through the same kit resistor. With the 6 ps step the bench takes 23.4 CPU-minutes at tt and 25.7 at ss_cold instead of 39.0 and 43.6, with every switch distance within 0.13 ps.
- **Fine DAC weights that drift apart.** The DAC was rebuilt from identical unit sources and an R-2R ladder of one rppd size. A vcc follower as the ladder's reference scaled it by 0.5 % through its 84 ohm output (0.64 LSB of DNL), so the shunts return to vdd.

- **Model comparison that tests only the TDC and the logic.** The settling run closes the transistor TDC and the RTL around a phase integrator fitted to the corner's tuning curve, and the logic takes P and G from that same fit, so the comparison tests only the TDC and the RTL. Its settling time is the time to stay within 50 % of the step, which is a rise time: the model crosses it after 4.6 cycles at tt but needs 30 cycles to stay within 30 % and 52 within 20 %. Overshoots are compared in points of the step, so 10.7 points at ss_cold are 32 to 48 % of the overshoot itself, and the settled error is the mean of cycles 19 to 34, inside an undershoot tail that is still moving. A step run was built to replace it. It held the DCO with its bias and driver load as transistors and the RTL preset in tracking in the normal gear, with a bench module that counted the DCO's own edges and applied the TDC's measured mean step and offset with a fixed 3 ns latency. The lock code was fitted in the step deck from three runs with held codes, a +200 ps step moved the reference edges once the loop rested, and settling was judged at 10 % of the step held for 8 cycles, the overshoot relative to the simulated one. It cost 400 to 570 CPU-seconds a corner against 1,070 to 1,530 for the settling run. With the logic of this release the settling times agreed within 2.4 to 14.2 %, but the overshoots disagreed by 13 % (tt, 17.4 % of the step against the model's 19.7 %), 32 % (ss_hot, 14.2 against 18.7), 21 % (ff_cold, 23.9 against 18.9) and 8 % (ss_cold, 18.3 against 19.7). With the logic before this release the same run gave 12, 6, 19 and 3 %. The difference changes sign between corners and moves by up to 26 points of percentage between two runs that differ by a 1.6 % change of G. The model alone (phase_step of model/loop.py on each corner's parameters from the model bench of the clean-clone run at 7fe0ead) gives overshoots of 12 to 21 % of a 200 ps step at every corner as its starting code moves by up to 2 codes either way and its gain by 3 %, because the overshoot of about 30 ps is only two to four TDC steps. A relative bound of 20 % on such an overshoot therefore needs the run's state at the step to be matched to a fraction of a code, or a larger step than the TDC span allows at ff_cold. The step run was therefore not kept, and the settling run still gives the comparison rows. The step run now gives the rows, with the model started from the run's own state (below).
- **Lock code from another deck.** A first step run started from a lock code fitted in the dco bench's deck, whose DCO load differs. At tt the fine code settled at 517 to 519 against 514.2, the integrator was still walking before and after the step, and the band was not held 86 cycles after it. The lock code was then fitted in the step deck itself from runs with held codes, measured from 20 to 32 ns, because from 3 to 9 ns the period was still falling by about two fine codes as the bias settled. The closed loop still rested 1 to 2 codes away from that code (517.9 against 516.6 at tt), for a cause that was not found.
- **Model started from another state than the run's.** With the step run's TDC, fit and logic unchanged, the model's overshoot still moved with its start, because it began half a code above a rounded preset while the logic's integrator had walked for ten cycles. The model's filter now takes the TDC codes that the logic took before the step, which gives back every code that the run applied (0 codes apart at every corner), its band is scaled so that those codes give the run's own phase drift before the step, and the bench module and the model both read the TDC through each tap's measured threshold, with the measured settling time as the module's latency. At tt, ss_hot, ff_cold and ss_cold the overshoots then disagreed by 10, 27, 4.9 and 6.8 % and the settling times by 15.8, 6.4, 4.7 and 4.5 %.
- **Held-code runs at another time step.** The band was fitted from runs at a 7.0 ps maximum step while the step run took 8.3 ps, and the two gave lock codes 1 to 3.4 codes apart, the longer step giving the slower DCO at three corners (the integration error of an oscillator's period grows with the step). The fit runs take the step run's own time step, and the band's scale to the run's drift fell to within 1 code.
- **Fine DAC step at each carry (open).** At ss_hot the run's phase drifted 0.5 ps a cycle from the model's while both applied the same codes, and it jumped by about 5 ps whenever the code crossed 511 and 512. Held-code runs across a carry gave a step of 1.43 codes at each multiple of 128 at ss_hot, against 0.05, -0.15 and -0.05 at tt, ff_cold and ss_cold, so the binary groups outweigh the ladder's 128 codes at 125 C; the current DNL that the dco bench measures at the tail's DC voltage is 0.12 LSB. A code change across a carry also moved the phase by 2 to 5 ps at every corner while the ladder's nodes settled, in runs of the step deck with one code change made once outside the benches. The step run now fits the band from four held codes, two of them across the nearest carry, and the model takes the step, which brought ss_hot's overshoot disagreement from 27 to 14.6 %. The DAC itself is not changed yet.

- **Fine gain modelled as straight.** Every corner's plant was built with fine_bend = 0 while the DCO bends by -0.11 to -0.18 of its mid-code gain across the range. The model bench fits gain and bend from five codes of band 9 and passes the bend to the plant.
- **Loop figures at fixed normalisation errors.** The bandwidth read 5.8477 MHz at every corner because it was computed at errors of 0.87 and 1.13 only. The model bench now also takes the scale of every lock the logic makes on the corner's plant (the plant's local G over the G in use) and judges bandwidth, margins and jitter at the worst. It fails when the logic gives no records or a case fails.
- **Divider restart taken as immediate.** The plant restarted the divider within half a DCO cycle of the reference edge. On transistors, with the kit flip-flop releasing div_sync, the first div edge comes a fixed 427 ps (ff_cold) to 872 ps (ss_hot) plus 4 to 8 DCO cycles of the free-running divide-by-4 after the releasing edge, 2.4 to 3.0 ns in all, far outside the TDC span. The model bench now measures it at every corner, but the plant does not take it yet, because the logic has no working bring-in. A bring-in was tried that advances the divider blind by five DCO periods after the release, sweeps one period a cycle while the TDC saturates and takes back the moves still in flight. With the offset in the plant it passed 18 of the logic bench's 24 cases. The standby relock took 280 ns on standby_kept_codes, but one wake phase of standby_wake_phases locked a cycle after its 45-cycle budget. At ratio 0 the divider can only retard, so a bring-in must cross half a reference period, and a move made in a reference cycle in which no divider period latches M is lost, so the sweep never ended in random_sequence. Relocks to ratio 3 slipped a cycle on two plants for a cause that was not found. The bring-in was not kept, and the offset stands in signoff/pending (restart_offset). A divide-by-4 reset by div_sync, which would make the restart a fixed delay that the release can be retimed for, is the alternative to weigh against a faster bring-in. The bring-in that replaced it is described under Logic.
- **Loop figures at the design's fixed errors (open).** The bandwidth, margins and jitter read 5.8477 MHz, 58.4 deg, 48.9 deg at every corner, because the design's normalisation errors of 0.87 and 1.13 always outranked the scales measured on the corner's plant (0.94 to 1.11), and the TDC's local gain never entered. The rows were rebuilt at the corner's own loop scales (the G scale of every lock the logic makes on the corner's plant, times the TDC's mean step over its local step near zero), the high-gear margin over those and the envelope's ends, with the envelope's bandwidths and margin as figures of their own and the jitter at the G scale alone, because its TDC already quantises at the measured thresholds. With the old thresholds the bandwidth missed at ff_cold (6.38 MHz), and with the aimed cycles above every model row held at tt, ff_cold and ss_cold (bandwidth 4.20 to 4.92, 4.87 to 5.36 and 4.32 to 5.12 MHz, signoff sim model runs), but the loop bench's settling row then failed at tt. Both are taken back and not landed (pending row corner_loop_gain). With the fixed record of 80 comparisons after the step, the aimed thresholds gave the same disagreement at tt, 22.4 % (run 66.43 cycles, model 51.57, settled error 26.9 ps mean and 30.4 ps largest), and 14.0 % at ss_hot (the blocks and the step run alone on the extracted front end, outside the benches). At tt the threshold between codes -2 and -1 came out at -26.26 ps, 0.08 ps inside the lower edge of the band of 10 % of the step about the offset (-26.34 ps). After the undershoot both loops crawl up along that threshold on the integral path alone, the run about 7 ps behind the model, so the run's settling time is set by which side of a single threshold its crawl lies.
- **Model fitted on the run it judged (open).** The step run's model scaled its band to the run's drift, started from the run's state and took its fine gain and carry step from held-code runs of the same deck. A step run that takes every model parameter from the block routines was built and run at tt and ss_hot, with 64 comparisons in lock before a 200 ps step in both loops and 80 after it. Its model and run then rest 4.49 and 3.45 codes apart (tt, ss_hot), over the bound of 1 code, and ss_hot's settling disagreement is 34 % (settled errors 11.5 and 31.0 ps, overshoot disagreements 11.1 and 14.1 %). Part of the offset was found. The DCO's simulated frequency moves by about 0.8 code for each ps of maximum time step, so the step deck must take the block run's step. At the same code and step the step deck's DCO runs 1.55 codes slower than the dco deck's, 0.35 of it from the 25 fF stand-in for the front end, and the closed loop rests about 2.6 codes above the held-code lock of its own deck, for a cause not found. The step side then cost about 3,300 CPU-seconds a corner, past the whole-transistor run, mostly in the carry run that gave the band's fit. The work was not landed, and the comparison rows still come from the step run with its fitted model (pending row model_from_blocks).
- **Rest code of the step run taken apart (open).** At tt the blocks put the lock code of band 6 at 514.85 and the step run on main rests at 518.80. Runs at tt outside the benches (held codes in the step deck and the dco deck, one cause swapped at a time) account for every part of the 3.95 codes. The blocks read their codes in 4 to 17 ns windows, while the DCO settles by about 50 ns, and interpolate band 6 from bands 4, 9 and 14, which together give -0.80 codes. The step run's maximum step of 8.33 ps against the blocks' 6.18 ps gives +1.77. The core's six 5 fF wire loads on the DCO and driver outputs, which the dco deck lacked, give +1.19. The 25 fF stand-in for the front end gives +0.36 against the drawn front end and counter. The adc_bridge that feeds the DCO's edges to the bench module gives +1.31, because at an 8.33 ps step ngspice rejects 640 to 1,160 time points at its edges and the simulated ring runs slow, while at 6.18 ps it gives 0.01. The loop itself adds about 0.1. A code alternating 516 and 518 each reference period gives the same mean frequency as a held 517 within 0.07 codes, so the code's dither moves nothing. The dco and buffer decks now carry the core's wire loads. The step run at the blocks' own maximum step, a stand-in matched to the drawn front end and a lock band measured after 40 ns at two codes about the expected lock code are the mends that remain, with the fine DAC's carry step that the model must take from the dco bench.
- **Settled error bounded by its run.** The step run ended once both records had held a band of about 20 ps for 17 cycles, and the settled error was the mean of the 16 cycles after the settling point, so it could not exceed about 36 ps. The run now lasts 80 comparisons after the step at every corner, 1.5 times the slowest model settling on the design plant (52.8 cycles at ss_hot in an unfinished clean-clone run at fc22a2c), and the settled error is the mean magnitude over its last 16, with the largest magnitude there printed beside it. At tt the run then read 12.3 ps mean and 15.5 ps largest, settling 47.2 cycles against the model's 46.4 and overshoot 17.7 % of the step against 16.7 % (signoff sim loop at tt, 82,405 time points in the step run against 72,838 before).
- **Model without the DAC's carries.** The model's plant held the fine DAC as a straight line with a bend, so a DAC slip reached none of its rows. The model bench now takes the step at each of the DAC's 31 carries into bits 5 to 9 from the DAC's currents at its own DCO run's operating point (the dco bench's DNL routine), fits the gain band on the codes that the DAC gives and passes the steps to the plant and the z-domain model. With this release's DAC the steps are within 0.02 LSB at DC, while the oscillating ring steps by up to +1.77 LSB at ss_hot (above), so the model's carries are not yet the oscillating measurement that row fine_carry names. With a fifth unit in the top group (the planted fault fine_dac_extra_unit, on the twin DAC at tt) the model bench read +113.7 codes at carry 512, and the logic case cold_start_ratio3 then failed on the corner's plant (P reads 37 against 34.0 steps), which stops the bench before it prints a row, so the fault is aimed at fine_dnl.

## Benches and CI

- **Benches past their time-outs.** A CI run took 88 minutes and failed. Rerun alone at ss_cold, the TDC sweep took 27 minutes of CPU with ngspice's default solver, past the tdc bench's 10 minutes and the 20 minutes that the loop bench allows that run, and the divider bench at ss_cold passed its 50 minutes. KLU runs the same sweep in 8 minutes with identical codes, thresholds and span, so the decks that hold the TDC (tdc, loop settling, whole loop) use it, and each bench's time-out now allows about twice its longest run at ss_cold.
- **KLU refused a node set.** With KLU, a node set on the junction of the bias core's rsil and rppd resistors stopped the run with "KLU mode cannot create a new element", because the kit's resistor model gives a node joined only by resistors no diagonal entry. Node sets are left off such nodes, which are found from the netlist.
- **KLU no faster for the DCO and divider.** The DCO deck ran 10 % faster with KLU (742 against 827 s at ss_cold) and the divider deck slower (15 against about 12 minutes), because their time is set by the number of steps, not by the size of the matrix. Both stay on the default solver.
- **Loop bench as the longest run.** At ss_cold the loop bench measured the DCO, swept the TDC, ran the whole loop and then the settling run one after another, and passed 45 minutes. The TDC sweep now runs beside the DCO measurement and the settling run beside the whole loop, each in a folder of its own, and the whole-loop run stops just after the tenth reference edge, where its ratio is taken, instead of the thirteenth.
- **Divider runs at 200 steps a period.** The divider bench took about 45 minutes at ss_cold. At 100 steps a period one run gave the same switch margins within 0.1 ps in 57 % of the time, and the whole bench at ff_cold and ss_hot gave the margins of the last CI run (109.6 and 112.2 ps), so the bench uses 100 steps and runs two runs at once.
- **Settling run past 30 minutes.** After the changes above, the settling run timed out at tt and at ss_cold on the 30 minutes that a single ngspice run was allowed. The settling run steps about every 14 ps however long its maximum step, and its first 30 ns took 4 minutes alone at tt. The whole run thus takes about 40 minutes alone and more with every core busy, and each loop run now has 80 minutes and the loop bench 100. The run is also cut from 48 to 36 reference cycles, because at tt the 48-cycle run was within about 10 ps of its final error by cycle 24.
- **CI over 240 CPU-minutes (open).** Three attempts are recorded. First, the dco, tdc, model and buffer benches were cut to the few points that their figures need (585 to 573 CPU-minutes in the clean-clone run of 2026-12-22), while the loop bench rose to 314 with half-period reference pulses. Second, the divider bench was moved from 4.5 to 6 ps steps with a source free of breakpoints (about 24 CPU-minutes a corner instead of 41). Third, the TDC's own cost was studied on a one-cycle run at tt: every cycle takes about 1,300 Newton iterations of about 24 ms each over its 2,500 or so MOS devices, and of a reltol of 3e-3, an abstol of 1e-10 with a vntol of 1e-5, a trtol of 14, gear integration and a 20 ps maximum step only the abstol saved any (3 %), while the others took 7 to 38 % more. Each of the TDC's lines ripples for about 2.8 ns on every edge of its inputs, both edges each cycle, so the TDC is switching for most of every reference period and a settling run steps about every 15 ps throughout. The settling run then costs about 65 CPU-seconds a cycle, and with the 35 cycles that the high gear and the 16 cycles after it need, and the ten whole-transistor cycles at 50 steps a DCO period, the loop bench alone needs 70 to 90 CPU-minutes a corner. The clean-clone run of 2026-12-23 took 553 CPU-minutes, the best so far, with the loop bench at 322. A TDC whose lines are quiet for part of the cycle, or a shorter line, is the way to the budget. The clean-clone run of 2026-12-23 at eaf4f4f, the first with the drawn front end, took 711 CPU-minutes: the divider bench rose from 130 to 187 with the drive measured from DCO runs and the extracted netlist, and the frontend bench added 80. The clean-clone run at 04cf091, with the two configurations side by side on an otherwise idle machine, took 372 CPU-minutes in 52 minutes of wall time. The benches are unchanged from eaf4f4f, so the fall is not in the design. The same bench costs differently with the machine's state: the divider bench at tt took 14.9 CPU-minutes alone, 21.2 in this run and 42.0 in the run at eaf4f4f, whose machine load was not recorded. The clean-clone run of 2026-12-24 at 4bc05d7 took 341 CPU-minutes in 53 minutes, the best so far, with the loop bench at 132 CPU-minutes (28 to 39 a corner) after the step run, at 510 to 830 CPU-seconds a corner with its fits, replaced the settling run. A second clean-clone run at 1b0da13, with the same benches, took 347 CPU-minutes in 54 minutes.
- **A wall-clock time-out failed CI on a busy machine.** spicerun.run stopped any ngspice run after 30 minutes of wall time, the TDC's session after 10 and the DCO's operating point after 1.5. In a clean-clone run at fe1fd3e on a machine that also ran other simulations, the divider's 2.2 GHz run at ss_cold, about 25 minutes alone, passed its 30 minutes and failed the run. No run has a time-out of its own now. Each is bounded by its counts (cycles, time points and ngspice's iteration limits), and signoff's minutes key guards each bench.
- **One configuration waited for the other.** `make check` ran signoff/frontend.toml first, on 4 of the 8 cores for 28 minutes, before signoff/ormsel.toml began. The two configurations now run side by side, each with its own log.
- **CPU time depends on the load.** The divider bench at tt took 14.9 CPU-minutes alone on this machine (5 ngspice runs, 91,000 time points) and 42.0 in the clean-clone CI run at eaf4f4f, with every core busy. A bench's CPU minutes are therefore compared only between runs under the same load, and each ngspice run now logs its own CPU seconds and time points, so that the bench-cost table can tell a costlier run from a busier machine. The clean-clone run at 7fe0ead took 403 CPU-minutes in 60 minutes of wall time. Its loop runs took the same time points as at 04cf091 and 13 to 21 % more CPU seconds, and the blocks' DCO run took about 2,750 time points instead of 1,650 for the five codes of the bend fit.
- **CI past 75 minutes on a slower machine (open).** The clean-clone run at 0365c8c took 96 minutes and 735 CPU-minutes on an otherwise idle 8-core machine, and CI's own run of the previous submission, with the benches of 1b0da13, took 83 minutes, where 1b0da13 had taken 54 minutes and 347 CPU-minutes. The time points of each run are those of 1b0da13 within the fixed step record, and the CPU seconds about twice as many. On the machine of the run at 0365c8c the tdc bench at tt took 108 CPU-seconds alone, 124 with eight copies at once and 130 with sixteen, against 72 on the earlier machine, so the machine is about 1.5 times slower and sharing the cores adds 15 to 21 %. The 75 minutes can therefore only be held on such a machine by the 240 CPU-minutes of ci_cost. The clean-clone run at 81534ec, with the fine DAC's fault added, took 68 minutes and 486 CPU-minutes on this session's machine, where the whole-transistor loop run at tt took 1,357 CPU-seconds for the same 11,362 time points. The clean-clone run at d10f6c7 took 122 minutes and 840 CPU-minutes with exit 0, its whole-transistor loop run 2,170 CPU-seconds for the same 11,362 points that took 1,136 at 88ff585 (55 minutes), so the machine ran about 1.9 times slower; the benches are those of 88ff585 but for 64 more cold starts in the logic bench (3.8 against 1.1 CPU-minutes). The same benches took 55 minutes and 388 CPU-minutes at e6a3d95, with 1,170 CPU-seconds for that loop run.
