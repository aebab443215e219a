"""Block points for the loop model"""

import importlib
import importlib.util
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import MeasureError, crossings, cycle_counts  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, log  # noqa: E402

REF_HZ = 150e6
TARGETS_HZ = (2.40e9, 2.55e9, 2.70e9, 2.85e9)
BANDS = 16
MID_CODE = 512
FINE_TOP = 1023
TDC_TAPS = 64

# One DCO run: three bands at mid-code for the band plan, and the middle band at five codes for the fine
# gain and its bend. The bank is binary with switches that close on a low bit, so the period is close to
# linear in the band code, and a quadratic in the band code through three bands gives the other thirteen.
PLAN_BANDS = (4, 9, 14)
GAIN_BAND = 9
GAIN_CODES = (0, 256, 512, 768, 1023)
FIT_CODES = 4
# The fine DAC's binary groups take over from its ladder every 128 codes
CARRY_CODES = 128

# Divider restart run. The reference edge that releases div_sync comes once the DCO and the front end run
# steadily, and the run holds the longest fixed part expected and two f4 periods after it. The first div
# edge comes on the second f4 edge that the counter takes after the release, so it lies four to eight DCO
# cycles after div_sync falls at the counter. An f4 edge that comes less than the counter's reset recovery
# after the release is not taken, and one run cannot tell that recovery from the f4 phase, so it stays in
# the cycles and the fixed part is short by it.
RESTART_REFERENCE = 3e-9
RESTART_EDGE = 100e-12
RESTART_RESET = 0.5e-9
RESTART_BOUND = 1.5e-9
RESTART_CYCLES = 9
RESTART_WINDOW = 1.8e-9
RESTART_COUNTED = (3, 9)
RESTART_TARGET_HZ = TARGETS_HZ[1]
RESTART_VECTORS = ("v(ref) v(tdcref) v(tdcdiv) v(coresync) v(f4) v(div) v(divp) v(divn) v(xcount.q0) "
                   "v(corem1)")

# Ratio change in the restart run. m0 is high throughout and m1 rises just after div rise 1, so the ratio
# goes from 1 to 3. The run is longer by the four whole div periods after the first edge, 71 DCO cycles on
# the present counter, and the first edge's bound above leaves the margin after the last of them.
RATIO_BEFORE = 1
RATIO_AFTER = 3
RESTART_PERIODS = 4
RESTART_COUNTS = (16, 17, 19, 19)

# Reference path and the bias's restart, which this bench does not simulate
REF_JITTER_S = 1e-12
BIAS_WAKE_CYCLES = 12
DCO_JITTER_S = 1e-12


# Load the plant by path, because benches/model.py can stand first on the path as "model"
_specification = importlib.util.spec_from_file_location("ormsel_plant", HERE.parent / "model" / "plant.py")
plantmodel = importlib.util.module_from_spec(_specification)
_specification.loader.exec_module(plantmodel)


def bench_module(name):
    try:
        return importlib.import_module(name)
    except ImportError as error:
        raise BenchError(f"benches/{name}.py cannot be imported: {error}") from None


def dco_states():
    states = [(band, MID_CODE) for band in PLAN_BANDS if band != GAIN_BAND]
    states += [(GAIN_BAND, code) for code in GAIN_CODES]
    return sorted(states)


