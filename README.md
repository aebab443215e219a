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
<!-- results:end -->

## Getting started

You need the machine's tools: ngspice 45, Icarus Verilog, Verilator, Yosys, Python 3 with NumPy, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run of `signoff` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make loop` | The main job: builds the logic, closes the loop at the typical corner (settling run and ten reference cycles on transistors) and plots the lock transient to `doc/plots/lock_transient.png` |
| `make check` | The tests: unit tests of every measurement and of the logic, then `signoff run` whole on each configuration in `signoff/`, then prints `signoff/pending` |

`make check` is what CI runs (`.ci/run`). The Python packages that the project imports (matplotlib and pytest, from PyPI) are installed by `make deps`, which both commands run first. A whole `signoff run` simulates every bench at four corners and sixteen mismatch samples. On 8 cores a whole CI run takes about 45 minutes: in the clean-clone run of 2026-12-21 the block benches were done after 16 minutes, and the loop bench takes 25 to 30 CPU minutes a corner, well inside the 120-minute limit but above the 30-minute aim.

While you design, run one bench at one corner, for example `signoff sim signoff/ormsel.toml divider --corner ss_hot`, which prints every figure of that bench. Longer sweeps are make targets and are not part of CI:

| Target | What it does |
|---|---|
| `make divider-sweep CORNER=ss_hot` | The divider from 2.2 to 3.1 GHz in 20 MHz steps at one corner, written to `doc/sweeps/` |
| `make tables` | The gm/ID, fT and delay tables of `doc/tables/`, regenerated with ngspice |

## Sign-off status

`signoff/pending` lists every row that is not met yet with its figure and reason, and every part of the specification that is not built yet. The logic is transistor-free RTL; every other block in the loop runs is transistors. The rows of the z-domain model, the logic bench, the OpenROAD flow and the drawn front end are pending because those parts come next. The design review and what each finding changed are in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`. The datasheet is `doc/datasheet.md`.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | One SPICE subcircuit a block (bias, dco, div_frontend, div_counter, tdc, cml_driver) and the top `ormsel_core`; their parts in `spice/parts/` |
| `rtl/` | The loop logic in SystemVerilog and its d_cosim wrapper |
| `benches/` | The command benches that signoff runs at each corner, and their measurements |
| `scripts/` | Device tables, the logic build for d_cosim, plots |
| `tests/` | Unit tests; `tests/cases` holds inputs written here, `tests/fixtures` files taken from elsewhere, `tests/faults` planted bugs |
| `doc/` | Datasheet, design review, design failures, device tables, plots |
| `signoff/` | Sign-off configuration, the locked limits and the pending list |

## Plots

`make plots` draws `doc/plots/tuning.png` (every DCO band at both fine ends, four corners, from the dco bench) and `doc/plots/lock_transient.png` (phase error and fine code per reference cycle at tt, from the loop bench's settling run and whole-loop run) from the last whole signoff run. Both come from the schematic.
