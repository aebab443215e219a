"""Ormsel model and loop benches"""

import importlib
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loopmeasure  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, figure, log  # noqa: E402

HERE = Path(__file__).resolve().parent
REF_FREQ = 150e6
REF_PERIOD = 1 / REF_FREQ
TARGETS_GHZ = [2.40, 2.55, 2.70, 2.85]
SCAN_BANDS = (0, 4, 8, 12, 15)
FIT_CODES = (102, 512, 921)

SETTLE_CYCLES = 36
SETTLE_RATIO = 0
SETTLE_FINE_OFFSET = 20
SETTLE_ERROR = 200e-12

TRAN_CYCLES = 10
TRAN_RATIO = 1
TRAN_ERROR = 80e-12

# Time-out of one loop run, because the settling run takes about 40 minutes alone at tt
RUN_MINUTES = 80


def words(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count))


# block measurements

def block_bench(name):
    """Import a block bench by its file name, so that its measurement functions can be reused."""
    try:
        return importlib.import_module(name)
    except ImportError as error:
        raise BenchError(f"benches/{name}.py cannot be imported: {error}") from None


def measure_tuning(folder):
    """Tuning curve of the DCO at this corner near the four targets, as {band: (fine codes, frequencies in Hz)}.

    A scan of a few bands at mid-code finds the band nearest to each target, and only those bands are
    measured across the fine range, which keeps the bench within its CPU budget.
    """
    dco = block_bench("dco")
    scan = [(band, 512) for band in SCAN_BANDS]
    found = np.array(dco.frequencies(folder, scan, name="loop_scan")) * 1e9
    for band, value in zip(SCAN_BANDS, found):
        log(f"band {band} at mid-code: {value / 1e9:.4f} GHz")
    if np.any(np.diff(found) <= 0):
        raise BenchError("the DCO frequency does not rise with the band code")
    bands = sorted({nearest_band(found, target * 1e9) for target in TARGETS_GHZ})

    # Measure each band in a run of its own
    # A run that stepped through all of them in turn once stopped on a time step too small in the link load
    # after a band change, while each band alone ran cleanly.
    curve = {}
    for band in bands:
        codes = [(band, code) for code in FIT_CODES]
        values = np.array(dco.frequencies(folder, codes, name=f"loop_band{band}")) * 1e9
        log(f"band {band}: " + ", ".join(f"{value / 1e9:.4f}" for value in values) + " GHz at fine codes "
            + ", ".join(str(code) for code in FIT_CODES))
        curve[band] = (np.array(FIT_CODES), values)
    return curve


def nearest_band(scan, target):
    """Band whose mid-code frequency lies nearest to the target, interpolating the scan in log frequency."""
    position = np.interp(np.log(target), np.log(scan), SCAN_BANDS)
    return int(np.clip(round(position), 0, 15))


def measure_tdc(folder, corner):
    """TDC step and span at this corner, in seconds, from the TDC bench's sweep run in this folder."""
    tdc = block_bench("tdc")
    try:
        _, result, _ = tdc.sweep(folder, corner)
    except tdc.TdcError as error:
        raise BenchError(f"the TDC sweep failed: {error}") from None
    return result["step"], result["span"]


def fit_band(codes, frequencies):
    """Quadratic fit of one band's frequency in GHz over the fine code, with the code centred at 512."""
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float) / 1e9
    if codes.size < 3 or codes.size != frequencies.size:
        raise BenchError(f"a band fit needs three or more points, not {codes.size}")
    if np.any(np.diff(frequencies[np.argsort(codes)]) <= 0):
        raise BenchError("the measured frequency does not rise with the fine code")
    return np.polyfit(codes - 512, frequencies, 2)


def band_frequency(fit, code):
    return 1e9 * np.polyval(fit, code - 512)


def lock_code(fit, target):
    """Fine code at which a fitted band reaches the target frequency, or None when it lies outside 0 to 1023."""
    codes = np.arange(1024)
    values = band_frequency(fit, codes)
    if not values[0] <= target <= values[-1]:
        return None
    return int(codes[np.argmin(np.abs(values - target))])


def lock_point(fits, target):
    """Band and fine code that reach the target with the code nearest to mid-scale."""
    best = None
    for band, fit in fits.items():
        code = lock_code(fit, target)
        if code is not None and (best is None or abs(code - 512) < abs(best[1] - 512)):
            best = (band, code)
    if best is None:
        raise BenchError(f"no measured band reaches {target / 1e9:.3f} GHz")
    return best


