# Tests of the pump bench figures

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump_post  # noqa: E402
from tools import measure  # noqa: E402

F_REF = pump_post.F_REF
PERIOD = 1 / F_REF
VDD = 1.8
SPUR_START = 25e-9
STAGE_LINES = "mismatch_stages = 1\ncorner_stages = 1\n"


def write_single(path, t, columns):
    """Write vectors in ngspice's single-scale wrdata layout."""
    np.savetxt(path, np.column_stack([t] + list(columns)), fmt="%.12e")


def pulse(t, start, width, edge=20e-12):
    """Trapezoid from 0 to 1 whose half-level crossings are `width` apart."""
    corners_t = [start - edge / 2, start + edge / 2, start + width - edge / 2, start + width + edge / 2]
    return np.interp(t, corners_t, [0.0, 1.0, 1.0, 0.0])


def charge_pulses(t, charge, amplitude=100e-6, width=200e-12):
    """Up pulse of `amplitude` and a Down pulse that leaves `charge` each period."""
    down_width = width - charge / amplitude
    current = np.zeros_like(t)
    for k in range(int(t[-1] / PERIOD) + 1):
        start = 1e-9 + k * PERIOD
        current += amplitude * (pulse(t, start, width) - pulse(t, start, down_width))
    return current


def sweep_currents(v, up_slope, down_slope):
    """Up and Down magnitudes of 100 uA at 0.9 V with the given relative slopes per volt."""
    return 100e-6 * (1 + up_slope * (v - 0.9)), 100e-6 * (1 + down_slope * (v - 0.9))


def write_sweep(path, up_slope=0.1, down_slope=-0.1):
    """Staircase from 0.7 V in 50 mV steps of 10 ns under Up until 90 ns, then again under Down from 90 ns."""
    t = np.arange(0.0, 190.0001e-9, 0.1e-9)
    on_up = t < 90e-9
    step = np.where(on_up, np.floor(t / 10e-9), np.clip(np.floor((t - 100e-9) / 10e-9), 0, 8))
    vfast = 0.7 + 0.05 * step
    up, down = sweep_currents(vfast, up_slope, down_slope)
    current = np.where(on_up, up, -down)
    vdd = np.full_like(t, VDD)
    xp = vdd - 0.3
    suf = vfast + 0.2
    yn = np.full_like(t, 0.25)
    sdf = vfast - 0.15
    write_single(path, t, [vfast, current, xp, suf, vdd, yn, sdf])


def write_zero(path, charge, up_width=200e-12, down_width=190e-12):
    t = np.arange(0.0, 25.0001e-9, 1e-12)
    current = charge_pulses(t, charge)
    up = np.zeros_like(t)
    down = np.zeros_like(t)
    for start in (1e-9, 1e-9 + PERIOD):
        up += VDD * pulse(t, start, up_width)
        down += VDD * pulse(t, start, down_width)
    write_single(path, t, [np.full_like(t, 0.9), current, up, down, np.full_like(t, VDD)])


def write_spur(path, ripples, charges, supply_ma=1.0):
    """Spur run from 0 to 25 ns, then one window a period long and three two periods long, each of its own ripple."""
    start = SPUR_START
    t = np.arange(0.0, start + 7 * PERIOD + 1e-15, 10e-12)
    window = np.clip(np.floor((t - start - PERIOD) / (2 * PERIOD)) + 1, 0, len(ripples) - 1).astype(int)
    vfast = 0.9 - np.asarray(ripples)[window] * np.sin(2 * math.pi * F_REF * t)
    current = np.zeros_like(t)
    for k, charge in enumerate(charges):
        inside = window == k
        current[inside] = charge_pulses(t, charge)[inside]
    write_single(path, t, [vfast, current, np.full_like(t, VDD), np.full_like(t, -supply_ma * 1e-3)])


def write_force(path, level, drift=0.0):
    """One reference period with vfast at `level`, ending `drift` volts away from its start."""
    t = np.arange(0.0, 16.0001e-9, 0.1e-9)
    vfast = level + drift * t / t[-1]
    vmid = np.full_like(t, 0.9)
    up = np.full_like(t, VDD if level > 0.9 else 0.0)
    write_single(path, t, [vfast, vmid, up, VDD - up])


def write_log(folder, mismatch=1, corner=1, kv=2500.0):
    lines = [f"mismatch_stages = {mismatch}", f"corner_stages = {corner}"]
    if mismatch:
        lines += ["kv_code = 5", f"kv_mhz_per_v = {kv}", "spur_start_ns = 25"]
    (folder / "run.log").write_text("\n".join(lines + ["pump: runs done"]) + "\n")