def fine_fit(codes, frequencies):
    """Mid-code frequency, fine gain and bend of one band, as the plant's fine_factor holds them.

    The frequency is f0 (1 + g x + g b x^2 / 2048) with x the code less 512, so g is the relative change a
    code at mid-code and the local gain changes by b g from code 0 to code 1023. Returns (f0, g, b, residual),
    the residual being the largest departure of a point from the fit in fine codes at mid-code.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != frequencies.shape or codes.size < FIT_CODES:
        raise BenchError(f"a fine fit needs {FIT_CODES} or more codes and as many frequencies, not {codes.shape} "
                         f"and {frequencies.shape}")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(frequencies))) or np.any(frequencies <= 0):
        raise BenchError("a fine code or frequency is not finite and positive")
    order = np.argsort(codes)
    codes, frequencies = codes[order], frequencies[order]
    if np.any(np.diff(codes) <= 0) or codes[0] < 0 or codes[-1] > FINE_TOP:
        raise BenchError(f"the fine codes {codes.tolist()} repeat or leave 0 to {FINE_TOP}")
    if not codes[0] < MID_CODE < codes[-1]:
        raise BenchError(f"the fine codes {codes.tolist()} do not straddle code {MID_CODE}")
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("the frequency does not rise with the fine code")
    x = codes - MID_CODE
    square, linear, centre = np.polyfit(x, frequencies, 2)
    gain = linear / centre
    bend = 2048 * square / linear
    if not (gain > 0 and abs(bend) < 1):
        raise BenchError(f"the fine fit gives a gain of {gain:.3g} and a bend of {bend:.3g}, which fold over")
    residual = float(np.max(np.abs(frequencies - np.polyval((square, linear, centre), x))) / linear)
    return float(centre), float(gain), float(bend), residual


def band_plan(states, frequencies, carries=()):
    """Frequency of every band at mid-code, the fine gain and its bend, from the measured states.

    carries holds the DAC's (code, step) pairs, and the gain band is fitted on the codes that the DAC gives.
    Returns (band_hz, fine_gain, fine_bend, residual), as fine_fit gives them for the gain band.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if len(states) != frequencies.size or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BenchError(f"{frequencies.size} frequencies for {len(states)} DCO states, or one not positive")
    at = dict(zip(states, frequencies))
    gain_codes = sorted(code for band, code in at if band == GAIN_BAND)
    dac_codes = plantmodel.dac_code(gain_codes, carries)
    centre, fine_gain, fine_bend, residual = fine_fit(dac_codes, [at[(GAIN_BAND, code)] for code in gain_codes])
    mid = {}
    for band in PLAN_BANDS:
        if band != GAIN_BAND and (band, MID_CODE) not in at:
            raise BenchError(f"band {band} was not measured at mid-code")
        mid[band] = centre if band == GAIN_BAND else at[(band, MID_CODE)]
    bands = np.array(sorted(mid))
    periods = np.array([1 / mid[band] for band in bands])
    if np.any(np.diff(periods) >= 0):
        raise BenchError("the DCO frequency does not rise with the band code")
    fit = np.polyfit(bands, periods, len(bands) - 1)
    band_hz = 1 / np.polyval(fit, np.arange(BANDS))
    if np.any(np.diff(band_hz) <= 0) or np.any(band_hz <= 0):
        raise BenchError("the fitted band plan does not rise with the band code")
    return band_hz, fine_gain, fine_bend, residual


def frequency(band_hz, fine_gain, band, fine, fine_bend=0.0):
    offset = np.asarray(fine, dtype=float) - MID_CODE
    return band_hz[band] * (1 + fine_gain * offset + fine_gain * fine_bend * offset**2 / 2048)


def local_gain(band_hz, fine_gain, band, fine, fine_bend=0.0):
    """Slope of the tuning curve in Hz a code."""
    return band_hz[band] * fine_gain * (1 + fine_bend * (float(fine) - MID_CODE) / 1024)


def reach(band_hz, fine_gain, band, target, fine_bend=0.0):
    """Fine code, not rounded, at which a band reaches the target, or None beyond its codes."""
    ratio = target / band_hz[band] - 1
    if fine_bend == 0:
        offset = ratio / fine_gain
    else:
        square = fine_gain * fine_bend / 2048
        discriminant = fine_gain**2 + 4 * square * ratio
        if discriminant < 0:
            return None
        offset = 2 * ratio / (fine_gain + np.sqrt(discriminant))
    code = MID_CODE + offset
    return code if 0 <= code <= FINE_TOP else None


def lock_point(band_hz, fine_gain, target, fine_bend=0.0):
    """Band and fine code that reach the target with the code nearest to mid-scale."""
    best = None
    for band in range(BANDS):
        code = reach(band_hz, fine_gain, band, target, fine_bend)
        if code is not None and (best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE)):
            best = (band, code)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e9:.3f} GHz")
    return best[0], int(round(best[1]))


