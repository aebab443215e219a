"""Ormsel loop bench"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# Import the model package before benches/ goes first on the path, where benches/model.py would shadow it
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
try:
    from model import loop as loopmodel  # noqa: E402
except ImportError:
    loopmodel = None

sys.path.insert(0, str(HERE))
import loopmeasure  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from spicerun import BenchError, figure, log  # noqa: E402

REF_FREQ = 150e6
REF_PERIOD = 1 / REF_FREQ
TARGETS_GHZ = [2.40, 2.55, 2.70, 2.85]
Q16 = 1 << 16

# Fine codes of the short DCO run around the transistor run's lock code
LOCK_SPREAD = 64

SETTLE_RATIO = 0
SETTLE_FINE_OFFSET = 0
SETTLE_ERROR = 150e-12
SETTLE_ERROR_TOLERANCE = 15e-12
SETTLE_CYCLES = 35
SETTLE_AFTER_GEAR = 16
GEAR_WINDOW = 16
SETTLE_MAX_STEP = 1e-9

TRAN_CYCLES = 10
TRAN_RATIO = 1
TRAN_ERROR = 80e-12
TRIGGER_LAG = 10e-12

RESET_TIME = 0.5e-9
PREROLL_START = 1e-9
PREROLL_PERIOD = 0.7e-9
PREROLL_EDGES = 40
PREROLL_GAP = 1.2e-9

# The logic takes codes from the third reference edge after div_sync falls, that is the comparison made on
# the second. Both runs are judged from that second edge, which is the first real one of the transistor run.
FIRST_COMPARISON = 2


def words(prefix, count):
    return " ".join(f"{prefix}{k}" for k in range(count))


def sum_expression(nodes, weights, vdd):
    """B-source expression that reads a set of logic nodes as a number."""
    return "{(" + "+".join(f"{weight}*v({node})" for node, weight in zip(nodes, weights)) + f")/{vdd:.6g}" + "}"


# block measurements

def measure_blocks(folder, corner):
    """Plant parameters at this corner from the model's short block runs."""
    try:
        import blocks
    except ImportError as error:
        raise BenchError(f"benches/blocks.py cannot be imported: {error}") from None
    found = blocks.measure(folder, corner)
    for key in ("band_hz", "fine_gain", "tdc_step_s", "tdc_offset_s", "lock_band", "lock_fine"):
        if key not in found:
            raise BenchError(f"the block measurement gave no {key}")
    if len(found["band_hz"]) != 16 or len(found["lock_band"]) != len(TARGETS_GHZ):
        raise BenchError("the block measurement has the wrong number of bands or targets")
    return found


def plant_fit(parameters, band):
    """Quadratic of a band's frequency in GHz over the fine code less 512, as the model holds it."""
    base = parameters["band_hz"][band] / 1e9
    gain = parameters["fine_gain"]
    bend = parameters.get("fine_bend", 0.0)
    return np.array([base * gain * bend / 2046, base * gain, base])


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
    return 1e9 * np.polyval(fit, np.asarray(code, dtype=float) - 512)


def lock_code(fit, target):
    """Fine code at which a fitted band reaches the target frequency, or None when it lies outside 0 to 1023."""
    codes = np.arange(1024)
    values = band_frequency(fit, codes)
    if not values[0] <= target <= values[-1]:
        return None
    return int(codes[np.argmin(np.abs(values - target))])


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


def local_fit(folder, band, centre):
    """Fit of one band from a short DCO run at three codes around the expected lock code."""
    try:
        import dco
    except ImportError as error:
        raise BenchError(f"benches/dco.py cannot be imported: {error}") from None
    centre = int(np.clip(centre, LOCK_SPREAD, 1023 - LOCK_SPREAD))
    codes = (centre - LOCK_SPREAD, centre, centre + LOCK_SPREAD)
    values = np.array(dco.frequencies(folder, [(band, code) for code in codes], name="lock_band")) * 1e9
    log(f"band {band}: " + ", ".join(f"{value / 1e9:.5f}" for value in values) + " GHz at fine codes "
        + ", ".join(str(code) for code in codes))
    return fit_band(codes, values)


