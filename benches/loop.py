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

# Step run: a phase step applied to the locked loop, judged in a band around the rest level
STEP_RATIO = 0
STEP_SIZE = 200e-12
STEP_EDGE = 10
STEP_BAND = 0.1
STEP_HOLD = 8
SETTLED_WINDOW = 16
MODEL_CYCLES = 400

# The run lasts this many comparisons after the step at every corner, 1.5 times the slowest model settling
# of the design (52.8 cycles at ss_hot in an unfinished clean-clone run at fc22a2c), and the settled error is taken
# over its last SETTLED_WINDOW.
AFTER_CYCLES = 80

# Cycles before the step over which the model's band is matched to the run's own drift
ANCHOR_FROM = 2
# The DCO's frequency settles within about 0.2 fine codes 40 ns after the operating point at tt, so the step
# run's first real reference edge comes no earlier
STEP_SETTLE = 40e-9
# Largest difference, in fine codes, between the logic's codes and the model's filter on the same TDC codes
REPLAY_TOLERANCE = 1

# Fixed-code runs that fit the lock code in the step deck itself
# The DCO's period falls by about 0.1 ps over the first 20 ns after the operating point at tt, about two
# fine codes, as its bias settles, so the frequency is taken after that.
FIT_SPREAD = 32
FIT_FROM = 20e-9
FIT_STOP = 32e-9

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
    """RTL parameters that start the logic tracking from the given codes."""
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


def build_bench_logic(folder, parameters):
    """Compile the step run's bench module around the RTL, returning the .vvp file."""
    sys.path.insert(0, str(HERE.parent / "scripts"))
    try:
        import build_cosim
        return build_cosim.build(folder, sorted(parameters.items()), top="loop_step_cosim",
                                 wrapper=HERE / "loop_cosim.sv")
    except ImportError as error:
        raise BenchError(f"scripts/build_cosim.py cannot be imported: {error}") from None
    except SystemExit as error:
        raise BenchError(f"building the step run's logic failed: {error}") from None


def code_levels(band, fine, vdd):
    """Voltage of each band and fine code bit, named as the logic's outputs."""
    levels = {f"band{k}": vdd * ((band >> k) & 1) for k in range(4)}
    levels.update({f"fine{k}": vdd * ((fine >> k) & 1) for k in range(10)})
    return levels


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
        levels = {codes[name]: level for name, level in code_levels(band, fine, vdd).items()}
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


# step run

def held_codes(band, fine, vdd):
    """Sources that hold the DCO's codes through the same 1 kohm as the logic's outputs."""
    levels = code_levels(band, fine, vdd)
    lines = [f"Vhold_{name} {name}_drive 0 {level:.4g}\nRdrive_{name} {name}_drive {name} 1k"
             for name, level in levels.items()]
    lines.append("Vholdstandby bias_standby 0 0")
    return "\n".join(lines)


def step_logic_lines(vvp, vdd, ratio, band, fine, reset_time=RESET_TIME):
    """Bridges and the d_cosim instance of the logic with the bench's divider and TDC.

    The vectors are listed from the top bit down. The DCO's edges are taken where its two div outputs
    cross, and each code output drives its node through 1 kohm from the preset code.
    """
    ratio_bits = [(ratio >> k) & 1 for k in range(2)]
    inputs = ["tdcref", "logicratio1", "logicratio0", "logicstandby", "logicreset", "refclk"]
    outputs = ["logicdiv", "logiclossoflock", "logiclock", "bias_standby", "logicsync", "logicm1",
               "logicm0"]
    outputs += [f"fine{k}_drive" for k in range(9, -1, -1)]
    outputs += [f"band{k}_drive" for k in range(3, -1, -1)]
    levels = code_levels(band, fine, vdd)
    lines = [
        f"Vlogicratio0 logicratio0 0 {ratio_bits[0] * vdd}",
        f"Vlogicratio1 logicratio1 0 {ratio_bits[1] * vdd}",
        "Vlogicstandby logicstandby 0 0",
        f"Vlogicreset logicreset 0 pwl(0 0 {reset_time:.6g} 0 {reset_time + 100e-12:.6g} {vdd})",
    ]
    lines += [f"Rdrive_{name} {name}_drive {name} 1k" for name in levels]
    lines.append("* The logic's outputs read 0 until its first event, so the run starts from the preset code.")
    lines.append(".ic " + " ".join(f"v({name})={level:.4g}" for name, level in levels.items()))
    lines += [
        "Adcoin [dcodiff] [d_dco] dcoin",
        ".model dcoin adc_bridge in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12",
        f"Alogicin [{' '.join(inputs)}] [{' '.join('d_' + name for name in inputs)}] logicin",
        f".model logicin adc_bridge in_low={vdd / 2:.4g} in_high={vdd / 2:.4g} rise_delay=1e-12 fall_delay=1e-12",
        f"Alogic [d_dco {' '.join('d_' + name for name in inputs)}] [{' '.join('d_' + name for name in outputs)}] "
        "logic",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{Path(vvp).name}"] delay=100e-12',
        f"Alogicout [{' '.join('d_' + name for name in outputs)}] [{' '.join(outputs)}] logicout",
        f".model logicout dac_bridge out_low=0 out_high={vdd:.4g} t_rise=50p t_fall=50p",
    ]
    return "\n".join(lines)


