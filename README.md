# Ormsel

Ormsel is an all-digital PLL on IHP SG13G2 that clocks the forwarded-clock transmitter of a die-to-die link. It multiplies a 150 MHz reference by N = 16 + M (M = 0 to 3) to give 2.40, 2.55, 2.70 or 2.85 GHz, and relocks on every change of the link's rate. A three-stage HBT ring DCO is divided by a phase-switching prescaler with semi-sequential selection logic, a signed Vernier TDC compares the divider edge with the reference, and SystemVerilog logic at the reference rate closes a proportional-integral loop onto the DCO's band and fine codes. Every block clocked at the quarter rate or above is transistors, in hand-written SPICE on the kit's devices. The divider front end is drawn, and every bench that holds it simulates its extracted layout.

```
 ref (50 ohm) --> ref buffer --+----------------------------------+
                               |                                  v
        +------ logic (150 MHz) <-- TDC <--------- div ------+   clock of the logic
        | band[3:0] fine[9:0] m[1:0] div_sync bias_standby   |
        v                                                    |
 bias --> DCO --+--> CML driver --> clk_p / clk_n            |
                |                                            |
                +--> CML /2 --> CML /2 --> 4 level converters --> 4:1 mux --> glitch filter --> F4
                     (divider front end)                        ^                              |
                         one-hot select, one flip-flop per phase, each clocked by its phase    |
                         move request on falling F4, TSPC /4, M-pulse counter  <---------------+
                         --> div (f/N), div_half (f/2N)
```

## Results