def fine_gain(fit, code):
    """Slope of a fitted band at a fine code, in Hz per code."""
    return 1e9 * np.polyval(np.polyder(fit), code - 512)


def fit_expression(fits, vdd):
    """B-source expression of the fitted tuning curve in GHz, of the code bits at the logic's buffers.

    Bands between the fitted ones are interpolated linearly, and a band beyond them takes the nearest one.
    """
    band = "+".join(f"{1 << k}*v(band{k})" for k in range(4))
    fine = "+".join(f"{1 << k}*v(fine{k})" for k in range(10))
    bands = sorted(fits)
    lowest, highest = bands[0], bands[-1]
    clamp = f"min(max(({band})/{vdd:.6g},{lowest}),{highest})"
    x = f"(({fine})/{vdd:.6g}-512)"
    terms = []
    for b in bands:
        a2, a1, a0 = fits[b]
        weight = f"max(0,1-abs({clamp}-{b}))"
        terms.append(f"{weight}*({a0:.9g}+{x}*({a1:.9g}+{x}*{a2:.9g}))")
    return "{" + "+".join(terms) + "}"


# logic in d_cosim

def build_logic(folder, parameters):
    """Compile a copy of the RTL for d_cosim with the given parameters, returning the .vvp file."""
    sys.path.insert(0, str(HERE.parent / "scripts"))
    try:
        import build_cosim
        return build_cosim.build(folder, sorted(parameters.items()))
    except ImportError as error:
        raise BenchError(f"scripts/build_cosim.py cannot be imported: {error}") from None
    except SystemExit as error:
        raise BenchError(f"building the logic failed: {error}") from None


def logic_lines(vvp, vdd, ratio, tdc_code, tdc_sign, div_half, refclk, codes, reset_time=2 * REF_PERIOD,
                preset=None):
    """adc bridges, the d_cosim instance and dac bridges of the logic.

    The vectors are listed from the top bit down, because d_cosim takes the first node as the highest bit.
    With preset (band, fine), each code output drives its node through 1 kohm, about a kit cell's output
    resistance, and the nodes start at the preset code.
    """
    # Name the compiled logic from the run folder
    # ngspice lower-cases the model line, quoted strings too, so a whole path with capitals is not found.
    ratio_bits = [(ratio >> k) & 1 for k in range(2)]
    inputs = [f"{tdc_code}{k}" for k in range(63, -1, -1)]
    inputs += [tdc_sign, div_half, "logicratio1", "logicratio0", "logicstandby", "logicreset", refclk]
    digital_in = [f"d_{name}" for name in inputs]
    outputs = ["logiclossoflock", "logiclock", codes["bias_standby"], codes["sync"], codes["m1"], codes["m0"]]
    outputs += [codes[f"fine{k}"] for k in range(9, -1, -1)]
    outputs += [codes[f"band{k}"] for k in range(3, -1, -1)]
    digital_out = [f"d_{name}" for name in outputs]
    driven = list(outputs)
    lines = [
        f"Vlogicratio0 logicratio0 0 {ratio_bits[0] * vdd}",
        f"Vlogicratio1 logicratio1 0 {ratio_bits[1] * vdd}",
        "Vlogicstandby logicstandby 0 0",
        f"Vlogicreset logicreset 0 pwl(0 0 {reset_time:.6g} 0 {reset_time + 100e-12:.6g} {vdd})",
    ]
    if preset is not None:
        band, fine = preset
        levels = {codes[f"band{k}"]: vdd * ((band >> k) & 1) for k in range(4)}
        levels.update({codes[f"fine{k}"]: vdd * ((fine >> k) & 1) for k in range(10)})
        levels.update({codes[name]: 0.0 for name in ("m0", "m1", "bias_standby")})
        driven = [f"{name}_drive" if name in levels else name for name in outputs]
        lines += [f"Rdrive_{name} {name}_drive {name} 1k" for name in levels]
        lines.append("* The logic's outputs read 0 until its first event, so the run starts from the preset code.")
        lines.append(".ic " + " ".join(f"v({name})={level:.4g}" for name, level in levels.items()))
    lines += [
        f"Alogicin [{' '.join(inputs)}] [{' '.join(digital_in)}] logicin",
        f".model logicin adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
        f"Alogic [{' '.join(digital_in)}] [{' '.join(digital_out)}] logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=100e-12',
        f"Alogicout [{' '.join(digital_out)}] [{' '.join(driven)}] logicout",
        f".model logicout dac_bridge out_low=0 out_high={vdd:.4g} t_rise=50p t_fall=50p",
    ]
    return "\n".join(lines)


