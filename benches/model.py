"""Ormsel model bench"""

import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Import the model package before anything puts benches/ first on the path, where this file would shadow it
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
from model import loop  # noqa: E402
from model import noise as dconoise  # noqa: E402
from model import plant as plantmodel  # noqa: E402

sys.path.insert(0, str(HERE))
import blocks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, figure, log  # noqa: E402

# Normalised loop gains Kp G = 0.113 and Ki G = 0.0034, as the logic holds them in Q0.16
Q16 = 1 << 16
KP_NORMALISED = 7406 / Q16
KI_NORMALISED = 223 / Q16

# Impulse sensitivity run: kicks spaced 2 + 1/KICKS periods apart walk once round the cycle
# A kick's shift is read at least one period after it, because a shift read half a period after the kick
# came out up to a fifth short of the settled one.
KICKS = 20
KICK_SPACING = 2
KICK_CHARGE = 1e-15
KICK_WIDTH = 2e-12
KICK_START = 1.5e-9
STEPS_A_PERIOD = 120

# Bias points of the noise runs as shares of the input swing, mirrored to negative inputs, because the
# differential cell's noise is even in its input. The cell is fully switched from about half the swing.
NOISE_LEVELS = (0.0, 0.25, 1.0)
NOISE_POINTS = "dec 3 1k 1g"

# Phase record of the jitter estimate, and the cycles dropped while the loop settles from the start
RECORD_CYCLES = 20000
SETTLE_CYCLES = 2000
JITTER_SEED = 11

COLD_START_CASES = ("cold_start_ratio0", "cold_start_ratio1", "cold_start_ratio2", "cold_start_ratio3")
RELOCK_CASE = "ratio_steps"
STANDBY_CASE = "standby_every_ratio"
PLANT_KEYS = ("ref_hz", "band_hz", "fine_gain", "fine_bend", "tdc_step_s", "tdc_offset_s", "tdc_taps", "dco_jitter_s",
              "ref_jitter_s", "bias_wake_cycles", "restart_delay_s", "fine_carries")
NORMALISATION_KEYS = ("cycle", "ratio", "band", "fine", "drift", "period_steps")


def code_bits(band, fine):
    return [(f"band{k}", (band >> k) & 1) for k in range(4)] + [(f"fine{k}", (fine >> k) & 1) for k in range(10)]


# impulse sensitivity

def isf_copy(name, band, fine):
    """Bias and DCO with its codes from kit buffers; the followers carry wire loads only."""
    lines = [f"Xstandby_{name} standby_{name} low vdd 0 sg13g2_buf_2"]
    for bit, level in code_bits(band, fine):
        lines.append(f"X{bit}_{name} {bit}_{name} {'high' if level else 'low'} vdd 0 sg13g2_buf_2")
    bands = " ".join(f"band{k}_{name}" for k in range(4))
    fines = " ".join(f"fine{k}_{name}" for k in range(10))
    lines += [
        f"Xbias_{name} vcc vdd 0 standby_{name} vb_dco_{name} vb_div_{name} vb_drv_{name} bias",
        f"Xdco_{name} vcc vdd 0 vb_dco_{name} {bands} {fines} divp_{name} divn_{name} drvp_{name} drvn_{name} dco",
        f".nodeset v(vb_dco_{name})=0.9 v(vb_div_{name})=0.9 v(vb_drv_{name})=0.9",
        f"Istart_{name} divp_{name} 0 pwl(0 1m 100p 1m 110p 0)",
    ]
    lines += [f"XW{node}_{name} {node}_{name} 0 cparasitic c=20f" for node in ("divp", "divn", "drvp", "drvn")]
    return "\n".join(lines)


def kick_times(period):
    return KICK_START + (KICK_SPACING + 1 / KICKS) * period * np.arange(KICKS)


