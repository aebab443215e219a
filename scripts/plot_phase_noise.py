"""Phase noise of the loop model by source"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop  # noqa: E402

RATIO = 1
CYCLES = 40000
SETTLE = 2000
SEED = 11
# A TDC this fine leaves the loop linear, so the DCO's and the reference's own share can be seen
FINE_STEP_S = 0.01e-12
FINE_TAPS = 2_000_000


def spectra(record):
    """Phase noise in dBc/Hz of the output at 2.55 GHz, with each source alone and all together."""
    parameters = record["parameters"]
    gains = record["gains"]
    noise = record["noise"]
    excess = (np.array(noise["excess_frequencies"]), np.array(noise["excess_ratio"]))
    dco = {"dco_jitter_s": noise["dco_jitter_s"], "dco_excess": excess}
    reference = {"ref_jitter_s": noise["ref_jitter_s"]}
    # Drop the measured tap thresholds, which would stand in for the fine TDC's even steps
    linear = {key: value for key, value in parameters.items() if key != "tdc_thresholds_s"}
    linear |= {"tdc_step_s": FINE_STEP_S, "tdc_taps": FINE_TAPS}
    runs = {
        "all sources": (parameters, dco | reference),
        "DCO and fine DAC, fine TDC": (linear, dco),
        "reference path, fine TDC": (linear, reference),
        "TDC and fine DAC quantisation": (parameters, {}),
    }
    carrier = (16 + RATIO) * parameters["ref_hz"]
    found = {}
    for name, (plant, sources) in runs.items():
        print(f"simulating {name}", flush=True)
        errors, _ = loop.simulate(plant, gains, 0.0, 0, CYCLES, ratio=RATIO, noise=sources, seed=SEED)
        frequencies, density = loop.phase_noise(errors[SETTLE:], parameters["ref_hz"])
        jitter = loop.integrated_jitter(errors[SETTLE:], parameters["ref_hz"])
        found[name] = (frequencies[1:], 10 * np.log10((2 * np.pi * carrier) ** 2 * density[1:] / 2), jitter)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench, holding model_noise.json")
    parser.add_argument("output", type=Path, help="PNG to write")
    arguments = parser.parse_args()
    path = arguments.run / "model_noise.json"
    if not path.is_file():
        sys.exit(f"{path} is missing: run the model bench first")
    record = json.loads(path.read_text())

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, (frequencies, level, jitter) in spectra(record).items():
        axes.semilogx(frequencies, level, label=f"{name}, {jitter * 1e12:.2f} ps rms", linewidth=1)
    axes.set_xlim(1e4, 75e6)
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("Phase noise at 2.55 GHz (dBc/Hz)")
    axes.set_title(f"Loop model estimate, {arguments.run.name}", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "Made by scripts/plot_phase_noise.py from the model bench", fontsize=6)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
