"""Block points for the loop model"""

import importlib
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spicerun  # noqa: E402
from spicerun import BenchError, log  # noqa: E402

REF_HZ = 150e6
TARGETS_HZ = (2.40e9, 2.55e9, 2.70e9, 2.85e9)
BANDS = 16
MID_CODE = 512
FINE_TOP = 1023
TDC_TAPS = 64

# One DCO run: three bands at mid-code for the band plan, and the middle band at two more codes for the fine
# gain. The bank is binary with switches that close on a low bit, so the period is close to linear in the
# band code, and a quadratic in the band code through three bands gives the other thirteen.
PLAN_BANDS = (4, 9, 14)
GAIN_BAND = 9
GAIN_CODES = (256, 768)

# Reference path and the bias's restart, which this bench does not simulate
REF_JITTER_S = 1e-12
BIAS_WAKE_CYCLES = 12
DCO_JITTER_S = 1e-12


def bench_module(name):
    try:
        return importlib.import_module(name)
    except ImportError as error:
        raise BenchError(f"benches/{name}.py cannot be imported: {error}") from None


def dco_states():
    states = [(band, MID_CODE) for band in PLAN_BANDS if band != GAIN_BAND]
    states += [(GAIN_BAND, code) for code in GAIN_CODES]
    return sorted(states)


def band_plan(states, frequencies):
    """Frequency of every band at mid-code, and the fine gain, from the measured states.

    Returns (band_hz, fine_gain), fine_gain being the relative change a code at mid-code. The mid-code
    frequency of the gain band is the mean of its two codes, which straddle mid-code equally.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    if len(states) != frequencies.size or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise BenchError(f"{frequencies.size} frequencies for {len(states)} DCO states, or one not positive")
    at = dict(zip(states, frequencies))
    low, high = (at.get((GAIN_BAND, code)) for code in GAIN_CODES)
    if low is None or high is None or not high > low:
        raise BenchError("the gain band's frequency does not rise with the fine code")
    centre = 0.5 * (low + high)
    fine_gain = (high - low) / (GAIN_CODES[1] - GAIN_CODES[0]) / centre
    mid = {band: at[(band, MID_CODE)] for band in PLAN_BANDS if band != GAIN_BAND}
    mid[GAIN_BAND] = centre
    bands = np.array(sorted(mid))
    periods = np.array([1 / mid[band] for band in bands])
    if np.any(np.diff(periods) >= 0):
        raise BenchError("the DCO frequency does not rise with the band code")
    fit = np.polyfit(bands, periods, len(bands) - 1)
    band_hz = 1 / np.polyval(fit, np.arange(BANDS))
    if np.any(np.diff(band_hz) <= 0) or np.any(band_hz <= 0):
        raise BenchError("the fitted band plan does not rise with the band code")
    return band_hz, fine_gain


def frequency(band_hz, fine_gain, band, fine):
    return band_hz[band] * (1 + fine_gain * (np.asarray(fine, dtype=float) - MID_CODE))


def lock_point(band_hz, fine_gain, target):
    """Band and fine code that reach the target with the code nearest to mid-scale."""
    best = None
    for band in range(BANDS):
        code = MID_CODE + (target / band_hz[band] - 1) / fine_gain
        if 0 <= code <= FINE_TOP and (best is None or abs(code - MID_CODE) < abs(best[1] - MID_CODE)):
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
        return {key: float(found[key]) for key in ("step", "offset", "span_negative", "span_positive")}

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
    return points


def assemble(band_hz, fine_gain, tdc):
    """The plant's parameter dict and the lock points at the four targets."""
    found = {
        "ref_hz": REF_HZ,
        "band_hz": [float(value) for value in band_hz],
        "fine_gain": float(fine_gain),
        "fine_bend": 0.0,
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
    for target in TARGETS_HZ:
        band, fine = lock_point(band_hz, fine_gain, target)
        found["lock_band"].append(band)
        found["lock_fine"].append(fine)
        found["kdco_hz_per_code"].append(float(band_hz[band] * fine_gain))

    # Take the band step at the centre of the plan, 2.55 GHz, as the logic's design value is
    band = found["lock_band"][1]
    upper = min(band + 1, BANDS - 1)
    found["band_step_codes"] = float((band_hz[upper] - band_hz[upper - 1]) / (band_hz[band] * fine_gain))
    return found


def measure_dco(folder):
    """Band plan and fine gain from one short DCO run in a folder of its own."""
    dco = bench_module("dco")
    states = dco_states()
    found = dco.frequencies(spicerun.subfolder(folder, "blocks_dco"), states, name="blocks_dco")
    frequencies = np.array(found, dtype=float) * 1e9
    for (band, fine), value in zip(states, frequencies):
        log(f"band {band} fine {fine}: {value / 1e9:.4f} GHz")
    return band_plan(states, frequencies)


def measure_tdc(folder, corner):
    tdc = checked_tdc(tdc_points(spicerun.subfolder(folder, "blocks_tdc"), corner))
    log(f"TDC step {tdc['step'] * 1e12:.2f} ps, offset {tdc['offset'] * 1e12:.1f} ps, span "
        f"{tdc['span_negative'] * 1e12:.0f} to {tdc['span_positive'] * 1e12:.0f} ps")
    return tdc


def report(result):
    for target, band, fine, gain in zip(TARGETS_HZ, result["lock_band"], result["lock_fine"],
                                        result["kdco_hz_per_code"]):
        log(f"{target / 1e9:.2f} GHz: band {band}, fine {fine}, {gain / 1e3:.1f} kHz a code")
    log(f"band step {result['band_step_codes']:.0f} fine codes at 2.55 GHz")


def measure(folder, corner):
    """Plant parameters of this corner from one short DCO run and the TDC's short sweep."""
    log(f"block points at {corner['name']}")
    band_hz, fine_gain = measure_dco(Path(folder))
    result = assemble(band_hz, fine_gain, measure_tdc(Path(folder), corner))
    report(result)
    return result