<!-- results:begin -->
Made by scripts/results.py from `signoff run` on signoff/ormsel.toml and signoff/frontend.toml, clean-clone .ci/run of 2026-12-26 at e6a3d95,
at commit e6a3d95. The Source column says where each figure comes from. Schematic figures are hand-written
transistor SPICE with junction areas and estimated wire loads, at the four corners of the locked limits; in
every bench that holds the divider front end, that block is its extracted layout (capacitance only). Model
figures come from the z-domain model with its parameters measured at the same corner in the same bench.
Rows that the table shows as unmet or missing are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Mean phase error over the last 16 reference cycles of the settling run, typical corner | at most 100 | 12.305 | ps | tt | 12.305 | 12.305 | met | schematic DCO, counted divider, measured TDC transfer (loop step run) |
| Output periods not equal to N in ten reference cycles on transistors, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met | schematic, front end extracted (loop runs) |
| Phase error after ten reference cycles on transistors over the error at the start, typical corner | at most 0.9 | 0.25103 |  | tt | 0.25103 | 0.25103 | met | schematic, front end extracted (loop runs) |
| Mean phase error over the last 16 reference cycles of the settling run | at most 100 | 23.858 | ps | ss_hot | 7.7453 | 23.858 | met | schematic DCO, counted divider, measured TDC transfer (loop step run) |
| Output periods not equal to N in ten reference cycles on transistors | at most 0 | 0 |  | tt | 0 | 0 | met | schematic, front end extracted (loop runs) |
| Phase error after ten reference cycles on transistors over the error at the start | at most 0.9 | 0.34549 |  | ss_hot | 0.12932 | 0.34549 | met | schematic, front end extracted (loop runs) |
| Model against the simulated loop: settling time after a phase step | at most 20 | 16.054 | % | ss_hot | 1.4925 | 16.054 | met | schematic DCO, counted divider, measured TDC transfer (loop step run) |
| Model against the simulated loop: overshoot after a phase step | at most 20 | 15.267 | % | ss_hot | 0.40038 | 15.267 | met | schematic DCO, counted divider, measured TDC transfer (loop step run) |
| Power of the transistor blocks in the whole-loop run, both rails | at most 80 | 42.761 | mW | tt | 42.761 | 42.761 | met | schematic, front end extracted (loop runs) |
| Output periods not equal to N, every code, inputs 2.2 to 3.1 GHz | at most 0 | 0 |  | tt | 0 | 0 | met | schematic, front end extracted |
| Output periods whose count was checked | at least 64 | 72 |  | tt | 72 | 72 | met | schematic, front end extracted |
| Least distance of a phase switch from either edge of its glitch-free window | at least 60 | 72.96 | ps | ss_cold | 72.96 | 145.5 | met | schematic, front end extracted |
| Lowest frequency of the lowest band | at most 2.4 | 2.2457 | GHz | ff_cold | 1.4855 | 2.2457 | met | schematic, front end extracted |
| Highest frequency of the highest band | at least 2.85 | 3.0273 | GHz | ss_hot | 3.0273 | 4.664 | met | schematic, front end extracted |
| Least overlap of adjacent bands, as a share of a band | at least 20 | 40.837 | % | ss_cold | 40.837 | 45.36 | met | schematic, front end extracted |
| Divider periods at M = 0 not equal to 16 DCO periods, every band at both ends of the fine range | at most 0 | 0 |  | tt | 0 | 0 | met | schematic, front end extracted |
| Largest differential nonlinearity of the fine DAC's current at the tail's operating voltage, every major carry | at most 1 | 0.12235 | LSB | ff_cold | 0.013075 | 0.12235 | met | schematic, front end extracted |
| Largest magnitude of the differential nonlinearity of the oscillating DCO's frequency across every carry of 128 fine codes, in steps of the local mean step | at most 0.5 |  | LSB |  |  |  | not measured | schematic, front end extracted |
| Largest collector-emitter voltage of any HBT in the oscillator bench | at most 1.6 | 1.4325 | V | ff_cold | 1.2995 | 1.4325 | met | schematic, front end extracted |
| Largest collector-emitter voltage of any HBT in the divider bench | at most 1.6 | 1.395 | V | ff_cold | 1.23 | 1.395 | met | schematic, front end extracted |
| Largest collector-emitter voltage of any HBT in the buffer bench | at most 1.6 | 1.4291 | V | ff_cold | 1.255 | 1.4291 | met | schematic, front end extracted |
| Largest collector-emitter voltage of any HBT in the core with the bias in standby | at most 1.6 |  | V |  |  |  | not measured | schematic |
| Output duty cycle, untrimmed | at least 47, at most 53 | 49.925 | % | tt | 49.925 | 50.063 | met | schematic, front end extracted |
| Output duty cycle in the mismatch run | at least 47, at most 53 | 51.094 | % | tt sample 3 | 49.367 | 51.094 | met | schematic, front end extracted |
| Signed TDC span, most negative to most positive | at least 417 | 463.26 | ps | ff_cold | 463.26 | 880.88 | met on the schematic | schematic |
| Closed-loop -3 dB bandwidth of the phase transfer after normalisation | at least 4, at most 6 | 5.8477 | MHz | tt | 5.8477 | 5.8477 | met | model (z-domain loop; time rows with the RTL under cocotb) |
| Phase margin after normalisation | at least 45 | 58.399 | deg | tt | 58.399 | 58.399 | met | model (z-domain loop; time rows with the RTL under cocotb) |
| Phase margin in the high gear, worst over the corner's own normalisation error and the design's envelope of 0.87 to 1.13 | at least 45 | 48.868 | deg | tt | 48.868 | 48.868 | met | model (z-domain loop; time rows with the RTL under cocotb) |
| Cold start, band search included, to mean phase error under 100 ps over 16 reference cycles | at most 3 | 2.78 | us | ss_hot | 2.36 | 2.78 | met | model (z-domain loop; time rows with the RTL under cocotb) |
| Relock after a one-step ratio change, worst over all such changes | at most 1 | 0.43333 | us | ss_hot | 0.42 | 0.43333 | met | model (z-domain loop; time rows with the RTL under cocotb) |
| Integrated jitter, 10 kHz to 75 MHz (estimate from simulated sensitivity, device noise and TDC quantisation) | at most 15 | 4.9789 | ps | ss_hot | 4.0733 | 4.9789 | met | model (z-domain loop; time rows with the RTL under cocotb) |
| Relock from standby with kept codes | at most 300 | 320 | ns | ff_cold | 286.67 | 320 | missed (stretch) | model (z-domain loop; time rows with the RTL under cocotb) |
| Failed cases of the logic bench, no-band case included | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Cases of the logic bench that ran and passed | at least 6 | 29 |  | tt | 29 | 29 | met | RTL in Icarus |
| Outputs unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met | RTL in Icarus |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | routed logic |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured | routed logic |
| Violations left by the detailed router and the antenna check | at most 0 |  |  |  |  |  | not measured | routed logic |
| Power of the placed and routed logic at 150 MHz | at most 5 |  | mW |  |  |  | not measured (stretch) | routed logic |
| DCO cycles in the first whole div period after div_sync is released, with ratio 1 on the pins (transistors) | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met | schematic, front end extracted (model bench's restart run) |
| Div period, counting the one in which it is written as 0, in which a ratio written just after a div rise first counts (transistors) | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met | schematic, front end extracted (model bench's restart run) |
| Div periods after a restart and a ratio change that the model's divider counts differently from the transistors | at most 0 | 0 |  | tt | 0 | 0 | met | schematic, front end extracted (model bench's restart run) against the model's divider |
| Least distance of a phase switch from either edge of its glitch-free window, inputs 2.2 to 3.1 GHz, every code | at least 60 | 72.94 | ps | ss_cold | 72.94 | 145.5 | met | extracted layout |
<!-- results:end -->

## Getting started

You need the machine's tools: ngspice 45, Icarus Verilog, Verilator, Yosys, KLayout (which draws the front end), Magic and Netgen, Python 3 with NumPy, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | The main job: builds the logic, closes the loop at the typical corner (a 200 ps phase step on the transistor DCO and ten reference cycles with every block on transistors) and plots the lock transient to `doc/plots/lock_transient.png` |
| `make check` | The tests: unit tests of every measurement and of the logic, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

`make check` is what CI runs (`.ci/run`). Both build the drawn front end's GDS into `build/layout/` first. The Python packages that the project imports (matplotlib, pytest and cocotb, from PyPI) are installed by `make deps`, which both commands run first. A whole `signoff run` simulates every bench at four corners and sixteen mismatch samples, and runs the logic bench (cocotb around the RTL in Icarus) once.

### Bench cost

CI's aim is 240 CPU-minutes of user time for the whole `.ci/run`, which would fit CI's 120 minutes on a 2-core machine, and the whole run must end within 75 minutes on an idle 8-core machine. The run below, at e6a3d95, ended in SIGNOFF OPEN for signoff/ormsel.toml (every failure is on the pending list) and SIGNOFF PASS for signoff/frontend.toml, with exit 0, in 55 minutes of wall time and 388 CPU-minutes on an otherwise idle 8-core machine: inside the 75-minute bound, and past the 240 CPU-minutes. Its whole-transistor loop run took 1,170 CPU-seconds for the 11,362 time points at tt, against 1,136 at 88ff585 (55 minutes, 389 CPU-minutes). The same benches took 840 CPU-minutes in 122 minutes at d10f6c7 on a machine about 1.9 times slower by that loop run (2,170 CPU-seconds), and the benches of 88ff585, which lack the logic bench's two cases of 64 cold starts, took 565 CPU-minutes in 78 minutes at 6867041, 486 in 68 at 81534ec and 735 in 96 at 0365c8c on slower machines; on a machine as slow as that of d10f6c7 a CI run can pass CI's 120 minutes. The logic bench took 1.7 CPU-minutes here. The miss stands in `signoff/pending` (row ci_cost). The two configurations run side by side, and no bench stops a run on wall time of its own. `doc/bench_runs.md`, made by the same script from the same logs, lists every ngspice run of every bench with its CPU seconds and time points.

<!-- cost:begin -->
<!-- made by scripts/bench_cost.py -->
CPU minutes of user time, read from each bench's log in clean-clone .ci/run of 2026-12-26 at e6a3d95.

| Bench | tt | ss_hot | ff_cold | ss_cold | Other runs | Total |
|---|---:|---:|---:|---:|---:|---:|
| loop | 33.9 | 34.2 | 44.9 | 41.0 |  | 154.0 |
| divider | 20.2 | 20.8 | 23.4 | 26.7 |  | 91.1 |
| model | 9.2 | 12.9 | 10.6 | 10.8 |  | 43.5 |
| frontend | 9.3 | 9.5 | 10.9 | 12.3 |  | 42.0 |
| buffer | 1.3 | 1.3 | 1.4 | 1.5 | 12.7 (16) | 18.2 |
| dco | 3.4 | 4.3 | 4.1 | 4.1 |  | 15.9 |
| tdc | 1.2 | 1.6 | 1.6 | 1.5 |  | 5.9 |
| logic | 1.7 |  |  |  |  | 1.7 |
| All benches | | | | | | 372.2 |

The whole `.ci/run` took 55 minutes of wall time and 388 CPU minutes of user time, against 240.
<!-- cost:end -->

While you design, run one bench at one corner, for example `signoff sim signoff/ormsel.toml divider --corner ss_hot`, which prints every figure of that bench. Longer sweeps are make targets and are not part of CI:

| Target | What it does |
|---|---|
| `make model CORNER=ss_hot` | The model bench at one corner, and `doc/phase_noise.png` from it |
| `make divider-sweep CORNER=ss_hot` | The divider from 2.2 to 3.1 GHz in 20 MHz steps at one corner, written to `doc/sweeps/` |
| `make fine-carry CORNER=ss_hot` | The fine DAC's frequency step at every carry of 128 codes in the oscillating DCO, in the lock bands of 2.40 and 2.85 GHz at one corner, written to `doc/sweeps/` |
| `make tables` | The gm/ID, fT and delay tables of `doc/tables/`, regenerated with ngspice |
| `make layout-plot` | The drawn front end's GDS and its plot, `doc/frontend_layout.png` |

## Drawn front end

The divider front end (both CML stages with their followers, the four level converters, the multiplexer and the glitch filter) is drawn by `layout/div_frontend.py`, a KLayout script that places the kit's PCells and draws the wires between them. `make layout` writes `build/layout/div_frontend.gds`; the GDS is never committed. The signal runs from left to right: the first CML stage at the DCO side, its followers, the second stage, the level shift and the four converters stacked in the order of the phases, then the multiplexer, whose four phase inputs are straight wires of one length. `signoff/frontend.toml` judges the drawn block alone: zero DRC errors in the kit's KLayout deck, an LVS match (Magic and Netgen), and the switch margin of the extracted netlist at every corner. In `signoff/ormsel.toml` the block's `layout` key makes the divider, DCO, buffer and loop benches simulate the same extracted netlist (capacitance only).

![Drawn divider front end](doc/frontend_layout.png)

## Sign-off status

`signoff/pending` lists every row that is not met yet with its figure and reason, and every part of the specification that is not built yet. The logic is RTL; every other block in the loop runs is transistors. The model's rows come from the z-domain model in `model/`, whose parameters the model bench measures at the same corner, and its time rows run the RTL under cocotb around the Python plant. The plant's divider counts a new ratio from the period after the one that loads it, as the counter does, and the model bench holds it to the counter's transistor run at every corner (rows restart_first_count, ratio_first_period and divider_timing of `signoff/ormsel.toml`). Two of the four planted faults are in: a missing via in the drawn front end, caught by LVS, and a fifth unit in the fine DAC's top group, caught by fine_dnl. The OpenROAD flow and the logic and TDC faults come next and are pending. Of the four findings of the fifth review, the settled error is fixed: the step run lasts a fixed 80 comparisons after the step, and its settled error is the mean over the last 16. Three are open: the step run's model is still fitted on the run that it judges, the loop's bandwidth, margins and jitter are still judged at the design's fixed normalisation errors, and the fine DAC steps at its carries while the ring oscillates at ss_hot. The model bench now takes the DAC's carry steps from its currents, and `make fine-carry` measures them in the oscillating ring. The attempts on each are in `doc/failures.md`, with the work that was not landed. The design review and what each finding changed are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`. The datasheet is `doc/datasheet.md`.

## Repository

| Folder | Contents |
|---|---|
| `layout/` | The KLayout script that draws the divider front end from the kit's PCells |
| `spice/` | One SPICE subcircuit a block (bias, dco, div_frontend, div_counter, tdc, cml_driver) and the top `ormsel_core`; their parts in `spice/parts/` |
| `rtl/` | The loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | The command benches that signoff runs at each corner, their measurements, and the cocotb harness of the logic bench |
| `model/` | The z-domain loop model, the DCO noise from impulse sensitivity, and the per-cycle plant that the cocotb harness closes around the RTL |
| `scripts/` | Device tables, the logic build for d_cosim, plots |
| `tests/` | Unit tests; `tests/cases` holds inputs written here, `tests/fixtures` files taken from elsewhere, `tests/faults` planted bugs |
| `doc/` | Datasheet, design review, design failures, device tables, plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |

## Plots

`make plots` draws `doc/plots/tuning.png` (every DCO band at both fine ends, four corners, from the dco bench) and `doc/plots/lock_transient.png` (phase error and fine code per reference cycle at tt, from the loop bench's step run and whole-loop run) from the last whole signoff run (now the clean-clone run at 7fe0ead). Both come from the schematic. `doc/phase_noise.png` (phase noise by source at tt, an estimate from the model bench) is drawn by `scripts/plot_phase_noise.py` from a model bench run.