def tdc_points(folder, corner):
    """Step, mid-scale offset and span ends of the TDC, in seconds."""
    tdc = bench_module("tdc")
    if hasattr(tdc, "quick"):
        try:
            found = tdc.quick(folder, corner)
        except tdc.TdcError as error:
            raise BenchError(f"the TDC's short sweep failed: {error}") from None
        missing = {"step", "offset", "span_negative", "span_positive"} - set(found)
        if missing:
            raise BenchError(f"tdc.quick gave no {', '.join(sorted(missing))}")
        points = {key: float(found[key]) for key in ("step", "offset", "span_negative", "span_positive")}
        if "thresholds" in found:
            points["thresholds"] = [float(value) for value in found["thresholds"]]
        if "settle" in found:
            points["settle"] = float(found["settle"])
        return points

    # Fall back on the TDC bench's whole sweep while the short one does not exist
    log("tdc.quick does not exist, so the TDC bench's whole sweep is run")
    try:
        found, result, _ = tdc.sweep(folder, corner)
    except tdc.TdcError as error:
        raise BenchError(f"the TDC sweep failed: {error}") from None
    thresholds = np.sort(found["thresholds"])
    return {"step": float(result["step"]), "offset": float(result["offset"]),
            "span_negative": float(thresholds[0]), "span_positive": float(thresholds[-1])}