def make_folder(folder, kv=2500.0, own=(0.8, -0.3, 0.4), ripples=(4e-3, 1e-3, 2e-3, 3e-3), full=(1.04, 0.76),
                mismatch=1, corner=1, **sweep):
    """A run folder with known figures: zero-offset charges in fC and ripples in V for -40, -25, 25, 40 ps."""
    folder.mkdir(exist_ok=True)
    write_log(folder, mismatch, corner, kv)

    # write the mismatch stages
    if mismatch:
        write_sweep(folder / "sweep.txt", **sweep)
        for level, charge in zip(pump_post.HOLD_LEVELS, own):
            write_zero(folder / f"zero_{level}", charge * 1e-15)
        write_spur(folder / "spur", ripples, [offset * 1e-12 * 100e-6 for offset in pump_post.OFFSETS])

    # write the corner stages
    if corner:
        for side, level in zip(pump_post.FORCE_SIDES, full):
            write_force(folder / f"force_{side}", level)
    return folder


def expected_spur(ripple, gain_mhz):
    """Spur of a sinusoidal ripple: the phase amplitude is Kv * a / f_ref, each sideband half of it."""
    return 20 * math.log10(gain_mhz * 1e6 * ripple / (2 * F_REF))


# spur over one period

@pytest.mark.parametrize("phase", [0.0, 0.7, 2.0, 4.5])
@pytest.mark.parametrize("periods", [1, 2])
def test_period_spur_of_a_sine_at_any_phase(phase, periods):
    t = np.arange(0.0, 3 * PERIOD, 5e-12)
    for ripple in (1e-3, 4e-3):
        v = 0.9 + ripple * np.sin(2 * math.pi * F_REF * t + phase)
        assert pump_post.period_spur(t, v, 2000e6, periods) == pytest.approx(expected_spur(ripple, 2000), abs=0.02)


def test_period_spur_matches_the_long_fit_in_steady_state():
    t = np.arange(0.0, 12 * PERIOD, 5e-12)
    since = np.mod(t - 3e-9, PERIOD)
    v = 0.9 + 3e-3 * np.exp(-since / 1.5e-9)
    long_fit = measure.spur_from_vfast(t, v, 2000e6, F_REF, 12)
    assert pump_post.period_spur(t, v, 2000e6) == pytest.approx(long_fit, abs=0.1)


def test_period_spur_needs_a_whole_period():
    t = np.arange(0.0, 0.9 * PERIOD, 5e-12)
    with pytest.raises(ValueError):
        pump_post.period_spur(t, np.full_like(t, 0.9), 2000e6)


# charge and pulse width

def test_window_charge_known_answer():
    t = np.arange(0.0, 2 * PERIOD, 2e-12)
    for charge in (1.5e-15, -0.7e-15):
        assert pump_post.window_charge(t, charge_pulses(t, charge), 1) == pytest.approx(charge, rel=0.01)


def test_window_charge_needs_the_window():
    t = np.arange(0.0, 0.5 * PERIOD, 1e-12)
    with pytest.raises(ValueError):
        pump_post.window_charge(t, np.zeros_like(t), 1)


def test_pulse_width_takes_the_last_pulse():
    t = np.arange(0.0, 20e-9, 2e-12)
    for first, last in ((150e-12, 250e-12), (250e-12, 150e-12)):
        v = pulse(t, 1e-9, first) + pulse(t, 10e-9, last)
        assert pump_post.pulse_width(t, v, 0.5) == pytest.approx(last, abs=1e-12)


def test_pulse_width_needs_a_whole_pulse():
    t = np.arange(0.0, 20e-9, 2e-12)
    with pytest.raises(ValueError):
        pump_post.pulse_width(t, np.zeros_like(t), 0.5)
    with pytest.raises(ValueError):
        pump_post.pulse_width(t, (t > 10e-9).astype(float), 0.5)


# worst cases

def test_worst_charge_in_both_orders():
    assert pump_post.worst_charge({75: -1.2, 90: 0.3, 105: 0.8}) == (75, 1.2)
    assert pump_post.worst_charge({75: 0.8, 90: 0.3, 105: -1.2}) == (105, 1.2)


def test_spur_gain_takes_the_higher():
    assert pump_post.spur_gain(2500e6) == 2500e6
    assert pump_post.spur_gain(1500e6) == pump_post.KV_BUDGET


# sweeps

