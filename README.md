# Ormsel

Ormsel is an all-digital PLL on IHP SG13G2 that clocks the forwarded-clock transmitter of a die-to-die link. It multiplies a 150 MHz reference by N = 16 + M (M = 0 to 3) to give 2.40, 2.55, 2.70 or 2.85 GHz, and relocks on every change of the link's rate. A three-stage HBT ring DCO is divided by a phase-switching prescaler with semi-sequential selection logic, a signed Vernier TDC compares the divider edge with the reference, and SystemVerilog logic at the reference rate closes a proportional-integral loop onto the DCO's band and fine codes. Every block clocked at the quarter rate or above is transistors, in hand-written SPICE on the kit's devices.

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
Made by scripts/results.py from `signoff run signoff/ormsel.toml`, the clean-clone CI run of 2026-12-21 (.ci/run), at commit 387cc5b.
Every figure comes from the schematic: hand-written transistor SPICE with junction areas and estimated
wire loads, at the four corners of the locked limits. Rows that the table shows as unmet or missing are
listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest frequency of the lowest band | at most 2.4 | 2.2048 | GHz | ff_cold | 1.4645 | 2.2048 | met on the schematic |
| Highest frequency of the highest band | at least 2.85 | 3.0019 | GHz | ss_hot | 3.0019 | 4.5745 | met on the schematic |
| Least overlap of adjacent bands, as a share of a band | at least 20 | 47.454 | % | ss_cold | 47.454 | 51.261 | met on the schematic |
| Divider periods at M = 0 not equal to 16 DCO periods, every band at both ends of the fine range | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Largest collector-emitter voltage of any HBT in the oscillator bench | at most 1.6 | 1.4291 | V | ff_cold | 1.263 | 1.4291 | met on the schematic |
| Largest collector-emitter voltage of any HBT in the divider bench | at most 1.6 | 1.541 | V | ss_hot | 1.401 | 1.541 | met on the schematic |
| Largest collector-emitter voltage of any HBT in the buffer bench | at most 1.6 | 1.4309 | V | ff_cold | 1.2512 | 1.4309 | met on the schematic |
| Output periods not equal to N, every code, inputs 2.2 to 3.1 GHz | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Output periods whose count was checked | at least 64 | 72 |  | tt | 72 | 72 | met on the schematic |
| Least distance of a phase switch from either edge of its glitch-free window | at least 60 | 102.5 | ps | ss_cold | 102.5 | 150 | met on the schematic |
| Output duty cycle, untrimmed | at least 47, at most 53 | 49.918 | % | ff_cold | 49.918 | 50.06 | met on the schematic |
| Output duty cycle in the mismatch run | at least 47, at most 53 | 51.09 | % | tt sample 3 | 49.346 | 51.09 | met on the schematic |
| Signed TDC span, most negative to most positive | at least 417 | 500.02 | ps | ff_cold | 500.02 | 923.64 | met on the schematic |
| Closed-loop -3 dB bandwidth of the phase transfer after normalisation | at least 4, at most 6 |  | MHz |  |  |  | not measured |
| Phase margin after normalisation | at least 45 |  | deg |  |  |  | not measured |
| Cold start, band search included, to mean phase error under 100 ps over 16 reference cycles | at most 3 |  | us |  |  |  | not measured |
| Relock after a one-step ratio change, worst over all such changes | at most 1 |  | us |  |  |  | not measured |
| Integrated jitter, 10 kHz to 75 MHz (estimate from simulated sensitivity, device noise and TDC quantisation) | at most 15 |  | ps |  |  |  | not measured |
| Relock from standby with kept codes | at most 300 |  | ns |  |  |  | not measured (stretch) |
| Mean phase error over the last 16 reference cycles of the settling run, typical corner | at most 100 | 32.125 | ps | tt | 32.125 | 32.125 | met on the schematic |
| Output periods not equal to N in ten reference cycles on transistors, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase error after ten reference cycles on transistors over the error at the start, typical corner | at most 0.9 | 0.47976 |  | tt | 0.47976 | 0.47976 | met on the schematic |
| Mean phase error over the last 16 reference cycles of the settling run | at most 100 | 34.546 | ps | ss_cold | 25.319 | 34.546 | met on the schematic |
| Output periods not equal to N in ten reference cycles on transistors | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Phase error after ten reference cycles on transistors over the error at the start | at most 0.9 | 2.9619 |  | ss_cold | 0.055172 | 2.9619 | missed on the schematic |
| Model against the simulated loop: settling time after a phase step | at most 20 |  | % |  |  |  | not measured |
| Model against the simulated loop: overshoot after a phase step | at most 20 |  | % |  |  |  | not measured |
| Power of the transistor blocks in the whole-loop run, both rails | at most 80 | 42.839 | mW | tt | 42.839 | 42.839 | met on the schematic |
| Failed cases of the logic bench, no-band case included | at most 0 |  |  |  |  |  | not measured |
| Cases of the logic bench that ran and passed | at least 6 |  |  |  |  |  | not measured |
| Outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Violations left by the detailed router and the antenna check | at most 0 |  |  |  |  |  | not measured |
| Power of the placed and routed logic at 150 MHz | at most 5 |  | mW |  |  |  | not measured (stretch) |
<!-- results:end -->

