"""Ormsel buffer bench"""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
import netlist  # noqa: E402
from dcocodes import Search, band_for, code_sources, fine_for, segment_frequency, segment_starts  # noqa: E402,F401
import spicerun  # noqa: E402
from spicerun import BenchError, figure, log  # noqa: E402

HERE = Path(__file__).resolve().parent
TARGETS_GHZ = [2.40, 2.85]

# A mismatch sample runs only 2.40 GHz. Mismatch moved the duty cycle alike at both frequencies (50.50 and
# 50.49 % in one tt sample), as an offset does on near-sinusoidal edges, where it shifts each crossing by a
# share of the period that does not depend on frequency. 2.40 GHz read further from 50 % in that sample and
# in the first tt corner run (49.94 against 49.96 %).
MISMATCH_TARGETS_GHZ = [2.40]

# Final run. The duty cycle is within 0.03 % of its final value 1 ns after the start.
FINAL_SETTLE = 1.0e-9
FINAL_PERIODS = 4
FINAL_STEPS_PER_PERIOD = 100


def differential(table):
    return table["time"], table["v(outp)"] - table["v(outn)"]


def swing(v):
    """Peak-to-peak swing between the 1st and 99th percentiles, which ignores single overshoots."""
    v = np.asarray(v, dtype=float)
    if v.size < 10 or not np.all(np.isfinite(v)):
        raise BenchError("the output record is too short or not finite")
    return float(np.percentile(v, 99) - np.percentile(v, 1))


def hbt_nodes(folder):
    """Every HBT of the bench, with the node vectors that its Vce needs."""
    cells = (folder / "cells.spice").read_text()
    top = (HERE / "buffer.sp").read_text()
    devices = netlist.hbts(cells, top)
    if not devices:
        raise BenchError("the bench holds no HBT")
    nodes = sorted({node for _, collector, emitter in devices for node in (collector, emitter) if node != "0"})
    return devices, [f"v({node})" for node in nodes]


def block_of(path):
    """Top-level instance that holds an HBT, with the bench's own devices under one name."""
    return path.split(".")[0] if "." in path else "link load"


def final(search, corner, band, fine, target, devices, node_vectors):
    """Duty, swing, driver power and largest Vce at one code."""
    period = 1 / (target * 1e9)
    length = FINAL_SETTLE + (FINAL_PERIODS + 1) * period
    saves = ["v(outp)", "v(outn)", "i(vccd)"] + [name for name in node_vectors if name not in ("v(outp)", "v(outn)")]
    name = f"buffer_{int(round(target * 100))}"
    table = search.simulate(name, [(band, fine)], length, period / FINAL_STEPS_PER_PERIOD, saves)
    t, v = differential(table)
    window = t >= FINAL_SETTLE
    tw, vw = t[window], v[window]
    frequency = measure.frequency(tw, vw, 0.0)
    duty = measure.duty(tw, vw, 0.0)
    amplitude = swing(table["v(outp)"][window])
    power = -measure.average(tw, table["i(vccd)"][window]) * corner["vcc"]
    vce, where = measure.vce_max(table, devices)
    log(f"band {band} fine {fine}: {frequency / 1e9:.4f} GHz, duty {duty * 100:.2f} %, swing {amplitude * 1e3:.0f} mV, "
        f"driver {power * 1e3:.2f} mW, largest Vce {vce:.3f} V at {where}")
    for block in sorted({block_of(path) for path, _, _ in devices}):
        block_vce, block_where = measure.vce_max(table, [device for device in devices if block_of(device[0]) == block])
        log(f"  largest Vce in {block}: {block_vce:.3f} V at {block_where}")
    return frequency, duty, amplitude, power, vce


def summary(results, targets):
    """The bench's figures from (frequency, duty, swing, driver power, largest Vce) at each target: a duty
    cycle in percent for each target, the largest Vce, and the swing and power at the highest target."""
    if not results or len(results) != len(targets):
        raise BenchError(f"{len(results)} results for {len(targets)} targets")
    values = np.array(results, dtype=float)
    if values.ndim != 2 or values.shape[1] != 5 or not np.all(np.isfinite(values)):
        raise BenchError("a result needs five finite values")
    for (frequency, duty, _, _, _), target in zip(values, targets):
        if abs(frequency / (target * 1e9) - 1) > 0.03:
            raise BenchError(f"the code search reached {frequency / 1e9:.4f} GHz for {target} GHz")
        if not 0 < duty < 1:
            raise BenchError(f"a duty cycle of {duty} is not a share of the period")
    top = int(np.argmax(targets))
    return {"duty_pct": [float(duty) * 100 for duty in values[:, 1]], "vce_max_v": float(values[:, 4].max()),
            "swing_mv": float(values[top, 2]) * 1e3, "power_mw": float(values[top, 3]) * 1e3}


def bench():
    corner = spicerun.corner()
    folder = spicerun.workdir()
    targets = MISMATCH_TARGETS_GHZ if corner["seed"] else TARGETS_GHZ
    log(f"buffer bench at {corner['name']}" + (f" sample {corner['seed']}" if corner["seed"] else "")
        + f", {' and '.join(f'{target} GHz' for target in targets)}")
    devices, node_vectors = hbt_nodes(folder)
    log(f"{len(devices)} HBTs in the bench")

    search = Search(folder, HERE / "buffer.sp", spicerun.prelude(stdcells=True), corner["vdd"], "buffer")
    bands, fines = search.codes([target * 1e9 for target in targets])

    results = [final(search, corner, band, fine, target, devices, node_vectors)
               for band, fine, target in zip(bands, fines, targets)]
    figures = summary(results, targets)
    for duty in figures["duty_pct"]:
        figure("duty_pct", duty)
    figure("vce_max_v", figures["vce_max_v"])
    figure("swing_mv", figures["swing_mv"])
    figure("power_mw", figures["power_mw"])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"ngspice CPU time {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    spicerun.main(bench)