def isf_deck(band, fine, period):
    kicks = kick_times(period)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = ["0 0"] + [f"{t - KICK_WIDTH / 2:.6e} 0 {t:.6e} {peak:.6g} {t + KICK_WIDTH / 2:.6e} 0" for t in kicks]
    vectors = " ".join(f"v(xdco_{copy}.{node})" for copy in "ab" for node in ("ringp1", "ringn1", "ringp3", "ringn3"))
    return spicerun.fill(HERE / "model_isf.sp", {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "COPIES": isf_copy("a", band, fine) + "\n\n" + isf_copy("b", band, fine),
        "KICKS": " ".join(points),
        "VECTORS": vectors,
        "STEP": f"{period / STEPS_A_PERIOD:.4g}",
        "STOP": f"{kicks[-1] + 2.6 * period:.6e}",
    }), kicks


def sensitivity_run(folder, band, fine, period):
    """Impulse sensitivity of the first ring node pair and the cell input over one cycle."""
    deck, kicks = isf_deck(band, fine, period)
    spicerun.run(folder, "isf", deck)
    table = spicerun.read_table(Path(folder) / "isf.txt")
    t = table["time"]
    edges = {}
    for copy in "ab":
        difference = table[f"v(xdco_{copy}.ringp1)"] - table[f"v(xdco_{copy}.ringn1)"]
        found = measure.crossings(t, difference, 0.0, "rise")
        try:
            edges[copy] = dconoise.debounced(found[found > KICK_START / 2])
        except dconoise.NoiseError as error:
            raise BenchError(f"copy {copy} of the oscillator gave no clean edges: {error}") from None
    # Drop an edge that the kicks moved across the end of the run; the pairing check catches any other
    if abs(edges["a"].size - edges["b"].size) > 1:
        raise BenchError(f"the kicked copy has {edges['a'].size} edges and the other {edges['b'].size}")
    count = min(edges["a"].size, edges["b"].size)
    edges = {copy: found[:count] for copy, found in edges.items()}
    try:
        phases, sensitivity, measured = dconoise.impulse_sensitivity(edges["a"], edges["b"], kicks, KICK_CHARGE)
    except dconoise.NoiseError as error:
        raise BenchError(f"the impulse sensitivity cannot be taken: {error}") from None
    log(f"undisturbed period {measured * 1e12:.2f} ps against {period * 1e12:.2f} ps from the block points")
    log("sensitivity fs/fC at phases " + ", ".join(f"{p:.2f}:{s:.0f}"
                                                  for p, s in zip(phases, sensitivity)))

    # Take the input of the first cell at each kick phase, over the last whole undisturbed cycle
    rise = edges["b"]
    start, end = rise[-3], rise[-2]
    inside = (t >= start) & (t <= end)
    phase_axis = (t[inside] - start) / (end - start)
    differential = table["v(xdco_b.ringp3)"][inside] - table["v(xdco_b.ringn3)"][inside]
    common = 0.5 * (table["v(xdco_b.ringp3)"][inside] + table["v(xdco_b.ringn3)"][inside])
    inputs = np.interp(phases, phase_axis, differential)
    return {"phases": phases, "sensitivity": sensitivity, "period": measured, "inputs": inputs,
            "swing": (float(differential.min()), float(differential.max())), "common": measure.average(
                t[inside], common)}


# device noise

def open_dco(cells):
    """The DCO subcircuit with its ring opened at the first cell's input, as dco_open with ports openp, openn.

    The first cell then sits at whatever bias point its held input gives, with the rest of the DCO as its
    load and its own DAC as its tail.
    """
    lines = []
    for line in cells.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    try:
        first = next(k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "dco"])
        last = next(k for k in range(first, len(lines)) if lines[k].lower().split()[:1] == [".ends"])
    except StopIteration:
        raise BenchError("the cell netlist holds no subcircuit dco") from None
    body = lines[first + 1:last]
    cells_at = [k for k, line in enumerate(body) if line.split()[:1] == ["Xcell1"]]
    if len(cells_at) != 1 or not {"ringp3", "ringn3", "ringp1", "ringn1"} <= set(body[cells_at[0]].split()):
        raise BenchError("the DCO has no single Xcell1 from ringp3, ringn3 to ringp1, ringn1")
    words = body[cells_at[0]].split()
    body[cells_at[0]] = " ".join({"ringp3": "openp", "ringn3": "openn"}.get(word, word) for word in words)
    header = lines[first].split()
    return "\n".join([" ".join([header[0], "dco_open"] + header[2:] + ["openp", "openn"])] + body
                     + [".ends dco_open"])