def test_sweep_mismatch_known_answer(tmp_path):
    write_sweep(tmp_path / "sweep.txt", up_slope=0.1, down_slope=-0.1)
    result = pump_post.sweep_figures(tmp_path / "sweep.txt")
    assert result["mismatch_pct"] == pytest.approx(3.0, abs=0.01)
    assert result["icp_ua"] == pytest.approx(100.0, abs=0.01)
    assert result["up_source_vsd_v"] == pytest.approx(0.3, abs=1e-6)
    assert result["up_cascode_vsd_v"] == pytest.approx(0.2, abs=1e-6)
    assert result["down_sink_vds_v"] == pytest.approx(0.25, abs=1e-6)
    assert result["down_cascode_vds_v"] == pytest.approx(0.15, abs=1e-6)


@pytest.mark.parametrize("up_slope, down_slope", [(0.2, 0.0), (0.0, 0.2), (-0.2, 0.0)])
def test_sweep_mismatch_worst_end_in_every_order(tmp_path, up_slope, down_slope):
    write_sweep(tmp_path / "sweep.txt", up_slope=up_slope, down_slope=down_slope)
    grid = np.linspace(0.75, 1.05, 25)
    up, down = sweep_currents(grid, up_slope, down_slope)
    expected = np.max(np.abs(up - down) / ((up + down) / 2)) * 100
    assert pump_post.sweep_figures(tmp_path / "sweep.txt")["mismatch_pct"] == pytest.approx(expected, rel=1e-3)


def test_sweep_short_of_the_span_fails(tmp_path):
    write_sweep(tmp_path / "sweep.txt")
    table = np.loadtxt(tmp_path / "sweep.txt")
    table[:, 1] = np.minimum(table[:, 1], 1.0)
    np.savetxt(tmp_path / "sweep.txt", table)
    with pytest.raises(ValueError):
        pump_post.sweep_figures(tmp_path / "sweep.txt")


# whole folder