def logic_parameters(band, fine, gains):
    parameters = {"PRESET_BAND": band, "PRESET_FINE": fine}
    parameters.update(gains)
    return parameters


def mantissa(name, gain):
    """An 8-bit mantissa and a shift that give the gain within half a mantissa step."""
    for shift in range(15, -1, -1):
        value = round(gain * (1 << shift))
        if 1 <= value <= 255:
            return {f"{name}_MANTISSA": value, f"{name}_SHIFT": shift}
    raise BenchError(f"a gain of {gain:.4g} has no 8-bit mantissa")


def loop_gains(kdco, frequency, step):
    """Loop filter settings for the measured plant.

    The drift G is the change of the TDC code per reference cycle for one fine code. Kp G = 0.112 and
    Ki G = 0.0033 put the crossover near 2.7 MHz and the integral zero near 0.7 MHz.
    """
    drift = REF_PERIOD * kdco / frequency / step
    return mantissa("KP", 0.112 / drift) | mantissa("KI", 0.0033 / drift)


# settling run

def settling_run(folder, corner, fits, step):
    """Mean phase error over the last 16 cycles of the loop closed on the fitted phase integrator.

    The run has a folder of its own, so that it can go on beside the transistor run.
    """
    folder = spicerun.subfolder(folder, "settling")
    vdd = corner["vdd"]
    ratio = SETTLE_RATIO
    target = TARGETS_GHZ[ratio] * 1e9
    band, fine = lock_point(fits, target)
    kdco = fine_gain(fits[band], fine)
    preset = fine + SETTLE_FINE_OFFSET
    log(f"settling run: band {band}, lock code {fine}, preset code {preset}, start error {SETTLE_ERROR * 1e12:.0f} ps")
    vvp = build_logic(folder, logic_parameters(band, preset, loop_gains(kdco, target, step)))

    # Run START on fast edges, so that the loop closes on the third reference cycle
    leave = start_edge(folder, corner, vvp, ratio)
    fast = PREROLL_START + PREROLL_PERIOD * np.arange(leave - (OPEN_CYCLES - 1))
    first = fast[-1] + 1.2e-9
    edges = np.concatenate([fast, first + REF_PERIOD * np.arange(SETTLE_CYCLES + 1)])
    high = np.concatenate([np.full(fast.size, 0.3e-9), np.full(SETTLE_CYCLES + 1, REF_PERIOD / 2)])

    codes = {name: name for name in ["bias_standby", "sync", "m0", "m1"]}
    codes.update({f"band{k}": f"band{k}" for k in range(4)})
    codes.update({f"fine{k}": f"fine{k}" for k in range(10)})
    loads = "\n".join(f"Xqbuf{k} q{k} tdcq{k} vdd vss sg13g2_buf_1" for k in range(64))
    loads += "\nXqbufsign sign tdcsign vdd vss sg13g2_buf_1"
    deck = spicerun.fill(HERE / "loop_settle.sp", {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "REF_PWL": pulse_pwl(edges, vdd, high),
        "FIT": fit_expression({b: fits[b] for b in (band - 1, band, band + 1) if b in fits}, vdd),
        "REF_FREQ": f"{REF_FREQ:.9g}",
        "PHASE0": f"{-REF_FREQ * (first + SETTLE_ERROR):.9g}",
        "TDC_CODE": words("tdcq", 64),
        "TDC_LOADS": loads,
        "LOGIC": logic_lines(vvp, vdd, ratio, "q", "sign", "divhalf", "refclk", codes, RESET_TIME),
        "STEP": "10p",
        "STOP": f"{first + (SETTLE_CYCLES + 0.5) * REF_PERIOD:.9g}",
        "MAX_STEP": f"{REF_PERIOD / 200:.6g}",
        "CODE_VECTORS": " ".join(f"v(fine{k})" for k in range(10)),
    })
    spicerun.run(folder, "settle", deck, minutes=RUN_MINUTES)

    table = spicerun.read_table(folder / "settle.txt")
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(tdcref)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > first - 0.5e-9]
    div_edges = measure.crossings(t, table["v(tdcdiv)"], vdd / 2, "rise")
    errors = loopmeasure.phase_errors(ref_edges, div_edges, REF_PERIOD)
    check_closing(t, table["v(sync)"], ref_edges, vdd)
    fine_codes = sample_code(t, table, "fine", 10, ref_edges[:errors.size], vdd)
    for cycle in range(0, errors.size, 4):
        log(f"settling run cycle {cycle}: error {errors[cycle] * 1e12:.1f} ps, fine code {fine_codes[cycle]}")
    if errors.size < SETTLE_CYCLES:
        raise BenchError(f"the settling run lost the div edge after {errors.size} reference cycles")
    return {"errors": errors, "fine_codes": fine_codes, "settled": loopmeasure.settled_error(errors)}