def noise_deck(folder, band, fine, level, common, start, guess=".nodeset v(vb)=0.9"):
    codes = [f"X{bit} {bit} {'high' if value else 'low'} vdd 0 sg13g2_buf_2" for bit, value in code_bits(band, fine)]
    bands = " ".join(f"band{k}" for k in range(4))
    fines = " ".join(f"fine{k}" for k in range(10))
    cells = [open_dco((Path(folder) / "cells.spice").read_text()), "",
             "Xbias vcc vdd 0 standby vb vb_div vb_drv bias",
             f"Xdco vcc vdd 0 vb {bands} {fines} divp divn drvp drvn inp inn dco_open",
             f"Vinp inp 0 dc {common + level / 2:.6g}",
             f"Vinn inn 0 dc {common - level / 2:.6g}",
             "Iprobe xdco.ringn1 xdco.ringp1 dc 0 ac 1"]
    cells += [f"XW{node} {node} 0 cparasitic c=20f" for node in ("divp", "divn", "drvp", "drvn")]
    analyses = ["set wr_singlescale", "set wr_vecnames"]
    if start is None:
        analyses += ["op", "wrnodev noise_op.txt"]
    else:
        analyses += [f"noise v(xdco.ringp1,xdco.ringn1) vnoise {NOISE_POINTS}", "setplot noise1",
                     "wrdata noise.txt onoise_spectrum", f"ac {NOISE_POINTS}",
                     "let zr = real(v(xdco.ringp1)-v(xdco.ringn1))", "let zi = imag(v(xdco.ringp1)-v(xdco.ringn1))",
                     "wrdata impedance.txt zr zi"]
    return spicerun.fill(HERE / "model_noise.sp", {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "CODES": "\n".join(codes),
        "CELLS": "\n".join(cells),
        "START": start or guess,
        "ANALYSES": "\n".join(analyses),
    })


def device_noise(folder, band, fine, levels, common):
    """Current noise of the first delay cell at each input level, in A^2/Hz.

    Each level has a run of its own, because the noise analysis's cost grows with the square of the circuit.
    The operating point is solved first and passed on as node sets, because the noise analysis's own
    operating point does not converge from scratch with the latch pairs. Where a level's point does not
    solve from the bias guess alone, it starts again from the node sets of the level before.
    """
    folder = Path(folder)
    frequencies, spectra, nodesets = None, [], []
    for k, level in enumerate(levels):
        inner = folder / f"level{k}"
        inner.mkdir(exist_ok=True)
        for name in ("header.spice", "cells.spice", ".spiceinit"):
            (inner / name).write_bytes((folder / name).read_bytes())
        try:
            spicerun.run(inner, "noise_op", noise_deck(inner, band, fine, level, common, None))
        except BenchError as error:
            if not nodesets:
                raise
            log(f"noise level {k}: the operating point failed from the bias guess ({str(error)[:80]}), so it "
                f"starts from the node sets of level {k - 1}")
            (inner / "noise_op.txt").unlink(missing_ok=True)
            spicerun.run(inner, "noise_op", noise_deck(inner, band, fine, level, common, None, "\n".join(nodesets)))
        lines = (inner / "noise_op.txt").read_text().split("\n")
        skipped = spicerun.resistor_nodes(inner, noise_deck(inner, band, fine, level, common, ""))
        nodesets = [line.replace(".ic", ".nodeset", 1) for line in lines
                    if line.startswith(".ic v(") and line[5:].split(")")[0].lower() not in skipped]
        if not nodesets:
            raise BenchError("noise_op.txt holds no node voltages")
        spicerun.run(inner, "noise", noise_deck(inner, band, fine, level, common, "\n".join(nodesets)))
        impedance = spicerun.read_table(inner / "impedance.txt")
        table = spicerun.read_table(inner / "noise.txt")
        if frequencies is None:
            frequencies = table["frequency"]
        if not (np.allclose(table["frequency"], frequencies, rtol=1e-6)
                and np.allclose(impedance["frequency"], frequencies, rtol=1e-6)):
            raise BenchError(f"the noise and impedance of level {k} are at different frequencies")
        try:
            spectra.append(dconoise.current_noise(table["onoise_spectrum"], impedance["zr"] + 1j * impedance["zi"]))
        except dconoise.NoiseError as error:
            raise BenchError(f"the noise at level {k} cannot be taken: {error}") from None
    return frequencies, np.array(spectra)


