#!/usr/bin/env python3
# Recoda phase noise plot

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

GROUPS = [
    ("ring devices", ["ring_stages", "ring_mirror"]),
    ("fast node", ["fast_resistor", "fast_midrail", "fast_bandgap", "fast_pump"]),
    ("bias and DAC current", ["bias_current", "dac_current"]),
    ("integral path", ["delta_sigma", "decisions"]),
    ("reference, PFD and divider", ["reference_edges"]),
]


def read_spectra(path):
    if not Path(path).is_file():
        raise SystemExit(f"plot_noise: {path} missing")
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise SystemExit(f"plot_noise: {path} holds no spectrum")
    names = lines[0].split()
    if names[0] != "frequency_hz" or names[-1] != "total":
        raise SystemExit(f"plot_noise: {path} is not a phase noise table")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        raise SystemExit(f"plot_noise: {path} holds a field that is not a number")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"plot_noise: {path} has rows of unequal length")
    return data[:, 0], {name: data[:, column] for column, name in enumerate(names[1:], 1)}


def main():
    parser = argparse.ArgumentParser(description="Draw the loop's output phase noise by source")
    parser.add_argument("--run", required=True, help="folder of a noise run, holding phase_noise.txt")
    parser.add_argument("--label", required=True, help="name of the run for the title, such as the corner")
    parser.add_argument("--out", default="doc/phase_noise.png")
    options = parser.parse_args()

    # read the run
    frequency, spectra = read_spectra(Path(options.run) / "phase_noise.txt")
    print(f"plot_noise: {len(frequency)} points from {options.run}", flush=True)

    # sum each group in power
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for title, members in GROUPS:
        present = [spectra[name] for name in members if name in spectra]
        if not present:
            continue
        power = np.sum([10 ** (spectrum / 10) for spectrum in present], axis=0)
        axes.semilogx(frequency, 10 * np.log10(power), label=title, linewidth=1.2)
    axes.semilogx(frequency, spectra["total"], color="black", linewidth=1.8, label="total")

    # label it as an estimate
    axes.set_xlabel("offset from 1 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Locked output phase noise by source, {options.label}, loop model\n"
                   "estimate from simulated sensitivities and device noise, not a noise simulation", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_xlim(frequency[0], frequency[-1])
    figure.tight_layout()
    figure.savefig(options.out)
    print(f"plot_noise: wrote {options.out}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