## Getting started

You need the machine's tools: ngspice 45, Icarus Verilog, Verilator, Yosys, Python 3 with NumPy, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | The main job: builds the logic, closes the loop at the typical corner (settling run and ten reference cycles on transistors) and plots the lock transient to `doc/plots/lock_transient.png` |
| `make check` | The tests: unit tests of every measurement and of the logic, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

`make check` is what CI runs (`.ci/run`). The Python packages that the project imports (matplotlib, pytest and cocotb, from PyPI) are installed by `make deps`, which both commands run first. A whole `signoff run` simulates every bench at four corners and sixteen mismatch samples, and runs the logic bench (cocotb around the RTL in Icarus) once.

### Bench cost

CI's aim is 240 CPU-minutes of user time for the whole `.ci/run`, which fits 30 minutes on 8 cores and CI's 120 minutes on 2. The run below misses it, mostly in the loop and divider benches, and the miss stands in `signoff/pending` (row ci_cost).

<!-- cost:begin -->
<!-- cost:end -->

While you design, run one bench at one corner, for example `signoff sim signoff/ormsel.toml divider --corner ss_hot`, which prints every figure of that bench. Longer sweeps are make targets and are not part of CI:

| Target | What it does |
|---|---|
| `make model CORNER=ss_hot` | The model bench at one corner, and `doc/phase_noise.png` from it |
| `make divider-sweep CORNER=ss_hot` | The divider from 2.2 to 3.1 GHz in 20 MHz steps at one corner, written to `doc/sweeps/` |
| `make tables` | The gm/ID, fT and delay tables of `doc/tables/`, regenerated with ngspice |

## Sign-off status

`signoff/pending` lists every row that is not met yet with its figure and reason, and every part of the specification that is not built yet. The logic is RTL; every other block in the loop runs is transistors. The model's rows come from the z-domain model in `model/`, whose parameters the model bench measures at the same corner, and its time rows run the RTL under cocotb around the Python plant. The OpenROAD flow, the drawn front end and the planted faults come next and are pending. The design review and what each finding changed are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`. The datasheet is `doc/datasheet.md`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One SPICE subcircuit a block (bias, dco, div_frontend, div_counter, tdc, cml_driver) and the top `ormsel_core`; their parts in `spice/parts/` |
| `rtl/` | The loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | The command benches that signoff runs at each corner, their measurements, and the cocotb harness of the logic bench |
| `model/` | The z-domain loop model, the DCO noise from impulse sensitivity, and the per-cycle plant that the cocotb harness closes around the RTL |
| `scripts/` | Device tables, the logic build for d_cosim, plots |
| `tests/` | Unit tests; `tests/cases` holds inputs written here, `tests/fixtures` files taken from elsewhere, `tests/faults` planted bugs |
| `doc/` | Datasheet, design review, design failures, device tables, plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |

## Plots

`make plots` draws `doc/plots/tuning.png` (every DCO band at both fine ends, four corners, from the dco bench) and `doc/plots/lock_transient.png` (phase error and fine code per reference cycle at tt, from the loop bench's settling run and whole-loop run) from the last whole signoff run. Both come from the schematic. `doc/phase_noise.png` (phase noise by source at tt, an estimate from the model bench) is drawn by `scripts/plot_phase_noise.py` from a model bench run.