def dco_noise(folder, band, fine, period, ref_hz):
    isf = sensitivity_run(spicerun.subfolder(folder, "isf"), band, fine, period)
    low, high = isf["swing"]
    swing = max(-low, high)
    log(f"cell input swings {low * 1e3:.0f} to {high * 1e3:.0f} mV about {isf['common']:.3f} V")
    frequencies, spectra = device_noise(spicerun.subfolder(folder, "noise"), band, fine,
                                        swing * np.array(NOISE_LEVELS), isf["common"])
    levels = swing * np.concatenate([-np.array(NOISE_LEVELS[:0:-1]), NOISE_LEVELS])
    spectra = np.concatenate([spectra[:0:-1], spectra])
    for level, spectrum in zip(levels, spectra):
        log(f"input {level * 1e3:6.0f} mV: cell noise {np.sqrt(spectrum[0]) * 1e12:.2f} pA/rtHz at "
            f"{frequencies[0]:.0f} Hz, {np.sqrt(spectrum[-1]) * 1e12:.2f} pA/rtHz at {frequencies[-1]:.3g} Hz")
    try:
        white, excess = dconoise.rate_spectrum(isf["phases"], isf["sensitivity"], isf["inputs"], levels, frequencies,
                                               spectra)
        found = dconoise.per_cycle(white, excess, frequencies, ref_hz)
    except dconoise.NoiseError as error:
        raise BenchError(f"the DCO noise cannot be combined: {error}") from None
    found["isf"] = isf
    found["frequencies"] = frequencies
    found["excess_rate"] = excess
    found["white_rate"] = white
    return found


# loop figures

def linear_figures(scales):
    """Bandwidth and both margins, each the worst over the design's normalisation errors and the given scales.

    scales holds (label, scale) pairs, scale being the true G over the G that the logic uses.
    """
    labelled = [(f"design error {error:.2f}", error) for error in loop.NORMALISATION_ERRORS] + list(scales)
    rows = loop.loop_figures(KP_NORMALISED, KI_NORMALISED, blocks.REF_HZ, errors=[scale for _, scale in labelled])
    for (label, _), row in zip(labelled, rows):
        log(f"scale {row['scale']:.4f} ({label}): bandwidth {row['bandwidth'] / 1e6:.3f} MHz, crossover "
            f"{row['crossover'] / 1e6:.3f} MHz, margin {row['margin']:.1f} deg, high gear {row['gear_margin']:.1f} deg")
    bandwidths = [row["bandwidth"] / 1e6 for row in rows]
    figures = {
        "bandwidth_mhz": loop.worst_in_window(bandwidths, 4, 6),
        "phase_margin_deg": loop.least([row["margin"] for row in rows]),
        "gear_phase_margin_deg": loop.least([row["gear_margin"] for row in rows]),
    }
    worst = {
        "bandwidth_mhz": bandwidths.index(figures["bandwidth_mhz"]),
        "phase_margin_deg": [row["margin"] for row in rows].index(figures["phase_margin_deg"]),
        "gear_phase_margin_deg": [row["gear_margin"] for row in rows].index(figures["gear_phase_margin_deg"]),
    }
    for name, index in worst.items():
        log(f"{name} is worst at scale {rows[index]['scale']:.4f} ({labelled[index][0]})")
    return figures


def gains(scale=1.0):
    return {"kp_normalised": KP_NORMALISED, "ki_normalised": KI_NORMALISED, "normalisation_error": scale}


