#!/usr/bin/env python3
"""Pump bench figures from the transients that the pump deck writes."""

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tools import measure  # noqa: E402

F_REF = 62.5e6
SPAN = (0.75, 1.05)
HOLD_LEVELS = (75, 90, 105)
OFFSETS = (-40, -25, 25, 40)
WINDOW_PERIODS = (1, 2, 2, 2)
KV_BUDGET = 2172e6
STEPS = 9
UP_READS = tuple(9.9e-9 + 10e-9 * k for k in range(STEPS))
DOWN_READS = tuple(109.9e-9 + 10e-9 * k for k in range(STEPS))
SWEEP_NAMES = ["vfast", "i", "xp", "suf", "vdd", "yn", "sdf"]
FORCE_SIDES = ("up", "down")
FORCE_AVERAGE = 1e-9


def period_spur(t, v, kv_hz_per_v, periods=1):
    """Reference spur in dBc from the fast node over the last whole reference periods, small angles assumed.

    The ripple about its mean over exactly those periods integrates into a phase that starts and ends at
    zero, so the phase's coefficient at the reference needs no trend removed. A straight-line fit over one
    or two periods would also take away part of the fundamental, by an amount that depends on where the
    pulse falls in the window.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("fast-node record holds a value that is not finite")
    start = t[-1] - periods / F_REF
    if start < t[0] * (1 - 1e-9) - 1e-18:
        raise ValueError(f"record shorter than {periods} reference periods")
    inside = t > start
    time = np.concatenate(([start], t[inside]))
    volts = np.concatenate(([np.interp(start, t, v)], v[inside]))

    # integrate the ripple about its mean
    step = np.diff(time)
    mean = np.sum(step * (volts[1:] + volts[:-1]) / 2) / np.sum(step)
    ripple = volts - mean
    phase = 2 * math.pi * kv_hz_per_v * np.concatenate(([0.0], np.cumsum(step * (ripple[1:] + ripple[:-1]) / 2)))

    # take the coefficient at the reference by the trapezoid rule
    product = phase * np.exp(-2j * math.pi * F_REF * (time - start))
    c1 = np.sum(step * (product[1:] + product[:-1]) / 2) * F_REF / periods
    return 20 * math.log10(abs(c1))


def window_charge(t, i, periods):
    """Mean charge per reference period over the last `periods` periods, in coulombs."""
    t = np.asarray(t, dtype=float)
    i = np.asarray(i, dtype=float)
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


def spur_gain(measured):
    """Gain for the spur: the measured Kv, or the budget's 2172 MHz/V where that is higher."""
    return max(measured, KV_BUDGET)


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