def checked_tdc(points):
    values = np.array([points[key] for key in ("step", "offset", "span_negative", "span_positive")], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BenchError(f"a TDC point is not finite: {points}")
    if not 1e-12 < points["step"] < 100e-12:
        raise BenchError(f"a TDC step of {points['step'] * 1e12:.3g} ps is not plausible")
    if not points["span_negative"] < points["offset"] < points["span_positive"]:
        raise BenchError("the TDC's mid-scale does not lie inside its span")
    if "thresholds" in points:
        thresholds = np.asarray(points["thresholds"], dtype=float)
        if thresholds.shape != (TDC_TAPS,) or not np.all(np.isfinite(thresholds)):
            raise BenchError(f"the TDC gave {thresholds.size} thresholds, not {TDC_TAPS} finite ones")
        if np.any(np.diff(thresholds) < 0):
            raise BenchError("the TDC's thresholds are not in order")
    if "settle" in points and not 0 < points["settle"] < 1 / REF_HZ:
        raise BenchError(f"TDC outputs that settle {points['settle'] * 1e12:.0f} ps after the later edge are not "
                         "read within a reference period")
    return points


def assemble(band_hz, fine_gain, fine_bend, tdc, restart_delay_s=None):
    """The plant's parameter dict and the lock points at the four targets."""
    found = {
        "ref_hz": REF_HZ,
        "band_hz": [float(value) for value in band_hz],
        "fine_gain": float(fine_gain),
        "fine_bend": float(fine_bend),
        "tdc_step_s": tdc["step"],
        "tdc_offset_s": tdc["offset"],
        "tdc_taps": TDC_TAPS,
        "dco_jitter_s": DCO_JITTER_S,
        "ref_jitter_s": REF_JITTER_S,
        "bias_wake_cycles": BIAS_WAKE_CYCLES,
        "tdc_span_negative_s": tdc["span_negative"],
        "tdc_span_positive_s": tdc["span_positive"],
        "kdco_hz_per_code": [],
        "lock_band": [],
        "lock_fine": [],
    }
    if restart_delay_s is not None:
        found["restart_delay_s"] = float(restart_delay_s)
    if "thresholds" in tdc:
        found["tdc_thresholds_s"] = list(tdc["thresholds"])
    if "settle" in tdc:
        found["tdc_settle_s"] = tdc["settle"]
    for target in TARGETS_HZ:
        band, fine = lock_point(band_hz, fine_gain, target, fine_bend)
        found["lock_band"].append(band)
        found["lock_fine"].append(fine)
        found["kdco_hz_per_code"].append(float(local_gain(band_hz, fine_gain, band, fine, fine_bend)))

    # Take the band step at the centre of the plan, 2.55 GHz, as the logic's design value is
    band = found["lock_band"][1]
    upper = min(band + 1, BANDS - 1)
    found["band_step_codes"] = float((band_hz[upper] - band_hz[upper - 1]) / (band_hz[band] * fine_gain))
    return found


def measure_dco(folder, with_carries=False):
    """Band plan, fine gain and bend from one short DCO run in a folder of its own.

    With with_carries, the fine DAC's step at each carry is taken as well, from its currents at the run's
    operating point, and comes back last as (code, step) pairs.
    """
    dco = bench_module("dco")
    states = dco_states()
    subfolder = spicerun.subfolder(folder, "blocks_dco")
    found, voltages = dco.frequencies(subfolder, states, name="blocks_dco", with_point=True)
    frequencies = np.array(found, dtype=float) * 1e9
    for (band, fine), value in zip(states, frequencies):
        log(f"band {band} fine {fine}: {value / 1e9:.4f} GHz")
    carries = ()
    if with_carries:
        steps = dco.carry_steps(dco.dac_currents(subfolder, voltages, spicerun.corner()))
        carries = tuple(sorted(steps.items()))
        worst = max(carries, key=lambda pair: abs(pair[1]))
        log(f"fine DAC carries: {worst[1]:+.3f} codes at carry {worst[0]}, the largest of {len(carries)}; at the "
            f"binary groups " + ", ".join(f"{code} {step:+.3f}" for code, step in carries if code % CARRY_CODES == 0))
    band_hz, fine_gain, fine_bend, residual = band_plan(states, frequencies, carries)
    log(f"band {GAIN_BAND}: fine gain {fine_gain * 1e6:.2f} ppm a code at mid-code, bend {fine_bend:+.4f}, every "
        f"point within {residual:.2f} codes of the fit")
    if with_carries:
        return band_hz, fine_gain, fine_bend, carries
    return band_hz, fine_gain, fine_bend


def measure_tdc(folder, corner):
    tdc = checked_tdc(tdc_points(spicerun.subfolder(folder, "blocks_tdc"), corner))
    log(f"TDC step {tdc['step'] * 1e12:.2f} ps, offset {tdc['offset'] * 1e12:.1f} ps, span "
        f"{tdc['span_negative'] * 1e12:.0f} to {tdc['span_positive'] * 1e12:.0f} ps")
    return tdc


def restart_split(reference, release, f4_rises, div_rise, arrival, period):
    """Delay from the releasing reference edge to the first div edge, split into a fixed part and DCO cycles.

    reference and arrival are the edges at the TDC's two inputs, release the fall of div_sync at the counter,
    div_rise the counter's own output edge and f4_rises the front end's f4 edges. The edge that launches div
    is the last f4 edge before it. The cycles are counted from the release to that edge, and the fixed part
    is the rest, which holds the flip-flop, the sync buffer, the counter's output stage and the div buffer.
    """
    values = np.array([reference, release, div_rise, arrival, period], dtype=float)
    f4_rises = np.asarray(f4_rises, dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(f4_rises))) or f4_rises.ndim != 1 or period <= 0:
        raise BenchError("a restart edge or the DCO period is missing or not finite")
    if not reference < release < div_rise <= arrival:
        raise BenchError(f"the restart edges come out of order: reference {reference * 1e9:.4f} ns, release "
                         f"{release * 1e9:.4f} ns, div {div_rise * 1e9:.4f} ns, TDC div input {arrival * 1e9:.4f} ns")
    launched = f4_rises[(f4_rises > release) & (f4_rises < div_rise)]
    if launched.size == 0 or div_rise - launched[-1] >= 4 * period:
        raise BenchError("no f4 edge lies within one f4 period before the first div edge")
    counted = launched[-1] - release
    cycles = counted / period
    if not RESTART_COUNTED[0] <= cycles < RESTART_COUNTED[1]:
        raise BenchError(f"the first div edge was launched {cycles:.2f} DCO cycles after the release, not one to "
                         f"two f4 periods")
    delay = arrival - reference
    return {"delay_s": float(delay), "restart_delay_s": float(delay - counted), "cycles": float(cycles),
            "launch_s": float(div_rise - launched[-1] + arrival - div_rise), "release_s": float(release - reference),
            "period_s": float(period)}


