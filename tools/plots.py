#!/usr/bin/env python3
# Datasheet plots

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

F_REF = 62.5e6


def band_table(log_path):
    rows = []
    for line in Path(log_path).read_text().splitlines():
        match = re.match(r"^band (\d+) ([\d.]+) ([\d.]+)\s*$", line.strip())
        if match:
            rows.append([float(value) for value in match.groups()])
    if len(rows) != 32:
        raise ValueError(f"{log_path}: {len(rows)} band table lines, expected 32")
    return np.array(rows)


# Plot the band curves of the band bench
def tuning(log_path, output, label):
    table = band_table(log_path)
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for column, code in ((1, 0), (2, 4095)):
        axis.plot(table[:, 0], table[:, column], marker=".", label=f"DAC code {code}")
    axis.axhspan(875, 1125, color="0.9", label="875 to 1125 MHz")
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency (MHz)")
    axis.set_title(f"Ring tuning, band bench, {label}", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


# Plot the phase offset and DAC code of a lock bench settling run
def lock_transient(run_folder, output, label):
    folder = Path(run_folder)
    data = measure.read_wrdata(folder / "settling.txt", ["ref", "fb", "vfast", "vmid"])
    ref_edges = measure.crossings(*data["ref"], float(np.max(data["ref"][1])) / 2)
    fb_edges = measure.crossings(*data["fb"], float(np.max(data["fb"][1])) / 2)
    paired, offsets = measure.phase_pairs(ref_edges, fb_edges)
    cycles, _ = measure.read_cycle_log(folder / "settling_controller.log")
    times = [record["time_ps"] * 1e-6 for record in cycles]
    codes = [record["dac"] for record in cycles]
    gears = [record["gear"] for record in cycles]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.8), dpi=100, sharex=True)
    top.plot(paired * 1e6, offsets * 1e12, marker=".", markersize=2, linewidth=0.6)
    top.set_ylabel("feedback offset (ps)")
    top.set_title(f"Lock from a 500 ps step, settling run of the lock bench, {label}", fontsize=10)
    top.grid(True, alpha=0.3)
    bottom.step(times, codes, where="post", label="DAC code")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (us)")
    bottom.grid(True, alpha=0.3)
    gear_axis = bottom.twinx()
    gear_axis.step(times, gears, where="post", color="tab:red", linewidth=0.8)
    gear_axis.set_ylabel("gear", color="tab:red")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from bench run folders")
    parser.add_argument("--band-log", help="run.log of a band bench run")
    parser.add_argument("--lock-folder", help="run folder of a lock bench run")
    parser.add_argument("--label", default="tt", help="corner and run named in the titles")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    if arguments.band_log:
        tuning(arguments.band_log, out / "tuning.png", arguments.label)
    if arguments.lock_folder:
        lock_transient(arguments.lock_folder, out / "lock_transient.png", arguments.label)
    return 0


if __name__ == "__main__":
    sys.exit(main())