def cut(t, v, end):
    """Samples of v up to `end`, closed by a sample interpolated at `end`, which must lie inside the record."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if end > t[-1] * (1 + 1e-9):
        raise ValueError(f"record ends at {t[-1]:.4g} s, before {end:.4g} s")
    end = min(end, t[-1])
    inside = t < end
    return np.append(t[inside], end), np.append(v[inside], np.interp(end, t, v))


def staircase(wave, reads):
    """Every vector at the end of each step of one staircase, checked to rise over the span."""
    t = wave["vfast"][0]
    if reads[0] < t[0] or reads[-1] > t[-1]:
        raise ValueError("sweep transient ends before its last step")
    part = {name: np.interp(reads, *values) for name, values in wave.items()}
    volts = part["vfast"]
    if volts.min() > SPAN[0] or volts.max() < SPAN[1] or np.any(np.diff(volts) <= 0):
        raise ValueError(f"staircase read from {reads[0]:.3g} s does not rise over {SPAN[0]} to {SPAN[1]} V")
    return part


def sweep_figures(path):
    """Mismatch, pump current and headroom from the sweep transient."""
    wave = measure.read_wrdata(path, SWEEP_NAMES, single_scale=True)
    up, down = staircase(wave, UP_READS), staircase(wave, DOWN_READS)

    # compare Up and Down over the span
    grid = np.linspace(SPAN[0], SPAN[1], 25)
    i_up = np.interp(grid, up["vfast"], up["i"])
    i_down = np.interp(grid, down["vfast"], -down["i"])
    mismatch = measure.mismatch_pct(grid, i_up, i_down, *SPAN)
    icp = (np.interp(0.9, grid, i_up) + np.interp(0.9, grid, i_down)) / 2

    # read the headroom at the span ends
    supply = np.interp(SPAN[1], up["vfast"], up["vdd"])
    return {
        "mismatch_pct": mismatch,
        "icp_ua": icp * 1e6,
        "up_source_vsd_v": supply - np.interp(SPAN[1], up["vfast"], up["xp"]),
        "up_cascode_vsd_v": np.interp(SPAN[1], up["vfast"], up["suf"] - up["vfast"]),
        "down_sink_vds_v": np.interp(SPAN[0], down["vfast"], down["yn"]),
        "down_cascode_vds_v": np.interp(SPAN[0], down["vfast"], down["vfast"] - down["sdf"]),
    }


def stages(log):
    """Whether the deck ran its mismatch stages and its corner stages, from its own log."""
    groups = []
    for name in ("mismatch_stages", "corner_stages"):
        flag = logged(log, name)
        if flag not in (0, 1):
            raise ValueError(f"{log}: {name} = {flag} is neither 0 nor 1")
        groups.append(flag == 1)
    if not any(groups):
        raise ValueError(f"{log}: the deck ran no stage")
    return tuple(groups)


def worst_charge(charges):
    """The level whose own charge has the largest magnitude, and that magnitude."""
    level = max(charges, key=lambda key: abs(charges[key]))
    return level, abs(charges[level])


def mismatch_figures(folder):
    """Mismatch, own charge, spur and the figures beside them, from the ring, spur, sweep and zero runs."""
    measured_gain = ring_gain(folder / "run.log")
    gain = spur_gain(measured_gain)
    sweep = sweep_figures(folder / "sweep.txt")

    # take the own charge at zero offset across the span
    own = {}
    for level in HOLD_LEVELS:
        print(f"pump_post: zero offset at {level / 100:.2f} V")
        wave = measure.read_wrdata(folder / f"zero_{level}", ["vfast", "i", "up", "dn", "vdd"], single_scale=True)
        own[level] = window_charge(wave["i"][0], wave["i"][1], 1)
        if level == 90:
            half = wave["vdd"][1][-1] / 2
            up_width = pulse_width(*wave["up"], half)
            down_width = pulse_width(*wave["dn"], half)

    # take spur and charge in each window of the spur run
    wave = measure.read_wrdata(folder / "spur", ["vfast", "i", "vdd", "idd"], single_scale=True)
    start = logged(folder / "run.log", "spur_start_ns") * 1e-9
    spurs, charges, powers = {}, {}, []
    end = start
    for offset, periods in zip(OFFSETS, WINDOW_PERIODS):
        print(f"pump_post: window at {offset} ps")
        end += periods / F_REF
        t, vfast = cut(*wave["vfast"], end)
        spurs[offset] = period_spur(t, vfast, gain, periods)
        charges[offset] = window_charge(*cut(*wave["i"], end), periods)
        powers.append(measure.average_power(t, cut(*wave["vdd"], end)[1], cut(*wave["idd"], end)[1],
                                            end - periods / F_REF, end))

    # collect the figures
    _, net = worst_charge(own)
    return {
        "mismatch_pct": sweep["mismatch_pct"],
        "icp_ua": sweep["icp_ua"],
        "spur_dbc": max(spurs[-25], spurs[25]),
        "spur_40ps_dbc": max(spurs[-40], spurs[40]),
        "kv_measured_mhz_per_v": measured_gain / 1e6,
        "spur_gain_mhz_per_v": gain / 1e6,
        "net_charge_fc": net * 1e15,
        **{f"charge_{level}_fc": own[level] * 1e15 for level in HOLD_LEVELS},
        "charge_early_fc": charges[-25] * 1e15,
        "charge_late_fc": charges[25] * 1e15,
        "reset_up_ps": up_width * 1e12,
        "reset_dn_ps": down_width * 1e12,
        "power_mw": max(powers) * 1e3,
        **{key: sweep[key] for key in ("up_source_vsd_v", "up_cascode_vsd_v", "down_sink_vds_v", "down_cascode_vds_v")},
    }


def corner_figures(folder):
    """Fast node, mid-rail and drift with the pump forced each way."""
    full, rail, drift = [], [], []
    for side in FORCE_SIDES:
        print(f"pump_post: {side} forced")
        wave = measure.read_wrdata(folder / f"force_{side}", ["vfast", "vmid", "up", "dn"], single_scale=True)
        t, vfast = wave["vfast"]
        full.append(settled_level(t, vfast, t[-1], FORCE_AVERAGE))
        rail.append(settled_level(*wave["vmid"], t[-1], FORCE_AVERAGE))
        drift.append(full[-1] - vfast[0])
    return {
        "vfast_up_v": full[0],
        "vfast_dn_v": full[1],
        "vmid_up_v": rail[0],
        "vmid_dn_v": rail[1],
        "vfast_up_drift_mv": drift[0] * 1e3,
        "vfast_dn_drift_mv": drift[1] * 1e3,
    }


def figures(folder):
    """Every figure of the stages that the deck ran, in print order."""
    folder = Path(folder)
    mismatch, corner = stages(folder / "run.log")
    result = {}
    if mismatch:
        result.update(mismatch_figures(folder))
    if corner:
        result.update(corner_figures(folder))
    if not all(math.isfinite(value) for value in result.values()):
        raise ValueError("a figure is not finite")
    return result


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    print("pump_post: reading the transients in", folder)
    for name, value in figures(folder).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