def jitter(parameters, noise, scale=1.0):
    """Worst integrated jitter over the four ratios, each from its own phase record, at one scale."""
    found = []
    for ratio in range(4):
        errors, codes = loop.simulate(parameters, gains(scale), 0.0, 0, RECORD_CYCLES, ratio=ratio, noise=noise,
                                      seed=JITTER_SEED + ratio)
        value = loop.integrated_jitter(errors[SETTLE_CYCLES:], parameters["ref_hz"])
        log(f"scale {scale:.4f}, ratio {ratio}: {value * 1e12:.2f} ps rms from 10 kHz to 75 MHz over "
            f"{RECORD_CYCLES - SETTLE_CYCLES} cycles, fine codes {codes[SETTLE_CYCLES:].min()} to "
            f"{codes[SETTLE_CYCLES:].max()}")
        found.append(value)
    return max(found)


def worst_jitter(parameters, noise, scales):
    """Jitter at every distinct scale, the design's own and its errors included, and the worst of them."""
    labelled = [("design", 1.0)] + [(f"design error {error:.2f}", error) for error in loop.NORMALISATION_ERRORS]
    labelled += list(scales)
    distinct = {}
    for label, scale in labelled:
        distinct.setdefault(round(scale, 4), label)
    found = {scale: jitter(parameters, noise, scale) for scale in sorted(distinct)}
    scale = max(found, key=found.get)
    log(f"jitter is worst at scale {scale:.4f} ({distinct[scale]})")
    return found[scale]


# normalisation scale

def normalisation_scales(results, parameters, cases):
    """(label, scale) at every rise of lock that the cases recorded, on the corner's plant.

    The scale is the plant's true local G at the record's codes over the G that the logic used. A case with
    no records, or a record with a missing or garbled entry, fails.
    """
    try:
        corner_plant = plantmodel.Plant(parameters, seed=0)
    except plantmodel.PlantError as error:
        raise BenchError(f"the corner's plant cannot be built: {error}") from None
    found = []
    for case in cases:
        records = results.get(case, {}).get("normalisation")
        if not isinstance(records, list) or not records:
            raise BenchError(f"case {case} gave no normalisation records")
        for record in records:
            if not isinstance(record, dict) or any(key not in record for key in NORMALISATION_KEYS):
                raise BenchError(f"case {case} gave a normalisation record without {', '.join(NORMALISATION_KEYS)}: "
                                 f"{record!r}")
            band, fine, drift = record["band"], record["fine"], record["drift"]
            codes = (band, fine, drift)
            if any(isinstance(value, bool) or not isinstance(value, (int, np.integer)) for value in codes):
                raise BenchError(f"case {case} gave a normalisation record with a code that is no integer: {record!r}")
            if not (0 <= band < plantmodel.BANDS and 0 <= fine < plantmodel.FINE_CODES and 0 < drift < Q16):
                raise BenchError(f"case {case} gave a normalisation record out of range: {record!r}")
            scale = corner_plant.drift_steps(band, fine) / (drift / Q16)
            label = f"{case} cycle {record['cycle']}"
            log(f"normalisation scale {scale:.4f} in {label}: ratio {record['ratio']}, band {band}, fine {fine}, "
                f"G {drift / Q16:.5f} used against {corner_plant.drift_steps(band, fine):.5f} on the plant")
            found.append((label, float(scale)))
    return found


def time_figures(folder, parameters):
    """Cold start, relock and standby relock from the RTL around the plant, and the normalisation scales."""
    try:
        import logicsim
    except ImportError as error:
        raise BenchError(f"benches/logicsim.py cannot be imported: {error}") from None
    rtl = {"KP_NORMALISED": round(KP_NORMALISED * Q16), "KI_NORMALISED": round(KI_NORMALISED * Q16)}
    walks = [case for case in getattr(logicsim, "CASES", ()) if "walk" in case]
    cases = list(COLD_START_CASES) + [RELOCK_CASE, STANDBY_CASE] + walks
    plant = {key: parameters[key] for key in PLANT_KEYS if key in parameters}
    try:
        results = logicsim.run(Path(folder) / "logic", plant, cases, rtl_parameters=rtl, seed=1)
    except Exception as error:
        raise BenchError(f"the logic bench did not run: {error}") from None

    # Fail on any case that failed a check of its own
    failed = [case for case in cases if not results.get(case, {}).get("passed")]
    for case in failed:
        log(f"logic case {case} FAILED at this corner: {results.get(case, {}).get('message')}")
    if failed:
        raise BenchError(f"logic cases {', '.join(failed)} failed at this corner")

    def taken(case, name):
        value = results.get(case, {}).get("figures", {}).get(name)
        if value is None or not np.isfinite(value):
            raise BenchError(f"case {case} gave no {name}")
        return float(value)

    figures = {
        "cold_start_us": max(taken(case, "lock_us") for case in COLD_START_CASES),
        "relock_us": taken(RELOCK_CASE, "relock_us"),
        "standby_relock_ns": taken(STANDBY_CASE, "standby_relock_ns"),
    }
    log(f"cold start {figures['cold_start_us']:.3f} us, relock {figures['relock_us']:.3f} us, standby relock "
        f"{figures['standby_relock_ns']:.0f} ns")
    return figures, normalisation_scales(results, plant, cases)


