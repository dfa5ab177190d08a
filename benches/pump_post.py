#!/usr/bin/env python3
"""Pump bench figures from the sweeps and transients that the pump deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

F_REF = 62.5e6
PERIODS = 2
SPAN = (0.75, 1.05)
HOLD_LEVELS = (75, 90, 105)
KV_BUDGET = 1810e6
FORCE_ENDS = (40e-9, 78e-9)
FORCE_AVERAGE = 1e-9


def window_charge(t, i, periods):
    """Mean charge per reference period over the last `periods` periods, in coulombs."""
    start = t[-1] - periods / F_REF
    if start < t[0]:
        raise ValueError("transient shorter than the charge window")
    inside = t > start
    time = np.concatenate(([start], t[inside]))
    current = np.concatenate(([np.interp(start, t, i)], i[inside]))
    return float(np.sum(np.diff(time) * (current[1:] + current[:-1]) / 2)) / periods


def logged(log, name):
    """The number that the deck printed to its log as `name = number`."""
    for line in Path(log).read_text().splitlines():
        key, equals, value = line.partition("=")
        if equals and key.strip() == name:
            return float(value)
    raise ValueError(f"{log}: no {name} line")


def ring_gain(log):
    """Ring gain in Hz/V that the deck measured at the picked kv code."""
    gain = logged(log, "kv_mhz_per_v") * 1e6
    if not gain > 0:
        raise ValueError(f"ring gain {gain} Hz/V is not positive")
    return gain


def pulse_width(t, v, level):
    """Width of the last whole high pulse of v at `level`, in seconds."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    if rises.size == 0:
        raise ValueError("no rising edge")
    falls = falls[falls > rises[-1]]
    if falls.size == 0:
        raise ValueError("last pulse does not end")
    return float(falls[0] - rises[-1])


def settled_level(t, v, end, span):
    """Mean of v over the `span` seconds before `end`."""
    inside = (t >= end - span) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two samples in the {span:.3g} s before {end:.3g} s")
    return float(np.mean(v[inside]))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print("pump_post: reading the sweeps in", folder)
    gain = ring_gain(folder / "run.log")
    spur_gain = max(gain, KV_BUDGET)

    # Compare Up and Down over the span
    up = measure.read_wrdata(folder / "sweep_up.txt", ["vfast", "i", "xp", "suf", "vdd"], single_scale=True)
    down = measure.read_wrdata(folder / "sweep_dn.txt", ["vfast", "i", "yn", "sdf"], single_scale=True)
    grid = np.linspace(SPAN[0], SPAN[1], 25)
    up_v, down_v = up["vfast"][1], down["vfast"][1]
    for name, volts in (("Up", up_v), ("Down", down_v)):
        if volts.min() > SPAN[0] or volts.max() < SPAN[1] or np.any(np.diff(volts) <= 0):
            raise ValueError(f"{name} sweep does not cover {SPAN[0]} to {SPAN[1]} V in order")
    i_up = np.interp(grid, up_v, up["i"][1])
    i_down = np.interp(grid, down_v, -down["i"][1])
    mismatch = measure.mismatch_pct(grid, i_up, i_down, *SPAN)
    icp = (np.interp(0.9, grid, i_up) + np.interp(0.9, grid, i_down)) / 2

    # Read the headroom at the span ends
    supply = np.interp(SPAN[1], up_v, up["vdd"][1])
    source_vsd = supply - np.interp(SPAN[1], up_v, up["xp"][1])
    cascode_vsd = np.interp(SPAN[1], up_v, up["suf"][1] - up_v)
    sink_vds = np.interp(SPAN[0], down_v, down["yn"][1])
    cascode_vds = np.interp(SPAN[0], down_v, down_v - down["sdf"][1])

    # Take the own charge at zero offset across the span
    own = {}
    for level in HOLD_LEVELS:
        print(f"pump_post: zero offset at {level / 100:.2f} V")
        wave = measure.read_wrdata(folder / f"zero_{level}", ["vfast", "i", "up", "dn", "vdd"], single_scale=True)
        own[level] = window_charge(wave["i"][0], wave["i"][1], 1)
        if level == 90:
            half = wave["vdd"][1][-1] / 2
            up_width = pulse_width(*wave["up"], half)
            down_width = pulse_width(*wave["dn"], half)

    # Take spur and charge at each offset
    spurs, charges, powers = {}, {}, []
    for offset in (-25, 25, -40, 40):
        print(f"pump_post: transient at {offset} ps")
        wave = measure.read_wrdata(folder / f"tran_{offset}", ["vfast", "i", "vdd", "idd"], single_scale=True)
        t, vfast = wave["vfast"]
        spurs[offset] = measure.spur_from_vfast(t, vfast, spur_gain, F_REF, PERIODS)
        charges[offset] = window_charge(t, wave["i"][1], PERIODS)
        powers.append(measure.average_power(t, wave["vdd"][1], wave["idd"][1], t[-1] - PERIODS / F_REF, t[-1]))

    # Read the fast node with the pump forced each way
    print("pump_post: forced runs")
    wave = measure.read_wrdata(folder / "force", ["vfast", "vmid", "up", "dn"], single_scale=True)
    full = [settled_level(*wave["vfast"], end, FORCE_AVERAGE) for end in FORCE_ENDS]
    rail = [settled_level(*wave["vmid"], end, FORCE_AVERAGE) for end in FORCE_ENDS]

    # Print the figures
    worst_level = max(own, key=lambda level: abs(own[level]))
    print(f"mismatch_pct = {mismatch:.4f}")
    print(f"icp_ua = {icp * 1e6:.3f}")
    print(f"spur_dbc = {max(spurs[-25], spurs[25]):.2f}")
    print(f"spur_40ps_dbc = {max(spurs[-40], spurs[40]):.2f}")
    print(f"spur_gain_mhz_per_v = {spur_gain / 1e6:.1f}")
    print(f"net_charge_fc = {abs(own[worst_level]) * 1e15:.3f}")
    for level in HOLD_LEVELS:
        print(f"charge_{level}_fc = {own[level] * 1e15:.3f}")
    print(f"charge_early_fc = {charges[-25] * 1e15:.3f}")
    print(f"charge_late_fc = {charges[25] * 1e15:.3f}")
    print(f"reset_up_ps = {up_width * 1e12:.1f}")
    print(f"reset_dn_ps = {down_width * 1e12:.1f}")
    print(f"vfast_up_v = {full[0]:.4f}")
    print(f"vfast_dn_v = {full[1]:.4f}")
    print(f"vmid_up_v = {rail[0]:.4f}")
    print(f"vmid_dn_v = {rail[1]:.4f}")
    print(f"power_mw = {max(powers) * 1e3:.4f}")
    print(f"up_source_vsd_v = {source_vsd:.4f}")
    print(f"up_cascode_vsd_v = {cascode_vsd:.4f}")
    print(f"down_sink_vds_v = {sink_vds:.4f}")
    print(f"down_cascode_vds_v = {cascode_vds:.4f}")
    checked = list(spurs.values()) + list(charges.values()) + list(own.values()) + full
    if not all(math.isfinite(x) for x in checked):
        raise ValueError("a figure is not finite")


if __name__ == "__main__":
    main()