def step_values(bias):
    return {
        "PRELUDE": spicerun.prelude(stdcells=True).strip(),
        "BIAS_NODESETS": "\n".join(f".nodeset v({node})={value:.6g}" for node, value in bias.items()),
        "STEP": "10p",
    }


def carry_code(centre):
    """The multiple of 128 nearest a code, where the fine DAC's groups take over from its ladder."""
    step = loopmodel.CARRY_CODES
    return int(np.clip(step * round(centre / step), step, 1024 - step))


def carry_fit(codes, frequencies, bend):
    """Frequency at code 512, gain in Hz a code at 512 and the step in codes at each multiple of 128, from held
    codes on both sides of a carry, with the bend of the block measurement.

    Returns (base_hz, gain_hz, carry, worst), worst being the largest misfit in codes.
    """
    codes = np.asarray(codes, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.size < 4 or codes.size != frequencies.size or not np.all(np.isfinite(frequencies)):
        raise BenchError(f"a fit across a carry needs four or more finite points, not {frequencies.size}")
    groups = np.floor(codes / loopmodel.CARRY_CODES) - 512 // loopmodel.CARRY_CODES
    if np.unique(groups).size < 2:
        raise BenchError("the held codes do not lie on both sides of a carry")
    offset = codes - 512
    columns = np.column_stack([np.ones(codes.size), offset + bend * offset**2 / 2048, groups])
    (base, gain, step), *_ = np.linalg.lstsq(columns, frequencies, rcond=None)
    if not gain > 0:
        raise BenchError("the held codes give a frequency that does not rise with the code")
    worst = float(np.max(np.abs(columns @ np.array([base, gain, step]) - frequencies)) / gain)
    return float(base), float(gain), float(step / gain), worst


def step_fit(folder, corner, band, centre, bias, parameters, target):
    """The lock band in the step deck: short runs at held codes on both sides of centre and across the nearest
    carry, at the step run's own time step.

    The DCO's load in this deck is not the divider bench's, so the lock code is taken here.
    """
    vdd = corner["vdd"]
    centre = int(np.clip(round(centre), FIT_SPREAD, 1023 - FIT_SPREAD))
    carry = carry_code(centre)
    codes = (centre - FIT_SPREAD, centre + FIT_SPREAD, carry - 1, carry)
    frequencies = []
    for code in codes:
        name = f"fit{code}"
        deck = spicerun.fill(HERE / "loop_step.sp", step_values(bias) | {
            "REF_PWL": "0 0 1e-9 0", "LOGIC": held_codes(band, code, vdd), "NAME": name,
            "STOP": f"{FIT_STOP:.6g}", "MAX_STEP": f"{1 / (50 * target):.4g}", "SAVES": "v(dcodiff)"})
        spicerun.run(folder, name, deck)
        table = spicerun.read_table(folder / f"{name}.txt")
        rises = measure.crossings(table["time"], table["v(dcodiff)"], 0.0, "rise")
        rises = rises[rises > FIT_FROM]
        if rises.size < 5:
            raise BenchError(f"the DCO gave {rises.size} edges after {FIT_FROM * 1e9:.0f} ns at fine code {code}")
        frequencies.append((rises.size - 1) / (rises[-1] - rises[0]))
    log(f"step run: band {band}: " + ", ".join(f"{value / 1e9:.6f}" for value in frequencies)
        + " GHz at fine codes " + ", ".join(str(code) for code in codes) + " in the step deck")
    base, gain, step, worst = carry_fit(codes, frequencies, parameters.get("fine_bend", 0.0))
    log(f"step run: gain {gain / 1e3:.2f} kHz a code at code 512, a step of {step:+.2f} codes at each carry, "
        f"every point within {worst:.2f} codes of the fit")
    return {"base_hz": base, "gain_hz": gain, "bend": parameters.get("fine_bend", 0.0), "carry": step}


def step_plant(parameters, band, fit):
    """The model's plant with the band in use taken from the step deck's fit."""
    plant = dict(parameters)
    plant["band_hz"] = list(parameters["band_hz"])
    plant["band_hz"][band] = fit["base_hz"]
    plant["fine_gain"] = fit["gain_hz"] / fit["base_hz"]
    plant["fine_bend"] = fit["bend"]
    plant["fine_carry"] = fit["carry"]
    return plant


def model_record(plant, gains, start_error, fine_offset, cycles, ratio, band, lead_codes=()):
    """The model's phase errors and applied codes after a step, with the plant and gains of the step run."""
    if loopmodel is None:
        raise BenchError("model/loop.py cannot be imported, so the step run has nothing to compare with")
    try:
        errors, applied = loopmodel.simulate(plant, gains, start_error, fine_offset, cycles, ratio=ratio, band=band,
                                             lead_codes=lead_codes)
    except (loopmodel.ModelError, KeyError, ValueError) as error:
        raise BenchError(f"the model's phase step failed: {error}") from None
    return np.asarray(errors, dtype=float), np.asarray(applied, dtype=int)


def anchored_plant(plant, band, errors, applied, ratio, first=ANCHOR_FROM):
    """The plant with the band scaled so that the codes applied give the run's own mean phase drift.

    errors[k] is the error at reference edge k and applied[k] the code that held from edge k to edge k + 1,
    both before the step, so each difference of errors from cycle first on is one period of the run.
    """
    errors = np.asarray(errors, dtype=float)
    applied = np.asarray(applied, dtype=int)
    if errors.size != applied.size or errors.size - first < 3:
        raise BenchError(f"{errors.size} cycles before the step leave too few to match the model's band to")
    codes = applied[first:-1]
    periods = (16 + ratio) / loopmodel.dco_frequency(plant, band, codes)
    drift = np.diff(errors[first:])
    scale = float(np.mean(periods) / (REF_PERIOD + np.mean(drift)))
    anchored = dict(plant)
    anchored["band_hz"] = list(plant["band_hz"])
    anchored["band_hz"][band] = plant["band_hz"][band] * scale
    return anchored, scale


def replay(plant, gains, preset, codes, ratio, band):
    """Codes that the model's filter gives, from preset, on TDC codes that another loop took."""
    filter_state = loopmodel.loop_filter(plant, gains, band, ratio, preset)
    return np.array([filter_state.step(int(code)) for code in codes], dtype=int)


def replay_error(plant, gains, preset, ones, applied, ratio, band, taken, at_step):
    """Largest difference of the model's filter, fed the TDC codes that the logic took from cycle taken up to
    the step, from the codes that the run applied.

    The code taken at edge k holds from edge k + 2, and the preset holds until the first of them does.
    """
    if not 0 <= taken < at_step - loopmodel.LATENCY - 3:
        raise BenchError(f"the logic's first code at cycle {taken} leaves too few before the step at {at_step}")
    replayed = replay(plant, gains, preset, np.asarray(ones[taken:at_step]) - 32, ratio, band)
    held = np.asarray(applied[taken + loopmodel.LATENCY:at_step])
    before = np.asarray(applied[:taken + loopmodel.LATENCY])
    return int(max(np.max(np.abs(replayed[:held.size] - held)), np.max(np.abs(before - preset))))


def module_log(text):
    """The bench module's delay, raw div edges and comparisons, from the run's log."""
    delays = [float(value) * 1e-12 for value in re.findall(r"loop_step: delay (\S+) ps", text)]
    divisions = [(int(number), float(time) * 1e-9)
                 for number, time in re.findall(r"loop_step: div (\d+) at (\S+) ns", text)]
    found = re.findall(r"loop_step: comparison (\d+) on reference edge (\d+) error (\S+) ps ones (\d+)", text)
    comparisons = {int(edge): (float(error) * 1e-12, int(ones)) for _, edge, error, ones in found}
    if len(delays) != 1:
        raise BenchError(f"the run's log gives {len(delays)} divider delays, not one")
    if not divisions or [number for number, _ in divisions] != list(range(1, len(divisions) + 1)):
        raise BenchError("the run's log does not give the div edges in order from the first")
    if not comparisons:
        raise BenchError("the run's log gives no TDC comparison")
    return delays[0], np.array([time for _, time in divisions]), comparisons


def snap_edges(events, edges, period):
    """The analog edge nearest each event time, which must lie within a quarter period of it."""
    events = np.asarray(events, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or events.size == 0:
        raise BenchError("no edges to take the events to")
    index = np.clip(np.searchsorted(edges, events), 1, edges.size - 1)
    nearest = np.where(np.abs(edges[index - 1] - events) <= np.abs(edges[index] - events), index - 1, index)
    found = edges[nearest]
    if np.any(np.abs(found - events) > period / 4):
        raise BenchError("an event of the bench module lies more than a quarter period from any DCO edge")
    return found


def step_run(folder, corner, parameters):
    """A phase step applied to the locked loop of the transistor DCO and the RTL, with the divider counted
    and the TDC's transfer computed in d_cosim, and the model run on the same plant, gains and step.

    The run has a folder of its own, so that it can go on beside the transistor run.
    """
    folder = spicerun.subfolder(folder, "step")
    vdd = corner["vdd"]
    ratio = STEP_RATIO
    band = int(parameters["lock_band"][ratio])
    target = TARGETS_GHZ[ratio] * 1e9
    step = parameters["tdc_step_s"]
    offset = parameters["tdc_offset_s"]
    if loopmodel is None:
        raise BenchError("model/loop.py cannot be imported, so the step run has nothing to compare with")
    if "tdc_thresholds_s" not in parameters or "tdc_settle_s" not in parameters:
        raise BenchError("the blocks gave no TDC thresholds or settling time for the step run's TDC transfer")
    thresholds = np.sort(np.asarray(parameters["tdc_thresholds_s"], dtype=float))
    latency = float(parameters["tdc_settle_s"])

    # Write the TDC's transfer for the bench module
    (folder / "tdc_thresholds.txt").write_text("".join(f"{round(value * 1e15)}\n" for value in thresholds))
    log(f"step run: TDC thresholds from {thresholds[0] * 1e12:.1f} to {thresholds[-1] * 1e12:.1f} ps, outputs "
        f"settled {latency * 1e12:.0f} ps after the later edge")

    # Take P and G from the blocks and the lock code from the step deck
    try:
        centre = loopmodel.lock_code(parameters, band, ratio)
        drift = loopmodel.drift(parameters, band, centre, ratio)
    except (loopmodel.ModelError, KeyError) as error:
        raise BenchError(f"the blocks give no lock point: {error}") from None
    bias = {name.removeprefix("xcore."): value for name, value in bias_point(folder).items()}
    fit = step_fit(folder, corner, band, centre, bias, parameters, target)
    plant = step_plant(parameters, band, fit)
    try:
        fine = loopmodel.lock_code(plant, band, ratio)
    except loopmodel.ModelError as error:
        raise BenchError(f"the step deck's fit gives no lock point: {error}") from None
    preset = int(round(fine))
    settings = logic_parameters(band, preset, 1 / (target * step), drift) | {"PRESET_NORMAL_GEAR": 1}
    kp, ki = normalised_gains()
    given = settings["PRESET_DRIFT"] / Q16
    gains = {"kp_normalised": kp, "ki_normalised": ki, "high_gear_cycles": 0,
             "normalisation_error": loopmodel.drift(plant, band, fine, ratio) / given}
    log(f"step run: band {band}, lock code {fine:.2f} in the step deck against {centre:.2f} from the blocks, "
        f"preset {preset}, P {1 / (target * step):.1f}, G {given:.4f}, true G over G "
        f"{gains['normalisation_error']:.3f}")

    # Check that the fixed record holds the model's settling and a whole window after it
    predicted, _ = model_record(plant, gains, offset + STEP_SIZE, preset - fine, MODEL_CYCLES, ratio, band)
    try:
        model_settling = loopmeasure.settling_time(predicted, STEP_SIZE, offset, STEP_BAND, STEP_HOLD)
    except measure.MeasureError as error:
        raise BenchError(f"the model does not settle in {MODEL_CYCLES} cycles: {error}") from None
    if model_settling + STEP_HOLD > AFTER_CYCLES - SETTLED_WINDOW:
        raise BenchError(f"the model settles in {model_settling:.2f} cycles, too late for a record of "
                         f"{AFTER_CYCLES} cycles after the step")
    log(f"step run: the model settles in {model_settling:.2f} cycles, and the run holds {AFTER_CYCLES} cycles "
        "after the step")

    # Build the logic with the bench's divider and TDC
    release = release_edge(folder, corner, build_logic(folder, settings), ratio)
    max_step = 1 / (50 * target)
    bench_settings = settings | {
        "START_ERROR_FS": int(round(offset * 1e15)),
        "TDC_OFFSET_FS": int(round(offset * 1e15)), "TDC_LATENCY_FS": int(round(latency * 1e15)),
        "REF_PERIOD_FS": int(round(REF_PERIOD * 1e15))}
    vvp = build_bench_logic(folder, bench_settings)

    # Step the logic's wake-up on fast edges, then move the reference edges from STEP_EDGE on
    fast = PREROLL_START + PREROLL_PERIOD * np.arange(release)
    first = max(fast[-1] + PREROLL_GAP, STEP_SETTLE)
    real = first + REF_PERIOD * np.arange(STEP_EDGE + AFTER_CYCLES + 3)
    real[STEP_EDGE:] -= STEP_SIZE
    edges = np.concatenate([fast, real])
    high = np.concatenate([np.full(fast.size, 0.3e-9), np.full(real.size, REF_PERIOD / 2)])
    stop = real[-1] + 0.5 * REF_PERIOD
    deck = spicerun.fill(HERE / "loop_step.sp", step_values(bias) | {
        "REF_PWL": pulse_pwl(edges, vdd, high), "LOGIC": step_logic_lines(vvp, vdd, ratio, band, preset),
        "NAME": "step", "STOP": f"{stop:.9g}", "MAX_STEP": f"{max_step:.4g}",
        "SAVES": "v(tdcref) v(dcodiff) v(logicsync) " + " ".join(f"v(fine{k})" for k in range(10))})
    text = spicerun.run(folder, "step", deck)

    # Read the reference and div edges from the waveforms
    table = spicerun.read_table(folder / "step.txt")
    t = table["time"]
    references = measure.crossings(t, table["v(tdcref)"], vdd / 2, "rise")
    check_release(t, table["v(logicsync)"], references, release, vdd)
    delay, raw, comparisons = module_log(text)
    divisions = snap_edges(raw, measure.crossings(t, table["v(dcodiff)"], 0.0, "rise"), 1 / target) + delay
    real_edges = references[release:]
    start = int(np.argmin(np.abs(real_edges - divisions[0])))
    errors = loopmeasure.phase_errors(real_edges[start:], divisions, REF_PERIOD)
    at_step = STEP_EDGE - start
    log(f"step run: divider delay {delay * 1e12:.1f} ps, first comparison on reference edge {start} after the "
        f"release, {errors.size - at_step} comparisons after the step")
    if not 0 < at_step or errors.size - at_step < AFTER_CYCLES:
        raise BenchError(f"the run holds {errors.size - at_step} comparisons after the step, fewer than "
                         f"{AFTER_CYCLES}")
    errors = errors[:at_step + AFTER_CYCLES]

    # Compare the bench module's own readings with the waveforms'
    numbers = release + start + np.arange(errors.size)
    taken = [comparisons.get(int(number)) for number in numbers]
    if any(item is None for item in taken[:-1]):
        raise BenchError("the bench module made no comparison on a reference edge that the waveforms pair")
    taken = [item if item is not None else (np.nan, -1) for item in taken]
    module_errors = np.array([item[0] for item in taken])
    log(f"step run: the module's edge times differ from the waveforms' by up to "
        f"{np.nanmax(np.abs(module_errors - errors)) * 1e12:.1f} ps")
    record = {"ref": real_edges[start:start + errors.size], "div": divisions[:errors.size], "errors": errors,
              "ones": np.array([item[1] for item in taken]),
              "signs": (module_errors > offset).astype(int),
              "fine": sample_code(t, table, "fine", 10, real_edges[start:start + errors.size], vdd)}
    log_record("step", record)
    applied = sample_code(t, table, "fine", 10, real_edges[start:start + errors.size] + REF_PERIOD / 2, vdd)

    # Put the model in the run's state at the step
    # The model's band is scaled so that the codes the run applied before the step give the run's own drift,
    # its filter takes the TDC codes that the logic took before the step, and it closes on its own plant
    # from the error of the first comparison after it.
    anchored, scale = anchored_plant(plant, band, errors[:at_step], applied[:at_step], ratio)
    centre = loopmodel.lock_code(anchored, band, ratio)
    gains = gains | {"normalisation_error": loopmodel.drift(anchored, band, centre, ratio) / given}
    taken = FIRST_COMPARISON - start
    worst = replay_error(anchored, gains, preset, record["ones"], applied, ratio, band, taken, at_step)
    if worst > REPLAY_TOLERANCE:
        raise BenchError(f"the model's filter on the logic's own TDC codes differs by {worst} codes from the codes "
                         "the run applied before the step")
    log(f"step run: the model's band scaled by {scale:.7f} ({(scale - 1) / plant['fine_gain']:+.2f} codes) to the "
        f"run's drift before the step, lock code {centre:.2f}; its filter replays the logic's codes before the "
        f"step within {worst} code from the comparison of cycle {taken}")
    after = errors[at_step:]
    predicted, codes = model_record(anchored, gains, float(after[0]), preset - centre, after.size, ratio, band,
                                    lead_codes=np.asarray(record["ones"][taken:at_step]) - 32)

    # Judge the step against the model
    found = {}
    for name, values in (("model", predicted), ("step run", after)):
        found[name] = (loopmeasure.settling_time(values, STEP_SIZE, offset, STEP_BAND, STEP_HOLD),
                       loopmeasure.overshoot(values, STEP_SIZE, offset))
        log(f"{name}: settles in {found[name][0]:.2f} cycles, overshoot {found[name][1] * 100:.1f} % of the step")
    for cycle in range(after.size):
        log(f"step run cycle {at_step + cycle}: model error {predicted[cycle] * 1e12:.1f} ps against "
            f"{after[cycle] * 1e12:.1f} ps, code {codes[cycle]} against {applied[at_step + cycle]}")
    settled, largest = loopmeasure.settled_errors(after, SETTLED_WINDOW)
    log(f"step run: mean error {settled * 1e12:.1f} ps and largest {largest * 1e12:.1f} ps over the last "
        f"{SETTLED_WINDOW} of the {after.size} cycles after the step")
    return {"record": record, "settled": settled, "settled_max": largest,
            "settling_pct": loopmeasure.settling_disagreement(found["model"][0], found["step run"][0]),
            "overshoot_pct": loopmeasure.overshoot_disagreement(found["model"][1], found["step run"][1])}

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

    # Run the step run beside the transistor part
    # Each takes one core, and together they are the longest part of any bench.
    with ThreadPoolExecutor(max_workers=2) as pool:
        stepped = pool.submit(step_run, folder, corner, parameters)
        tran = transistor_part(folder, corner, parameters)
        log(f"the transistor part ended with {spicerun.cpu_seconds():.0f} s of CPU taken")
        write_record(folder, "transistor", tran["record"])
        figure("tran_count_errors", tran["count_errors"])
        figure("tran_error_ratio", tran["ratio"])
        figure("power_mw", tran["power"] * 1e3)
        result = stepped.result()
    log(f"the bench took {spicerun.cpu_seconds():.0f} s of CPU")
    write_record(folder, "step", result["record"])
    figure("settled_error_ps", result["settled"] * 1e12)
    figure("settled_error_max_ps", result["settled_max"] * 1e12)
    figure("settling_error_pct", result["settling_pct"])
    figure("overshoot_error_pct", result["overshoot_pct"])


def checked_bench():
    try:
        bench()
    except measure.MeasureError as error:
        raise BenchError(f"a loop measurement failed: {error}") from None


if __name__ == "__main__":
    spicerun.main(checked_bench)