def restart_codes(band, fine):
    bits = [(f"band{k}", (band >> k) & 1) for k in range(4)] + [(f"fine{k}", (fine >> k) & 1) for k in range(10)]
    return "\n".join(f"X{name} {name} {'high' if level else 'low'} vdd 0 sg13g2_buf_2" for name, level in bits)


def restart_deck(band, fine, vdd, start, analysis):
    return spicerun.fill(HERE / "model_restart.sp", {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "CODES": restart_codes(band, fine),
        "REF_START": f"{RESTART_REFERENCE - RESTART_EDGE / 2:.6g}",
        "REF_END": f"{RESTART_REFERENCE + RESTART_EDGE / 2:.6g}",
        "RESET_END": f"{RESTART_RESET:.6g}",
        "RESET_RISE": f"{RESTART_RESET + RESTART_EDGE:.6g}",
        "START": start,
        "ANALYSIS": analysis,
    })


def restart_run(folder, corner, band, fine):
    """The restart run's waveforms, after an operating point solved with the DCO bench's aids in turn."""
    dco = bench_module("dco")
    vdd = corner["vdd"]
    step = 1 / (dco.POINTS_PER_PERIOD * RESTART_TARGET_HZ)
    stop = RESTART_REFERENCE + RESTART_BOUND + (RESTART_CYCLES + sum(RESTART_COUNTS)) / RESTART_TARGET_HZ
    _, aid = dco.operating_point(folder, "restart",
                                 lambda aid: restart_deck(band, fine, vdd, aid, "op\nwrnodev restart_op.txt"))
    analysis = f"tran {step:.4g} {stop:.6g} 0 {step:.4g}\nwrdata restart.txt {RESTART_VECTORS}"
    deck = restart_deck(band, fine, vdd, f'{aid}\n.include "restart_nodeset.spice"', analysis)
    log(f"restart run at band {band}, fine {fine}, to {stop * 1e9:.2f} ns in steps of {step * 1e12:.2f} ps")
    spicerun.run(folder, "restart", deck)
    return spicerun.read_table(folder / "restart.txt")


def restart_edges(table, vdd):
    """Edges of the restart run that restart_split takes, and the DCO period before the release."""
    dco = bench_module("dco")
    t = table["time"]

    def edges(name, edge, after):
        found = crossings(t, table[name], vdd / 2, edge)
        return found[found > after]

    references = edges("v(tdcref)", "rise", 0.0)
    if references.size != 1:
        raise BenchError(f"the restart run holds {references.size} reference edges at the TDC, not one")
    reference = references[0]
    releases = edges("v(coresync)", "fall", reference)
    divs = edges("v(div)", "rise", reference)
    arrivals = edges("v(tdcdiv)", "rise", reference)
    counted = edges("v(xcount.q0)", "rise", reference)
    if releases.size == 0 or divs.size == 0 or arrivals.size == 0 or counted.size == 0:
        raise BenchError("the restart run holds no release of div_sync, no counted f4 edge or no div edge after "
                         "the reference edge")
    inside = (t > RESTART_WINDOW) & (t < reference)
    difference = table["v(divp)"] - table["v(divn)"]
    period = 1 / dco.crossing_frequency(crossings(t[inside], difference[inside], 0.0, "both"))
    f4_rises = edges("v(f4)", "rise", 0.0)
    first = f4_rises[f4_rises < counted[0]]
    return {"reference": reference, "release": releases[0], "f4_rises": f4_rises, "div_rise": divs[0],
            "arrival": arrivals[0], "period": period, "pad": edges("v(ref)", "rise", 0.0)[0],
            "first_counted": first[-1] if first.size else np.nan}