# logic in d_cosim

def rtl_text():
    path = HERE.parent / "rtl" / "ormsel_logic.sv"
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def normalised_gains():
    """Kp G and Ki G that the RTL holds as its defaults, as fractions."""
    text = rtl_text()
    found = {}
    for name in ("KP_NORMALISED", "KI_NORMALISED"):
        match = re.search(rf"{name}\s*=\s*16'd(\d+)", text)
        if not match:
            raise BenchError(f"rtl/ormsel_logic.sv has no default for {name}")
        found[name] = int(match.group(1)) / Q16
    return found["KP_NORMALISED"], found["KI_NORMALISED"]


def logic_parameters(band, fine, period_steps, drift):
    """RTL parameters that start the logic tracking in the high gear from the given codes."""
    if "PRESET_TRACK" not in rtl_text():
        raise BenchError("rtl/ormsel_logic.sv has no PRESET_TRACK, so the logic cannot start in lock")
    period = int(round(period_steps))
    drift_code = int(round(drift * Q16))
    if not 1 <= period <= 255 or not 1 <= drift_code < Q16:
        raise BenchError(f"P of {period_steps:.3g} or G of {drift:.4g} does not fit the logic's parameters")
    return {"PRESET_TRACK": 1, "PRESET_BAND": band, "PRESET_FINE": fine, "PRESET_PERIOD_STEPS": period,
            "PRESET_DRIFT": drift_code}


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