def record(folder, run, errors, fine_codes):
    """Append a run's phase error and fine code for each reference cycle to lock_transient.csv."""
    path = Path(folder) / "lock_transient.csv"
    lines = [] if path.exists() else ["run,cycle,error_ps,fine"]
    lines += [f"{run},{cycle},{error * 1e12:.2f},{code}" for cycle, (error, code) in enumerate(zip(errors, fine_codes))]
    with path.open("a") as stream:
        stream.write("\n".join(lines) + "\n")


def check_closing(t, sync, ref_edges, vdd):
    """Refuse a run in which the logic did not leave START on the third reference edge."""
    release = measure.crossings(t, sync, vdd / 2, "fall")
    closing = ref_edges[OPEN_CYCLES - 1]
    if release.size == 0 or not closing < release[0] < closing + REF_PERIOD:
        raise BenchError("the logic did not leave START on the third reference edge")


def sample_code(t, table, name, bits, instants, vdd):
    """Code held on the logic's output bits at each instant."""
    code = np.zeros(len(instants), dtype=int)
    for k in range(bits):
        levels = np.interp(instants, t, table[f"v({name}{k})"])
        code += (levels > vdd / 2).astype(int) << k
    return code


# whole loop on transistors

RESET_TIME = 0.5e-9
PREROLL_START = 1e-9
PREROLL_PERIOD = 0.7e-9
PREROLL_EDGES = 40
OPEN_CYCLES = 3


def pulse_pwl(edges, vdd, high, edge=100e-12):
    """PWL points of a clock whose rising edges pass mid-level at the given times, high for high seconds."""
    points = [(0.0, 0.0)]
    for start, high in zip(edges, np.broadcast_to(high, np.shape(edges))):
        points += [(start - edge / 2, 0.0), (start + edge / 2, vdd),
                   (start + high - edge / 2, vdd), (start + high + edge / 2, 0.0)]
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def core_codes():
    codes = {name: name for name in ["bias_standby", "m0", "m1"]}
    codes["sync"] = "logicsync"
    codes.update({f"band{k}": f"band{k}" for k in range(4)})
    codes.update({f"fine{k}": f"fine{k}" for k in range(10)})
    return codes


def start_edge(folder, corner, vvp, ratio):
    """Index of the reference edge on which the logic leaves START, from a run of the logic alone."""
    vdd = corner["vdd"]
    edges = PREROLL_START + PREROLL_PERIOD * np.arange(PREROLL_EDGES)
    sources = "\n".join(f"Vq{k} q{k} 0 0" for k in range(64))
    sources += "\nVsign sign 0 0\nVhalf divhalf 0 0"
    deck = spicerun.fill(HERE / "loop_start.sp", {
        "VDD": f"{vdd:.6g}",
        "REF_PWL": pulse_pwl(edges, vdd, PREROLL_PERIOD / 2),
        "SOURCES": sources,
        "LOGIC": logic_lines(vvp, vdd, ratio, "q", "sign", "divhalf", "refclk", core_codes(), RESET_TIME),
        "STOP": f"{edges[-1] + PREROLL_PERIOD:.6g}",
    })
    spicerun.run(folder, "start", deck)
    table = spicerun.read_table(Path(folder) / "start.txt")
    rises = measure.crossings(table["time"], table["v(refclk)"], vdd / 2, "rise")
    falls = measure.crossings(table["time"], table["v(logicsync)"], vdd / 2, "fall")
    if falls.size == 0:
        raise BenchError(f"the logic kept div_sync asserted through {PREROLL_EDGES} reference edges")
    return int(np.searchsorted(rises, falls[0])) - 1