def restart_periods(table, vdd, release):
    """Div rises 0 to 4 after the release, the DCO cycles counted between them and m1's rise at the counter."""
    t = table["time"]
    rises = crossings(t, table["v(div)"], vdd / 2, "rise")
    rises = rises[rises > release]
    if rises.size < RESTART_PERIODS + 1:
        raise BenchError(f"the restart run holds {rises.size} div rises after the release, not the "
                         f"{RESTART_PERIODS + 1} that bound {RESTART_PERIODS} whole periods")
    rises = rises[:RESTART_PERIODS + 1]
    cycles = crossings(t, table["v(divp)"] - table["v(divn)"], 0.0, "rise")
    counts = cycle_counts(cycles, rises)

    # Take m1's change at the counter's input, which must be a single rise
    m1 = table["v(corem1)"]
    changes = crossings(t, m1, vdd / 2, "both")
    changes = changes[changes > release]
    if changes.size != 1 or not m1[-1] > vdd / 2:
        raise BenchError(f"m1 crosses vdd/2 {changes.size} times after the release at the counter, not rising once")
    return {"rises": rises, "counts": counts, "change": float(changes[0])}


def change_period(rises, change):
    """Index of the div period that holds m1's change, the one that begins at the last rise before it."""
    changed = int(np.searchsorted(rises, change, side="right")) - 1
    if not (np.isfinite(change) and 0 <= changed < len(rises) - 1):
        raise BenchError(f"m1 changes at {change * 1e9:.4f} ns, outside the counted periods")
    return changed


def ratio_first_period(rises, counts, change):
    """Period in which the new ratio first counts, the one that holds m1's change being period 0.

    Periods before the change must count 16 or 16 + RATIO_BEFORE and those from it on 16 + RATIO_BEFORE or
    16 + RATIO_AFTER, never going back to the old ratio, and one of them must count 16 + RATIO_AFTER.
    """
    rises = np.asarray(rises, dtype=float)
    counts = np.asarray(counts)
    if rises.ndim != 1 or counts.shape != (rises.size - 1,) or counts.size == 0:
        raise BenchError(f"{counts.size} counts for {rises.size} div rises")
    changed = change_period(rises, change)
    before, after = counts[:changed], counts[changed:]
    base = plantmodel.BASE_DIVIDE
    old, new = base + RATIO_BEFORE, base + RATIO_AFTER
    if np.any((before != base) & (before != old)):
        raise BenchError(f"periods before the ratio change count {before.tolist()}, not {base} or {old}")
    if np.any((after != old) & (after != new)):
        raise BenchError(f"periods from the ratio change on count {after.tolist()}, not {old} or {new}")
    if not np.any(after == new):
        raise BenchError(f"no period after the ratio change counts {new}: {counts.tolist()}")
    first = int(np.argmax(after == new))
    if np.any(after[first:] != new):
        raise BenchError(f"the count goes back to {old} after the new ratio took: {counts.tolist()}")
    return first


def model_counts(counter, release, rises, change, frequency):
    """DCO cycles in each period that a model counter gives over the run's times.

    counter has the plant Counter's restart and run. It is let go at the release with its first edge at the
    transistors' first div rise, and counts ratio RATIO_BEFORE until m1's change and RATIO_AFTER after it.
    """
    rises = np.asarray(rises, dtype=float)
    periods = rises.size - 1
    if not (np.isfinite(frequency) and frequency > 0 and periods > 0):
        raise BenchError("the model's divider needs a positive frequency and a div period")
    if not release < rises[0] < change:
        raise BenchError("the release, the first div rise and m1's change come out of order")
    counter.restart((rises[0] - release) * frequency)
    end = rises[0] + (periods * (plantmodel.BASE_DIVIDE + RATIO_AFTER) + 1) / frequency
    edges = list(counter.run(release, change, frequency, RATIO_BEFORE))
    edges += list(counter.run(change, max(end, change), frequency, RATIO_AFTER))
    edges = np.asarray(edges, dtype=float)
    if edges.size < periods + 1:
        raise BenchError(f"the model's divider gives {edges.size} div edges after the release, not {periods + 1}")
    if abs(edges[0] - rises[0]) * frequency > 1e-3:
        raise BenchError(f"the model's first div edge lies {(edges[0] - rises[0]) * 1e12:.1f} ps from the "
                         "transistors' first div rise")
    cycles = np.diff(edges[:periods + 1]) * frequency
    whole = np.round(cycles)
    if np.any(np.abs(cycles - whole) > 1e-3):
        raise BenchError(f"the model's divider counts {cycles.round(4).tolist()} cycles, not whole ones")
    return whole.astype(int)