def logic_lines(vvp, vdd, ratio, tdc_code, tdc_sign, div_half, refclk, codes, reset_time=RESET_TIME,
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


def pulse_pwl(edges, vdd, high, edge=100e-12):
    """PWL points of a clock whose rising edges pass mid-level at the given times, high for high seconds."""
    points = [(0.0, 0.0)]
    for start, width in zip(edges, np.broadcast_to(high, np.shape(edges))):
        points += [(start - edge / 2, 0.0), (start + edge / 2, vdd),
                   (start + width - edge / 2, vdd), (start + width + edge / 2, 0.0)]
    return " ".join(f"{t:.12g} {v:.6g}" for t, v in points)


def core_codes():
    codes = {name: name for name in ["bias_standby", "m0", "m1"]}
    codes["sync"] = "logicsync"
    codes.update({f"band{k}": f"band{k}" for k in range(4)})
    codes.update({f"fine{k}": f"fine{k}" for k in range(10)})
    return codes


def release_edge(folder, corner, vvp, ratio):
    """Index of the reference edge on which the logic lets div_sync fall, from a run of the logic alone."""
    vdd = corner["vdd"]
    edges = PREROLL_START + PREROLL_PERIOD * np.arange(PREROLL_EDGES)
    sources = "\n".join(f"Vq{k} q{k} 0 0" for k in range(64))
    sources += "\nVsign sign 0 0\nVhalf divhalf 0 0"
    deck = spicerun.fill(HERE / "loop_start.sp", {
        "VDD": f"{vdd:.6g}",
        "REF_PWL": pulse_pwl(edges, vdd, PREROLL_PERIOD / 2),
        "SOURCES": sources,
        "LOGIC": logic_lines(vvp, vdd, ratio, "q", "sign", "divhalf", "refclk", core_codes()),
        "STOP": f"{edges[-1] + PREROLL_PERIOD:.6g}",
    })
    spicerun.run(folder, "start", deck)
    table = spicerun.read_table(Path(folder) / "start.txt")
    rises = measure.crossings(table["time"], table["v(refclk)"], vdd / 2, "rise")
    falls = measure.crossings(table["time"], table["v(logicsync)"], vdd / 2, "fall")
    if falls.size == 0:
        raise BenchError(f"the logic kept div_sync asserted through {PREROLL_EDGES} reference edges")
    return int(np.searchsorted(rises, falls[0])) - 1


def check_release(t, sync, edges, index, vdd):
    """Refuse a run in which the logic's div_sync did not fall just after the given reference edge."""
    release = measure.crossings(t, sync, vdd / 2, "fall")
    if release.size == 0 or index + 1 >= edges.size or not edges[index] < release[0] < edges[index + 1]:
        raise BenchError(f"the logic did not release div_sync just after reference edge {index}")


# cycle records

def sample_code(t, table, name, bits, instants, vdd):
    """Code held on the logic's output bits at each instant."""
    code = np.zeros(len(instants), dtype=int)
    for k in range(bits):
        levels = np.interp(instants, t, table[f"v({name}{k})"])
        code += (levels > vdd / 2).astype(int) << k
    return code


def cycle_record(t, table, ref_edges, div_edges, errors, vdd):
    """Per reference cycle: the edges, the phase error, the TDC reading of that comparison and the fine code.

    The TDC reading is taken just before the next reference edge, where the logic reads it, and the fine
    code at the cycle's own reference edge.
    """
    count = min(errors.size, ref_edges.size - 1)
    if count < 1:
        raise BenchError("the run ends before the first TDC reading is taken")
    reads = ref_edges[1:count + 1] - 20e-12
    ones = np.rint(np.interp(reads, t, table["v(tdcones)"])).astype(int)
    signs = (np.interp(reads, t, table["v(sign)"]) > vdd / 2).astype(int)
    paired = np.array([div_edges[np.argmin(np.abs(div_edges - edge))] for edge in ref_edges[:count]])
    return {
        "ref": ref_edges[:count], "div": paired, "errors": errors[:count], "ones": ones, "signs": signs,
        "fine": sample_code(t, table, "fine", 10, ref_edges[:count], vdd),
    }


def log_record(run, record):
    for cycle in range(record["errors"].size):
        log(f"{run} run cycle {cycle}: reference {record['ref'][cycle] * 1e9:.4f} ns, div "
            f"{record['div'][cycle] * 1e9:.4f} ns, error {record['errors'][cycle] * 1e12:.1f} ps, TDC "
            f"{record['ones'][cycle]} ones sign {record['signs'][cycle]}, fine code {record['fine'][cycle]}")


def write_record(folder, run, record):
    """Append a run's cycles to lock_transient.csv in the run folder."""
    path = Path(folder) / "lock_transient.csv"
    lines = [] if path.exists() else ["run,cycle,reference_ns,div_ns,error_ps,tdc_ones,tdc_sign,fine"]
    for cycle in range(record["errors"].size):
        lines.append(f"{run},{cycle},{record['ref'][cycle] * 1e9:.5f},{record['div'][cycle] * 1e9:.5f},"
                     f"{record['errors'][cycle] * 1e12:.2f},{record['ones'][cycle]},{record['signs'][cycle]},"
                     f"{record['fine'][cycle]}")
    with path.open("a") as stream:
        stream.write("\n".join(lines) + "\n")


def gear_shift(ones, taps=64):
    """Cycle after which the high gear has ended: the end of the first 16-cycle window without a saturated
    code, the windows counted from the first code that the logic takes."""
    saturated = (np.asarray(ones) <= 0) | (np.asarray(ones) >= taps)
    for end in range(GEAR_WINDOW, saturated.size + 1, GEAR_WINDOW):
        if not saturated[end - GEAR_WINDOW:end].any():
            return end
    raise BenchError("no 16-cycle window of the settling run is free of saturated TDC codes")


# settling run

def settling_run(folder, corner, parameters):
    """The loop closed on the transistor TDC and the RTL, with the DCO and dividers replaced by a phase
    integrator fitted to this corner's tuning curve.

    The run has a folder of its own, so that it can go on beside the transistor run.
    """
    folder = spicerun.subfolder(folder, "settling")
    vdd = corner["vdd"]
    ratio = SETTLE_RATIO
    band = int(parameters["lock_band"][ratio])
    fits = {b: plant_fit(parameters, b) for b in (band - 1, band, band + 1) if 0 <= b < 16}
    target = TARGETS_GHZ[ratio] * 1e9
    fine = lock_code(fits[band], target)
    if fine is None:
        raise BenchError(f"band {band} does not reach {target / 1e9:.2f} GHz in the fitted tuning curve")
    preset = fine + SETTLE_FINE_OFFSET
    step = parameters["tdc_step_s"]
    drift = REF_PERIOD * fine_gain(fits[band], fine) / target / step
    log(f"settling run: band {band}, lock code {fine}, preset code {preset}, P {1 / (target * step):.1f}, "
        f"G {drift:.4f}")
    vvp = build_logic(folder, logic_parameters(band, preset, 1 / (target * step), drift))

    # Step the logic's wake-up on fast edges and let the real ones begin on the edge that releases div_sync
    release = release_edge(folder, corner, vvp, ratio)
    fast = PREROLL_START + PREROLL_PERIOD * np.arange(release)
    first = fast[-1] + PREROLL_GAP
    edges = np.concatenate([fast, first + REF_PERIOD * np.arange(SETTLE_CYCLES + 2)])
    high = np.concatenate([np.full(fast.size, 0.3e-9), np.full(SETTLE_CYCLES + 2, REF_PERIOD / 2)])

    codes = {name: name for name in ["bias_standby", "sync", "m0", "m1"]}
    codes.update({f"band{k}": f"band{k}" for k in range(4)})
    codes.update({f"fine{k}": f"fine{k}" for k in range(10)})
    values = {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "REF_PWL": pulse_pwl(edges, vdd, high),
        "TDC_REF_PWL": pulse_pwl(edges[fast.size:], vdd, REF_PERIOD / 2),
        "FIT": fit_expression(fits, vdd),
        "REF_FREQ": f"{REF_FREQ:.9g}",
        "ONES": sum_expression([f"q{k}" for k in range(64)], [1] * 64, vdd),
        "LOGIC": logic_lines(vvp, vdd, ratio, "q", "sign", "divhalf", "refclk", codes),
        "STEP": "10p",
        "MAX_STEP": f"{SETTLE_MAX_STEP:.6g}",
        "CODE_VECTORS": " ".join(f"v(fine{k})" for k in range(10)),
    }

    # Find the step that the restart gives by itself, with the TDC's inputs as its only load
    # The TDC's outputs are held low, which the logic sees only after the cycles that this run holds.
    loads = "\n".join(f"Vqlow{k} q{k} 0 0" for k in range(64)) + "\nVsignlow sign 0 0"
    inputs = ("Xtdcref tdcref tdcrefmid tdcrefout vdd vss tdc_input\n"
              "Xtdcdiv tdcdiv tdcdivmid tdcdivout vdd vss tdc_stage")
    deck = spicerun.fill(HERE / "loop_settle.sp", values | {
        "NAME": "restart", "TDC": inputs, "TDC_LOADS": loads, "RESTART": "0",
        "STOP": f"{first + (FIRST_COMPARISON + 0.5) * REF_PERIOD:.9g}"})
    spicerun.run(folder, "restart", deck)
    table = spicerun.read_table(folder / "restart.txt")
    natural = float(comparisons(table, first, vdd)[2][0])
    restart = -(SETTLE_ERROR - natural) / REF_PERIOD
    log(f"settling run: the restart alone gives {natural * 1e12:.1f} ps, so the divider restarts at "
        f"{restart:+.4f} of a cycle for a {SETTLE_ERROR * 1e12:.0f} ps step")

    # Close the loop on the transistor TDC
    loads = "\n".join(f"Xqbuf{k} q{k} tdcq{k} vdd vss sg13g2_buf_1" for k in range(64))
    loads += "\nXqbufsign sign tdcsign vdd vss sg13g2_buf_1"
    deck = spicerun.fill(HERE / "loop_settle.sp", values | {
        "NAME": "settle", "TDC": f"Xtdc vdd vss tdcref tdcdiv {words('tdcq', 64)} tdcsign tdc",
        "TDC_LOADS": loads, "RESTART": f"{restart:.6f}",
        "STOP": f"{first + (SETTLE_CYCLES + 1.2) * REF_PERIOD:.9g}"})
    spicerun.run(folder, "settle", deck)

    table = spicerun.read_table(folder / "settle.txt")
    t = table["time"]
    clock_edges = measure.crossings(t, table["v(refclk)"], vdd / 2, "rise")
    check_release(t, table["v(sync)"], clock_edges, release, vdd)
    ref_edges, div_edges, errors = comparisons(table, first, vdd)
    record = cycle_record(t, table, ref_edges, div_edges, errors, vdd)
    log_record("settling", record)
    if abs(errors[0] - SETTLE_ERROR) > SETTLE_ERROR_TOLERANCE:
        raise BenchError(f"the settling run starts from {errors[0] * 1e12:.1f} ps, not "
                         f"{SETTLE_ERROR * 1e12:.0f} ps")
    shift = gear_shift(record["ones"])
    log(f"settling run: the high gear ends after cycle {shift - 1}, and the run holds {errors.size} cycles")
    if errors.size < shift + SETTLE_AFTER_GEAR:
        raise BenchError(f"the settling run holds {errors.size} cycles, fewer than {SETTLE_AFTER_GEAR} past the "
                         f"gear shift after cycle {shift - 1}")
    return {"record": record, "settled": loopmeasure.settled_error(errors), "band": band, "lock": fine,
            "preset": preset, "gear_cycles": shift}


def comparisons(table, first, vdd):
    """Reference and div edges at the TDC's inputs and the phase errors between them, from the first
    comparison that the logic takes."""
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(tdcref)"], vdd / 2, "rise")[FIRST_COMPARISON:]
    div_edges = measure.crossings(t, table["v(tdcdiv)"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > first]
    if ref_edges.size == 0 or div_edges.size == 0:
        raise BenchError("the run holds no comparison at the TDC")
    return ref_edges, div_edges, loopmeasure.phase_errors(ref_edges, div_edges, REF_PERIOD)


# whole loop on transistors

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


def reference_path(folder):
    """Delay from the reference source to the TDC's reference input, with the TDC as its load."""
    deck = spicerun.fill(HERE / "loop_path.sp", {"PRELUDE": spicerun.prelude(stdcells=True).strip(),
                                                  "TDC_CODE": words("tdcq", 64)})
    spicerun.run(folder, "path", deck)
    table = spicerun.read_table(Path(folder) / "path.txt")
    vdd = float(np.max(table["v(vdd)"]))
    source = measure.crossings(table["time"], table["v(refsource)"], vdd / 2, "rise")
    arrival = measure.crossings(table["time"], table["v(tdcref)"], vdd / 2, "rise")
    if source.size != 1 or arrival.size != 1 or not 0 < arrival[0] - source[0] < 1e-9:
        raise BenchError("the reference path run gave no single edge at the TDC")
    return float(arrival[0] - source[0])


def tran_run(folder, corner, parameters, fit, fine):
    """Ten reference cycles of the transistor loop, started in lock with the first div edge late."""
    vdd = corner["vdd"]
    ratio = TRAN_RATIO
    n = 16 + ratio
    band = int(parameters["lock_band"][ratio])
    target = TARGETS_GHZ[ratio] * 1e9
    step = parameters["tdc_step_s"]
    frequency = band_frequency(fit, fine)
    drift = REF_PERIOD * fine_gain(fit, fine) / target / step
    log(f"transistor run: ratio {ratio}, band {band}, fine code {fine} at {frequency / 1e9:.5f} GHz, "
        f"P {1 / (target * step):.1f}, G {drift:.4f}, start error {TRAN_ERROR * 1e12:.0f} ps")
    vvp = build_logic(folder, logic_parameters(band, fine, 1 / (target * step), drift))
    bias = bias_point(folder)
    path = reference_path(spicerun.subfolder(folder, "path"))
    release = release_edge(folder, corner, vvp, ratio)

    # Step the logic through its wake-up on fast edges, the last of them just before the comparison it takes
    count = release + FIRST_COMPARISON
    fast = PREROLL_START + PREROLL_PERIOD * np.arange(count)
    log(f"transistor run: the logic releases div_sync on edge {release}, so {count} fast edges precede the "
        f"reference; reference path {path * 1e12:.1f} ps")

    # Restart the divider so that its first edge comes during the fast edges
    # The reference then starts on a trigger from that edge. The period that the first edge starts still
    # counts 16, because the ratio register is cleared by sync and loaded when div falls.
    sync_time = max(3e-9, fast[-1] + PREROLL_GAP - REF_PERIOD)
    arm = sync_time + 0.2e-9
    delay = 16 / frequency - TRAN_ERROR - path - TRIGGER_LAG
    stop = sync_time + 0.5 * n / frequency + 1e-9 + 16 / frequency + TRAN_CYCLES * REF_PERIOD + 1e-9

    deck = spicerun.fill(HERE / "loop_tran.sp", {
        "BIAS_NODESETS": "\n".join(f".nodeset v({node})={value:.6g}" for node, value in bias.items()),
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "ROOT": str(HERE.parent),
        "REF_PWL": pulse_pwl(fast, vdd, 0.3e-9),
        "ARM": f"{arm:.12g}",
        "DELAY": f"{delay:.12g}",
        "REF_FREQ": f"{REF_FREQ:.9g}",
        "SYNC_TIME": f"{sync_time:.12g}",
        "SYNC_END": f"{sync_time + 100e-12:.12g}",
        "TDC_CODE": words("q", 64),
        "ONES": sum_expression([f"q{k}" for k in range(64)], [1] * 64, vdd),
        "LOGIC": logic_lines(vvp, vdd, ratio, "q", "sign", "divhalf", "refclk", core_codes(), preset=(band, fine)),
        "STEP": "5p",
        "STOP": f"{stop:.12g}",
        "MAX_STEP": f"{1 / (50 * frequency):.4g}",
        "CODE_VECTORS": " ".join(f"v(fine{k})" for k in range(10)),
    })
    spicerun.run(folder, "tran", deck)

    table = spicerun.read_table(Path(folder) / "tran.txt")
    t = table["time"]
    ref_edges = measure.crossings(t, table["v(xcore.tdcref)"], vdd / 2, "rise")
    if ref_edges.size < count + TRAN_CYCLES + 1:
        raise BenchError(f"the run holds {ref_edges.size} reference edges, fewer than {count + TRAN_CYCLES + 1}")
    check_release(t, table["v(logicsync)"], ref_edges, release, vdd)
    if ref_edges[count] - ref_edges[count - 1] < PREROLL_GAP:
        raise BenchError(f"the first div edge came too early: the reference began "
                         f"{(ref_edges[count] - ref_edges[count - 1]) * 1e9:.2f} ns after the last fast edge")
    ref_edges = ref_edges[count:]
    div_edges = measure.crossings(t, table["v(xcore.tdcdiv)"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > sync_time]
    errors = loopmeasure.phase_errors(ref_edges, div_edges, REF_PERIOD)
    record = cycle_record(t, table, ref_edges, div_edges, errors, vdd)
    log_record("transistor", record)

    difference = table["v(xcore.dcodivp)"] - table["v(xcore.dcodivn)"]
    judged = div_edges[div_edges > ref_edges[0] - 0.5 * REF_PERIOD]
    counts, wrong = loopmeasure.divider_counts(measure.crossings(t, difference, 0.0, "rise"),
                                               measure.crossings(t, difference, 0.0, "fall"), judged, n)
    log(f"transistor run: DCO cycles between div edges {' '.join(str(c) for c in counts)}")
    window = t >= ref_edges[0]
    power = loopmeasure.supply_power(t[window], [(corner["vcc"], table["i(vvcc)"][window]),
                                                 (vdd, table["i(vvdd)"][window]),
                                                 (vdd, table["i(vvdddiv)"][window])])
    return {"record": record, "count_errors": wrong,
            "ratio": loopmeasure.error_ratio(errors, TRAN_CYCLES), "power": power}


def transistor_part(folder, corner, parameters):
    """The lock band measured around its lock code, then the transistor run, in a folder of their own."""
    folder = spicerun.subfolder(folder, "transistor")
    band = int(parameters["lock_band"][TRAN_RATIO])
    fit = local_fit(folder, band, int(parameters["lock_fine"][TRAN_RATIO]))
    fine = lock_code(fit, TARGETS_GHZ[TRAN_RATIO] * 1e9)
    if fine is None:
        raise BenchError(f"band {band} does not reach {TARGETS_GHZ[TRAN_RATIO]:.2f} GHz")
    return tran_run(folder, corner, parameters, fit, fine)


# comparison with the model

def model_comparison(parameters, settled):
    """Settling time and overshoot of the model after the settling run's own step, against the run's."""
    if loopmodel is None:
        raise BenchError("model/loop.py cannot be imported, so the settling run has nothing to compare with")
    kp, ki = normalised_gains()
    errors = settled["record"]["errors"]
    gains = {"kp_normalised": kp, "ki_normalised": ki, "high_gear_cycles": settled["gear_cycles"]}
    try:
        offset = settled["preset"] - loopmodel.lock_code(parameters, settled["band"], SETTLE_RATIO)
        predicted = np.asarray(loopmodel.phase_step(parameters, gains, float(errors[0]), offset, errors.size,
                                                    ratio=SETTLE_RATIO), dtype=float)
    except (loopmodel.ModelError, KeyError, ValueError) as error:
        raise BenchError(f"the model's phase step failed: {error}") from None
    found = {}
    for name, values in (("model", predicted), ("settling run", errors)):
        found[name] = (loopmeasure.settling_time(values), loopmeasure.overshoot(values))
        log(f"{name}: settles in {found[name][0]:.2f} cycles, overshoot {found[name][1] * 100:.1f} % of the step")
    return (loopmeasure.settling_disagreement(found["model"][0], found["settling run"][0]),
            loopmeasure.overshoot_disagreement(found["model"][1], found["settling run"][1]))


# bench

def bench():
    if len(sys.argv) != 2 or sys.argv[1] != "loop":
        raise BenchError("usage: loop.py loop")
    corner = spicerun.corner()
    folder = spicerun.workdir()
    (folder / "lock_transient.csv").unlink(missing_ok=True)
    parameters = measure_blocks(folder, corner)
    log(f"the blocks took {spicerun.cpu_seconds():.0f} s of CPU")

    figure("tdc_offset_ps", parameters["tdc_offset_s"] * 1e12)

    # Run the settling run beside the transistor part
    # Each takes one core, and together they are the longest part of any bench.
    with ThreadPoolExecutor(max_workers=2) as pool:
        settling = pool.submit(settling_run, folder, corner, parameters)
        tran = transistor_part(folder, corner, parameters)
        log(f"the transistor part ended with {spicerun.cpu_seconds():.0f} s of CPU taken")
        write_record(folder, "transistor", tran["record"])
        figure("tran_count_errors", tran["count_errors"])
        figure("tran_error_ratio", tran["ratio"])
        figure("power_mw", tran["power"] * 1e3)
        settled = settling.result()
    log(f"the bench took {spicerun.cpu_seconds():.0f} s of CPU")
    write_record(folder, "settling", settled["record"])
    figure("settled_error_ps", settled["settled"] * 1e12)
    settling_pct, overshoot_pct = model_comparison(parameters, settled)
    figure("settling_error_pct", settling_pct)
    figure("overshoot_error_pct", overshoot_pct)


def checked_bench():
    try:
        bench()
    except measure.MeasureError as error:
        raise BenchError(f"a loop measurement failed: {error}") from None


if __name__ == "__main__":
    spicerun.main(checked_bench)