def bias_point(folder):
    """Node voltages of the bias cell alone at its operating point, named as inside ormsel_core."""
    deck = spicerun.fill(HERE / "loop_bias.sp", {"PRELUDE": spicerun.prelude().strip()})
    text = spicerun.run(folder, "bias", deck)
    skipped = spicerun.resistor_nodes(folder, deck)
    found = {}
    for name, value in re.findall(r"^\s*(vb_\w+|xbias\.\w+)\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        if name not in skipped:
            found[f"xcore.{name}"] = float(value)
    if not {"xcore.vb_dco", "xcore.vb_div", "xcore.vb_drv"} <= set(found):
        raise BenchError("the bias operating point lacks a vb_ output")
    return found


def tran_deck(corner, vvp, ratio, preset, bias, ref_edges, sync_time, stop, frequency, output):
    vdd = corner["vdd"]
    return spicerun.fill(HERE / "loop_tran.sp", {
        "BIAS_NODESETS": "\n".join(f".nodeset v({node})={value:.6g}" for node, value in bias.items()),
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "ROOT": str(HERE.parent),
        "REF_PWL": pulse_pwl(ref_edges, vdd, 0.3e-9),
        "SYNC_TIME": f"{sync_time:.12g}",
        "SYNC_END": f"{sync_time + 100e-12:.12g}",
        "TDC_CODE": words("q", 64),
        "LOGIC": logic_lines(vvp, vdd, ratio, "q", "sign", "divhalf", "refclk", core_codes(), RESET_TIME, preset),
        "STEP": "5p",
        "STOP": f"{stop:.12g}",
        "MAX_STEP": f"{1 / (50 * frequency):.4g}",
        "OUTPUT": output,
        "CODE_VECTORS": " ".join(f"v(fine{k})" for k in range(10)),
    })


def tran_run(folder, corner, fits, step):
    """Ten reference cycles of the transistor loop, started in lock with the first div edge late."""
    vdd = corner["vdd"]
    ratio = TRAN_RATIO
    n = 16 + ratio
    target = TARGETS_GHZ[ratio] * 1e9
    band, fine = lock_point(fits, target)
    kdco = fine_gain(fits[band], fine)
    log(f"transistor run: ratio {ratio}, band {band}, fine code {fine}, start error {TRAN_ERROR * 1e12:.0f} ps")
    vvp = build_logic(folder, logic_parameters(band, fine, loop_gains(kdco, target, step)))

    bias = bias_point(folder)

    # Count the start-up edges that the logic needs before the loop closes on the third reference edge
    leave = start_edge(folder, corner, vvp, ratio)
    count = leave - (OPEN_CYCLES - 1)
    fast = PREROLL_START + PREROLL_PERIOD * np.arange(count)
    log(f"transistor run: the logic leaves START on edge {leave}, so {count} fast edges precede the reference")
    divider_time = n / target
    sync_time = fast[-1] + 1.5e-9 - divider_time / 2 - 0.5e-9

    # Find the first div edge after the restart that leaves room for the fast edges
    stop = sync_time + 2.5 * divider_time + 3e-9
    deck = tran_deck(corner, vvp, ratio, (band, fine), bias, fast, sync_time, stop, target, "first.txt")
    spicerun.run(folder, "first", deck, minutes=RUN_MINUTES)
    table = spicerun.read_table(Path(folder) / "first.txt")
    t = table["time"]
    div_edges = measure.crossings(t, table["v(xcore.tdcdiv)"], vdd / 2, "rise")
    # Skip the first div edge after the restart
    # The ratio register is cleared by sync and loaded when div falls, so the period that the first edge starts
    # still counts 16. The run starts in lock only from the second edge.
    div_edges = div_edges[div_edges > sync_time][1:]
    ref_edges = measure.crossings(t, table["v(xcore.tdcref)"], vdd / 2, "rise")
    if div_edges.size == 0 or ref_edges.size != fast.size:
        raise BenchError(f"the first run gave {div_edges.size} div edges and {ref_edges.size} of {fast.size} reference edges")
    path = ref_edges[-1] - fast[-1]
    starts = div_edges - TRAN_ERROR - path
    spacings = (starts - 1.2e-9 - PREROLL_START) / (count - 1)
    usable = np.nonzero(spacings >= 0.6e-9)[0]
    if usable.size == 0 or spacings[usable[0]] > 2 * PREROLL_PERIOD:
        raise BenchError(f"no div edge after the restart at {sync_time * 1e9:.3f} ns leaves room for the fast edges")
    first, spacing = starts[usable[0]], spacings[usable[0]]
    log(f"transistor run: div edge {div_edges[usable[0]] * 1e9:.4f} ns taken, reference path {path * 1e12:.1f} ps")

    # Fit the fast edges in ahead of the first reference edge
    # They touch neither the DCO nor the divider, so moving them leaves the div edges where they were.
    fast = PREROLL_START + spacing * np.arange(count)

    # Run the loop to the reference edge at which the error ratio is taken
    cycles = TRAN_CYCLES
    edges = np.concatenate([fast, first + REF_PERIOD * np.arange(cycles + 1)])
    stop = first + cycles * REF_PERIOD + 1e-9
    spicerun.run(folder, "tran", tran_deck(corner, vvp, ratio, (band, fine), bias, edges, sync_time, stop, target,
                                            "tran.txt"), minutes=RUN_MINUTES)
    table = spicerun.read_table(Path(folder) / "tran.txt")
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(xcore.tdcref)"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > first - 0.5e-9]
    div_edges = measure.crossings(t, table["v(xcore.tdcdiv)"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > first - 0.5e-9]
    errors = loopmeasure.phase_errors(ref_edges, div_edges, REF_PERIOD)
    fine_codes = sample_code(t, table, "fine", 10, ref_edges[:errors.size], vdd)
    for cycle, error in enumerate(errors):
        log(f"transistor run cycle {cycle}: error {error * 1e12:.1f} ps, fine code {fine_codes[cycle]}")

    check_closing(t, table["v(logicsync)"], ref_edges, vdd)

    dco_edges = measure.crossings(t, table["v(xcore.dcodivp)"] - table["v(xcore.dcodivn)"], 0.0, "rise")
    counts = measure.cycle_counts(dco_edges, div_edges)
    log(f"transistor run: DCO cycles between div edges {' '.join(str(c) for c in counts)}")
    window = t >= ref_edges[OPEN_CYCLES]
    power = loopmeasure.supply_power(t[window], [(corner["vcc"], table["i(vvcc)"][window]),
                                                 (vdd, table["i(vvdd)"][window]),
                                                 (vdd, table["i(vvdddiv)"][window])])
    return {"errors": errors, "fine_codes": fine_codes, "count_errors": measure.count_errors(counts, n),
            "ratio": loopmeasure.error_ratio(errors, TRAN_CYCLES), "power": power}


# model and loop benches

def cpu_seconds():
    """CPU time of this script and of every simulator run it has waited for."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def measure_blocks(folder, corner):
    """Tuning fits and TDC step at this corner, the DCO and the TDC measured side by side."""
    log(f"measuring the blocks at {corner['name']}")
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweep = pool.submit(measure_tdc, spicerun.subfolder(folder, "tdc"), corner)
        curves = measure_tuning(folder)
        step, span = sweep.result()
    fits = {band: fit_band(*curve) for band, curve in curves.items()}
    figure("tdc_step_ps", step * 1e12)
    figure("tdc_span_ps", span * 1e12)
    for ratio, target in enumerate(TARGETS_GHZ):
        band, fine = lock_point(fits, target * 1e9)
        kdco = fine_gain(fits[band], fine)
        figure(f"lock_band_r{ratio}", band)
        figure(f"lock_fine_r{ratio}", fine)
        figure(f"kdco_r{ratio}_mhz_per_code", kdco / 1e6)
    band, fine = lock_point(fits, TARGETS_GHZ[0] * 1e9)
    figure("kdco_mhz_per_code", fine_gain(fits[band], fine) / 1e6)
    return fits, step


def bench():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "loop"):
        raise BenchError("usage: loop.py model|loop")
    corner = spicerun.corner()
    folder = spicerun.workdir()
    (folder / "lock_transient.csv").unlink(missing_ok=True)
    fits, step = measure_blocks(folder, corner)
    if sys.argv[1] == "model":
        log(f"the blocks took {cpu_seconds():.0f} s of CPU")
        return

    # Run the settling run beside the transistor run
    # Each takes one core, and together they are the longest part of any bench.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, folder, corner, fits, step)
        tran = tran_run(folder, corner, fits, step)
        settled = settling.result()
    log(f"the bench took {cpu_seconds():.0f} s of CPU")
    record(folder, "transistor", tran["errors"], tran["fine_codes"])
    record(folder, "settling", settled["errors"], settled["fine_codes"])
    figure("tran_count_errors", tran["count_errors"])
    figure("tran_error_ratio", tran["ratio"])
    figure("power_mw", tran["power"] * 1e3)
    figure("settled_error_ps", settled["settled"] * 1e12)


def checked_bench():
    try:
        bench()
    except measure.MeasureError as error:
        raise BenchError(f"a loop measurement failed: {error}") from None


if __name__ == "__main__":
    spicerun.main(checked_bench)
