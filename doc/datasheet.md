# Ormsel datasheet

Ormsel is an all-digital PLL for the forwarded clock of a die-to-die transmitter on IHP SG13G2. It takes a 150 MHz reference and gives 2.40, 2.55, 2.70 or 2.85 GHz (N = 16 + ratio) as a differential CML clock. Every figure below comes from the schematic (hand-written transistor SPICE with junction areas and estimated wire loads) and names the bench and corner that made it. Figures of the z-domain model, of the drawn divider front end and of the routed logic do not exist yet, and the rows that need them stand in `signoff/pending`.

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

| Figure (dco bench) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Lowest frequency, band 0 fine 0 (GHz) | 1.795 | 1.465 | 2.205 | 1.503 |
| Highest frequency, band 15 fine 1023 (GHz) | 3.715 | 3.002 | 4.575 | 3.147 |
| Least band overlap (% of a band) | 49.9 | 51.3 | 50.0 | 47.5 |
| Fine range, least over bands (% of f) | 10.8 | 10.8 | 10.8 | 10.6 |
| Largest band step (%) | 5.4 | 5.2 | 5.4 | 5.6 |
| Fine gain spread over the middle 80 % of codes (%) | 7.9 | 13.1 | 7.2 | 8.6 |
| Divider periods at M = 0 not equal to 16 | 0 | 0 | 0 | 0 |

These were made by `signoff sim signoff/ormsel.toml dco --corner CORNER` with the real divider and driver as loads. The thinnest margin is at ss_hot, where 2.85 GHz needs band 15. The fine gain spread exceeds the plan's 8 % at ss_hot and ss_cold and is listed as pending.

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

| Figure (divider bench, every code at 2.2, 2.65 and 3.1 GHz) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Count errors | 0 | 0 | 0 | 0 |
| Periods checked | 72 | 72 | 72 | 72 |
| Least switch margin (ps) | 150 | 112 | 110 | 103 |
| Largest HBT Vce (V) | 1.50 | 1.54 | 1.40 | 1.43 |
| Least latch tail voltage (V) | 0.57 | 0.53 | 0.64 | 0.39 |

## TDC

| Figure (tdc bench) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Span (ps) | 660 | 924 | 500 | 870 |
| Mean step (ps) | 10.5 | 14.7 | 7.9 | 13.8 |
| Largest step (ps) | 11.3 | 15.4 | 9.3 | 14.5 |
| Offset at mid-scale (ps) | -11 | -16 | -3 | -14 |

The count of ones is 32 at zero phase error and rises as the div edge comes later than the reference. The code settles 2.0 to 4.1 ns after the later edge and holds until at least 298 ps past the next reference edge, so the logic's clock insertion delay plus hold time must stay below 298 ps.

## Output clock

| Figure (buffer bench) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Duty cycle at 2.40 / 2.85 GHz (%) | 50.0 / 50.0 | 49.9 / 50.0 | 49.9 / 50.0 | 50.0 / 50.1 |
| Single-ended swing (mV) | 415 | 408 | 415 | 353 |

In the 16-sample mismatch run at tt the duty cycle lay between 49.4 and 51.1 %, with a sigma of 0.40 %.

## Registers

| Address | Contents |
|---|---|
| 0 | [2:0] state (0 START, 1 TRACK, 2 STANDBY), [3] lock, [4] loss of lock, [5] no band, [7:6] M, [8] high gear |
| 1 | Band |
| 2 | Fine code |
| 3 | Band step in fine codes (design value) |
| 4 | [7:0] P, [11:8] Kp shift, [15:12] Ki shift |
| 5 | G in 2^-16 steps a cycle for one fine code |
| 6 | [7:0] Kp mantissa, [15:8] Ki mantissa |
| 7 | [6:0] count of ones, [7] sign, [8] saturated |
| 8 | Signed sum of the error over the last 16-cycle window |
| 9 | Unlocked cycles since the relock began |

## Loop

The logic reads the TDC code taken at one reference edge on the next, and the fine code moves just after the edge that follows, so the loop is G C(z) z^-2 / (z - 1) with C(z) = Kp + Ki z / (z - 1). A gain is an 8-bit mantissa times a power of two. The loop bench sets Kp G = 0.112 and Ki G = 0.0033 from the corner's measured fine gain and TDC step, which puts the crossover near 2.7 MHz and the integral zero near 0.7 MHz. The high gear doubles Kp and quadruples Ki for the first 32 cycles of tracking. A saturated TDC keeps the sign of the first saturation until the phase returns into range.

The loop bench closes the loop twice at each corner. The settling run keeps the transistor TDC and the RTL and replaces the DCO and dividers by a phase integrator fitted to the corner's measured tuning curve, starting 20 codes off the lock code with a phase error and running 36 reference cycles. The whole-loop run holds every analog block as transistors and starts in lock with the first div edge 80 ps late.

| Figure (loop bench) | tt | ss_hot | ff_cold | ss_cold |
|---|---|---|---|---|
| Settled error, mean of the last 16 cycles (ps) | 30.2 | 33.4 | 25.3 | 34.5 |
| Whole loop: periods not equal to N in ten cycles | 0 | 0 | 0 | 0 |
| Whole loop: error after ten cycles over the start error | 0.48 | 0.06 | 0.21 | 2.96 |
| Whole loop: power of the transistor blocks, both rails (mW) | 42.8 | 37.1 | 49.5 | 31.9 |

The settled errors in the table come from the 48-cycle settling runs made before the run was cut to 36 cycles, and the whole-loop figures from runs of 13 cycles, whose ratio is taken at the same tenth cycle. The ss_hot, ff_cold and ss_cold columns were made by `signoff sim signoff/ormsel.toml loop --corner CORNER`, and the tt column by the same bench in the final CI run (see the README). At ss_cold the whole loop moved the fine code 9 codes down against a positive error when it closed, and the error grew to 2.96 times its start. The settling run at ss_cold, with the same TDC and logic, corrects the right way, so the fault lies in the whole-loop run and is not found yet. This row is pending.

## Known limitations

Band search, normalisation, the ratio-change preset, the full lock and loss-of-lock rules, the z-domain model, the drawn front end, the routed logic and the fractional mode are not built yet. In standby the unit current sources have their bases at vss and their collectors pulled towards vcc, which puts up to 2.6 V across them at ff_cold. Each of these is a row of `signoff/pending`.