def divider_timing_errors(counter, release, rises, change, frequency, counts):
    """Periods that a model counter counts differently from the transistors, and the model's counts."""
    found = model_counts(counter, release, rises, change, frequency)
    counts = np.asarray(counts)
    if counts.shape != found.shape:
        raise BenchError(f"{counts.size} transistor counts against {found.size} from the model")
    return int(np.count_nonzero(found != counts)), found


def measure_restart(folder, corner, band, fine):
    """Fixed part of the divider's restart at this corner, and the counts of the four div periods after it
    with a ratio change, from a transistor run at the 2.55 GHz lock code."""
    folder = spicerun.subfolder(folder, "blocks_restart")
    try:
        table = restart_run(folder, corner, band, fine)
        found = restart_edges(table, corner["vdd"])
        periods = restart_periods(table, corner["vdd"], found["release"])
    except MeasureError as error:
        raise BenchError(f"the restart run cannot be read: {error}") from None
    split = restart_split(found["reference"], found["release"], found["f4_rises"], found["div_rise"],
                          found["arrival"], found["period"])
    period = split["period_s"]
    log(f"restart: DCO at {1e-9 / period:.4f} GHz before the release, band {band}, fine {fine}")
    log(f"restart: first div edge {split['delay_s'] * 1e12:.1f} ps after the releasing reference edge at the TDC "
        f"inputs, {(found['arrival'] - found['pad']) * 1e12:.1f} ps after it at the reference pin")
    log(f"restart: div_sync falls at the counter {split['release_s'] * 1e12:.1f} ps after the reference edge, the "
        f"first counted f4 edge comes {(found['first_counted'] - found['release']) * 1e12:.1f} ps after that, and "
        f"the launching f4 edge reaches the TDC's div input in {split['launch_s'] * 1e12:.1f} ps")
    whole = int(np.floor(split["cycles"]))
    log(f"restart: {split['restart_delay_s'] * 1e12:.1f} ps fixed and {split['cycles']:.3f} DCO cycles "
        f"({whole} whole and {split['cycles'] - whole:.3f}) from the free-running divide-by-4, the counter's reset "
        f"recovery not separated")
    return split | ratio_figures(periods, found["release"], 1 / period)


def ratio_figures(periods, release, frequency):
    """First count after the restart, the period in which the new ratio first counts, and the periods that
    the plant's Counter counts differently."""
    rises, counts, change = periods["rises"], periods["counts"], periods["change"]
    changed = change_period(rises, change)
    log(f"restart: div periods 0 to {counts.size - 1} count {', '.join(str(count) for count in counts)} DCO "
        f"cycles, and m1 rises at the counter at {change * 1e9:.4f} ns, "
        f"{(change - rises[changed]) * 1e12:.1f} ps after div rise {changed}")
    first = ratio_first_period(rises, counts, change)
    errors, model = divider_timing_errors(plantmodel.Counter(), release, rises, change, frequency, counts)
    log(f"restart: the plant's Counter counts {', '.join(str(count) for count in model)}, "
        f"{errors} periods off the transistors")
    return {"counts": [int(count) for count in counts], "ratio_change_s": change,
            "restart_first_count": int(counts[0]), "ratio_first_period": first, "divider_timing_errors": errors}


def report(result):
    for target, band, fine, gain in zip(TARGETS_HZ, result["lock_band"], result["lock_fine"],
                                        result["kdco_hz_per_code"]):
        log(f"{target / 1e9:.2f} GHz: band {band}, fine {fine}, {gain / 1e3:.1f} kHz a code")
    log(f"band step {result['band_step_codes']:.0f} fine codes at 2.55 GHz")


def measure(folder, corner):
    """Plant parameters of this corner from one short DCO run and the TDC's short sweep."""
    log(f"block points at {corner['name']}")
    band_hz, fine_gain, fine_bend = measure_dco(Path(folder))
    result = assemble(band_hz, fine_gain, fine_bend, measure_tdc(Path(folder), corner))
    report(result)
    return result