def test_figures_known_answers(tmp_path):
    result = pump_post.figures(make_folder(tmp_path))
    assert result["spur_dbc"] == pytest.approx(expected_spur(2e-3, 2500), abs=0.05)
    assert result["spur_40ps_dbc"] == pytest.approx(expected_spur(4e-3, 2500), abs=0.05)
    assert result["spur_gain_mhz_per_v"] == pytest.approx(2500)
    assert result["net_charge_fc"] == pytest.approx(0.8, rel=0.01)
    assert result["charge_90_fc"] == pytest.approx(-0.3, rel=0.02)
    assert result["charge_early_fc"] == pytest.approx(-2.5, rel=0.01)
    assert result["charge_late_fc"] == pytest.approx(2.5, rel=0.01)
    assert result["reset_up_ps"] == pytest.approx(200, abs=0.5)
    assert result["reset_dn_ps"] == pytest.approx(190, abs=0.5)
    assert result["vfast_up_v"] == pytest.approx(1.04)
    assert result["vfast_dn_v"] == pytest.approx(0.76)
    assert result["vfast_up_drift_mv"] == pytest.approx(0.0, abs=1e-9)
    assert result["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert result["mismatch_pct"] == pytest.approx(3.0, abs=0.01)


def test_sample_run_prints_the_mismatch_figures_alone(tmp_path):
    result = pump_post.figures(make_folder(tmp_path, corner=0))
    assert result["mismatch_pct"] == pytest.approx(3.0, abs=0.01)
    assert result["net_charge_fc"] == pytest.approx(0.8, rel=0.01)
    assert result["spur_dbc"] == pytest.approx(expected_spur(2e-3, 2500), abs=0.05)
    assert not any(name.startswith(("vfast_", "vmid_")) for name in result)


def test_corner_run_prints_the_forced_figures_alone(tmp_path):
    result = pump_post.figures(make_folder(tmp_path, mismatch=0))
    assert sorted(result) == sorted(["vfast_up_v", "vfast_dn_v", "vmid_up_v", "vmid_dn_v", "vfast_up_drift_mv",
                                     "vfast_dn_drift_mv"])
    assert result["vfast_up_v"] == pytest.approx(1.04)
    assert result["vfast_dn_v"] == pytest.approx(0.76)


@pytest.mark.parametrize("mismatch, corner", [(1, 0), (0, 1)])
def test_a_stage_group_that_ran_needs_its_own_files(tmp_path, mismatch, corner):
    folder = make_folder(tmp_path / "run", mismatch=mismatch, corner=corner)
    (folder / ("spur" if mismatch else "force_up")).unlink()
    with pytest.raises(ValueError):
        pump_post.figures(folder)


@pytest.mark.parametrize("log", ["corner_stages = 1\n", "mismatch_stages = 1\n",
                                 "mismatch_stages = 0\ncorner_stages = 0\n",
                                 "mismatch_stages = 2\ncorner_stages = 1\n"])
def test_stage_lines_missing_or_wrong_fail(tmp_path, log):
    folder = make_folder(tmp_path / "run")
    (folder / "run.log").write_text(log + "kv_mhz_per_v = 2500\nspur_start_ns = 25\n")
    with pytest.raises(ValueError):
        pump_post.figures(folder)


def test_forced_levels_and_drift_each_way(tmp_path):
    folder = make_folder(tmp_path / "run", full=(0.76, 1.04))
    write_force(folder / "force_up", 1.03, drift=2e-3)
    write_force(folder / "force_down", 0.77, drift=-1e-3)
    result = pump_post.figures(folder)
    assert result["vfast_up_v"] == pytest.approx(1.03 + 2e-3 * (1 - 0.5e-9 / 16e-9), abs=1e-5)
    assert result["vfast_dn_v"] == pytest.approx(0.77 - 1e-3 * (1 - 0.5e-9 / 16e-9), abs=1e-5)
    assert result["vfast_up_drift_mv"] == pytest.approx(2.0 * (1 - 0.5e-9 / 16e-9), abs=0.01)
    assert result["vfast_dn_drift_mv"] == pytest.approx(-1.0 * (1 - 0.5e-9 / 16e-9), abs=0.01)


def test_figures_pick_the_worse_side_in_both_orders(tmp_path):
    early = pump_post.figures(make_folder(tmp_path / "early", ripples=(5e-3, 3e-3, 1e-3, 2e-3), own=(0.2, -0.9, 0.1)))
    late = pump_post.figures(make_folder(tmp_path / "late", ripples=(2e-3, 1e-3, 3e-3, 5e-3), own=(0.2, 0.1, 0.9)))
    for result in (early, late):
        assert result["spur_dbc"] == pytest.approx(expected_spur(3e-3, 2500), abs=0.05)
        assert result["spur_40ps_dbc"] == pytest.approx(expected_spur(5e-3, 2500), abs=0.05)
        assert result["net_charge_fc"] == pytest.approx(0.9, rel=0.01)


def test_figures_use_the_budget_gain_when_the_ring_is_slower(tmp_path):
    result = pump_post.figures(make_folder(tmp_path, kv=1500.0))
    assert result["spur_gain_mhz_per_v"] == pytest.approx(2172)
    assert result["spur_dbc"] == pytest.approx(expected_spur(2e-3, 2172), abs=0.05)


@pytest.mark.parametrize("damage", ["no_gain_line", "zero_gain", "no_start_line", "garbled_sweep", "missing_zero",
                                    "missing_force", "short_spur", "short_spur_window", "nan_in_spur"])
def test_missing_or_garbled_input_fails(tmp_path, damage):
    folder = make_folder(tmp_path / "run")
    if damage == "no_gain_line":
        (folder / "run.log").write_text(STAGE_LINES + "pump: runs done\nkv_code = 5\nspur_start_ns = 25\n")
    elif damage == "zero_gain":
        (folder / "run.log").write_text(STAGE_LINES + "kv_mhz_per_v = 0\nspur_start_ns = 25\n")
    elif damage == "no_start_line":
        (folder / "run.log").write_text(STAGE_LINES + "pump: runs done\nkv_code = 5\nkv_mhz_per_v = 2500\n")
    elif damage == "garbled_sweep":
        (folder / "sweep.txt").write_text(" 0.0 0.7 1e-4\n 1e-9 abc 1e-4\n")
    elif damage == "missing_zero":
        (folder / "zero_90").unlink()
    elif damage == "missing_force":
        (folder / "force_down").unlink()
    elif damage == "short_spur":
        table = np.loadtxt(folder / "spur")
        np.savetxt(folder / "spur", table[table[:, 0] < 25e-9 + 6.5 * PERIOD])
    elif damage == "short_spur_window":
        table = np.loadtxt(folder / "spur")
        np.savetxt(folder / "spur", table[table[:, 0] > 24e-9 + PERIOD])
    elif damage == "nan_in_spur":
        text = (folder / "spur").read_text().splitlines()
        fields = text[-100].split()
        fields[1] = "nan"
        text[-100] = " ".join(fields)
        (folder / "spur").write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        pump_post.figures(folder)