# bench

def bench():
    corner = spicerun.corner()
    folder = spicerun.workdir()
    log(f"model bench at {corner['name']}, normalised gains Kp G {KP_NORMALISED:.5f} and Ki G {KI_NORMALISED:.5f}")
    band_hz, fine_gain, fine_bend, carries = blocks.measure_dco(folder, with_carries=True)
    log(f"the DCO points took {spicerun.cpu_seconds():.0f} s of CPU")
    band, fine = blocks.lock_point(band_hz, fine_gain, blocks.TARGETS_HZ[1], fine_bend)
    period = 1 / blocks.frequency(band_hz, fine_gain, band, fine, fine_bend)
    log(f"noise and restart taken at band {band}, fine {fine}, {1e-9 / period:.4f} GHz")

    # Run the TDC and the divider restart beside the noise runs, each on one core
    def side_runs():
        return blocks.measure_tdc(folder, corner), blocks.measure_restart(folder, corner, band, fine)

    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(side_runs)
        noise = dco_noise(folder, band, fine, period, blocks.REF_HZ)
        tdc, restart = side.result()

    # Print the restart figures ahead of the logic cases
    for name in ("restart_first_count", "ratio_first_period", "divider_timing_errors"):
        figure(name, restart[name])
    parameters = blocks.assemble(band_hz, fine_gain, fine_bend, tdc, restart["restart_delay_s"])
    blocks.report(parameters)
    parameters["dco_jitter_s"] = noise["dco_jitter_s"]
    parameters["fine_carries"] = [[code, step] for code, step in carries]
    log(f"DCO white noise {noise['dco_jitter_s'] * 1e15:.1f} fs a reference cycle; reference path taken at "
        f"{parameters['ref_jitter_s'] * 1e12:.1f} ps a cycle")
    log(f"the blocks, restart and noise runs took {spicerun.cpu_seconds():.0f} s of CPU")

    # Keep what the phase noise plot needs
    record = {"parameters": {key: value for key, value in parameters.items()},
              "gains": gains(),
              "noise": {"dco_jitter_s": noise["dco_jitter_s"], "ref_jitter_s": parameters["ref_jitter_s"],
                        "excess_frequencies": noise["frequencies"].tolist(),
                        "excess_ratio": noise["dco_excess"][1].tolist()}}
    (folder / "model_noise.json").write_text(json.dumps(record, indent=1))

    # Run the logic on the corner's plant for the time rows and the scales that the loop meets
    timed, scales = time_figures(folder, parameters)
    log(f"the logic cases took the bench to {spicerun.cpu_seconds():.0f} s of CPU")
    figures = linear_figures(scales)
    model_noise = {"dco_jitter_s": noise["dco_jitter_s"], "dco_excess": noise["dco_excess"],
                   "ref_jitter_s": parameters["ref_jitter_s"]}
    log("the jitter is an estimate from the simulated impulse sensitivity, device noise and TDC quantisation")
    figures["jitter_ps"] = worst_jitter(parameters, model_noise, scales) * 1e12
    log(f"the bench took {spicerun.cpu_seconds():.0f} s of CPU")
    for name, value in (figures | timed).items():
        figure(name, value)


def checked_bench():
    try:
        bench()
    except (measure.MeasureError, loop.ModelError) as error:
        raise BenchError(f"a model measurement failed: {error}") from None


if __name__ == "__main__":
    spicerun.main(checked_bench)
