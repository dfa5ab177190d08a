# Tests of the waveform measurements

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
F_REF = 62.5e6
F_OUT = 1e9
KV = 1.34e9


def trapezoid_clock(period, high, edge, cycles, step):
    """Clock from 0 to 1 V whose 0.5 V crossings are exactly `high` apart."""
    corners_t, corners_v = [], []
    for k in range(cycles):
        start = k * period
        corners_t += [start, start + edge, start + high, start + high + edge]
        corners_v += [0.0, 1.0, 1.0, 0.0]
    t = np.arange(0.0, cycles * period, step)
    return t, np.interp(t, corners_t, corners_v)


def modulated_edges(beta, cycles, f_out=F_OUT):
    """Rising edges of a clock whose phase is beta * sin(2 pi f_ref t)."""
    k = np.arange(cycles, dtype=float)
    t = k / f_out
    for _ in range(8):
        t = (k - beta * np.sin(2 * math.pi * F_REF * t) / (2 * math.pi)) / f_out
    return t


def uneven_grid(span, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 15e-12, int(span / 5e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= span]


def pulse_ripple(t, amplitude, tau=1.5e-9):
    """Exponential kick on the fast node at every reference edge."""
    since_edge = np.mod(t, 1 / F_REF)
    return 0.9 + amplitude * np.exp(-since_edge / tau)


# wrdata files

def test_read_pairs_layout():
    data = measure.read_wrdata(CASES / "wrdata_pairs.txt", ["v(a)", "v(b)", "i(vdd)"])
    t, v = data["v(a)"]
    assert np.allclose(t, np.arange(5) * 1e-9)
    assert np.allclose(v, 0.5 + 0.25 * np.arange(5))
    assert np.allclose(data["v(b)"][1], 1.8 - 0.1 * np.arange(5))
    assert np.allclose(data["i(vdd)"][1], -1e-3 * (np.arange(5) + 1))


def test_read_single_scale_layout():
    names = ["v(a)", "v(b)", "i(vdd)"]
    single = measure.read_wrdata(CASES / "wrdata_single.txt", names)
    pairs = measure.read_wrdata(CASES / "wrdata_pairs.txt", names)
    forced = measure.read_wrdata(CASES / "wrdata_single.txt", names, single_scale=True)
    for name in names:
        assert np.array_equal(single[name][0], pairs[name][0])
        assert np.array_equal(single[name][1], pairs[name][1])
        assert np.array_equal(forced[name][1], pairs[name][1])


def test_read_forced_layout_must_match():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "wrdata_single.txt", ["v(a)", "v(b)", "i(vdd)"], single_scale=False)


def test_read_one_vector(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" 0.0e+00  1.0e+00 \n 1.0e-09  2.0e+00 \n")
    t, v = measure.read_wrdata(path, ["v(x)"])["v(x)"]
    assert list(t) == [0.0, 1e-9]
    assert list(v) == [1.0, 2.0]


GARBLED = {
    "empty": "",
    "blank": "  \n\n",
    "text_field": " 0.0 1.0 0.0 2.0\n 1.0e-9 abc 1.0e-9 2.0\n",
    "short_row": " 0.0 1.0 0.0 2.0\n 1.0e-9 1.0 1.0e-9\n",
    "nan": " 0.0 1.0 0.0 2.0\n 1.0e-9 nan 1.0e-9 2.0\n",
    "time_repeats": " 0.0 1.0 0.0 2.0\n 0.0 1.0 0.0 2.0\n",
    "time_falls": " 1.0e-9 1.0 1.0e-9 2.0\n 0.0 1.0 0.0 2.0\n",
    "wrong_width": " 0.0 1.0 2.0 3.0 4.0\n 1.0e-9 1.0 2.0 3.0 4.0\n",
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_read_garbled_input_raises(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(GARBLED[case])
    with pytest.raises(ValueError):
        measure.read_wrdata(path, ["v(a)", "v(b)"])


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# crossings

def test_crossings_of_a_ramp():
    t = np.arange(0.0, 3.01e-9, 0.3e-9)
    v = t * 1e9
    assert np.allclose(measure.crossings(t, v, 0.5), [0.5e-9], rtol=0, atol=1e-18)
    assert np.allclose(measure.crossings(t, v, 2.2), [2.2e-9], rtol=0, atol=1e-18)
    assert measure.crossings(t, v, 0.5, "fall").size == 0


def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(measure.crossings(t, v, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(measure.crossings(t, v, 0.25, "fall"), [1.75, 3.75])
    assert np.allclose(measure.crossings(t, v, 0.25, "both"), [0.25, 1.75, 2.25, 3.75])
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.25, "up")


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    assert np.allclose(measure.crossings(t, [0, 0.5, 1, 1, 1], 0.5, "both"), [1.0])
    assert np.allclose(measure.crossings(t, [0, 0.5, 0.5, 1, 1], 0.5, "both"), [1.0])
    assert np.allclose(measure.crossings(t, [1, 1, 0.5, 0, 0], 0.5, "fall"), [2.0])
    assert measure.crossings(t, [0, 0.5, 0, 0.5, 0], 0.5, "both").size == 0


# frequency and duty cycle

def test_frequency_of_a_sine():
    t = np.arange(0.0, 20 / F_REF, 10e-12)
    v = 0.9 + 0.5 * np.sin(2 * math.pi * F_REF * t + 0.3)
    assert measure.frequency(t, v, 0.9) == pytest.approx(F_REF, rel=1e-6)


def test_frequency_and_duty_of_a_square():
    t, v = trapezoid_clock(1e-9, 0.3e-9, 20e-12, 40, 1e-12)
    assert measure.frequency(t, v, 0.5) == pytest.approx(1e9, rel=1e-6)
    assert measure.duty_cycle(t, v, 0.5) == pytest.approx(30.0, abs=0.01)
    assert measure.duty_cycle(t, 1.0 - v, 0.5) == pytest.approx(70.0, abs=0.01)


def test_duty_of_an_offset_sine():
    t = np.arange(0.0, 10 / F_REF, 5e-12)
    v = np.sin(2 * math.pi * F_REF * t) + math.sin(math.pi / 10)
    assert measure.duty_cycle(t, v, 0.0) == pytest.approx(60.0, abs=0.01)


def test_skip_drops_start_up_edges():
    slow_t, slow_v = trapezoid_clock(2e-9, 1e-9, 20e-12, 5, 1e-12)
    fast_t, fast_v = trapezoid_clock(1e-9, 0.5e-9, 20e-12, 20, 1e-12)
    t = np.concatenate((slow_t, fast_t + 10e-9))
    v = np.concatenate((slow_v, fast_v))
    assert measure.frequency(t, v, 0.5, skip=5) == pytest.approx(1e9, rel=1e-6)
    assert measure.frequency(t, v, 0.5) < 0.9e9


def test_too_few_edges_raise():
    t, v = trapezoid_clock(1e-9, 0.5e-9, 20e-12, 3, 1e-12)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.5, skip=2)
    with pytest.raises(ValueError):
        measure.duty_cycle(t, v, 0.5, skip=2)
    with pytest.raises(ValueError):
        measure.frequency(t, np.zeros_like(t), 0.5)


# phase offsets and lock figures

def test_phase_offsets_of_known_sign():
    ref = np.arange(30) / F_REF
    assert np.allclose(measure.phase_offsets(ref, ref + 30e-12), 30e-12, rtol=0, atol=1e-16)
    assert np.allclose(measure.phase_offsets(ref, ref - 60e-12), -60e-12, rtol=0, atol=1e-16)


def test_phase_offsets_skip_unpaired_edges():
    ref = np.arange(10) / F_REF
    fb = np.delete(ref + 40e-12, 4)
    fb = np.append(fb, ref[-1] + 0.6 / F_REF)
    offsets = measure.phase_offsets(ref, fb)
    assert offsets.size == 9
    assert np.allclose(offsets, 40e-12, rtol=0, atol=1e-16)


def test_phase_offsets_without_pair_raise():
    ref = np.arange(10) / F_REF
    with pytest.raises(ValueError):
        measure.phase_offsets(ref, ref[-1] + np.arange(1, 4) / F_REF)
    with pytest.raises(ValueError):
        measure.phase_offsets(ref, [])
    with pytest.raises(ValueError):
        measure.phase_offsets(ref[:1], ref[:1])


def test_lock_figures_of_one_sign():
    late = measure.lock_figures(np.full(20, 30e-12))
    assert late["phase_error_ps"] == pytest.approx(30.0)
    assert late["mean_offset_ps"] == pytest.approx(30.0)
    early = measure.lock_figures(np.full(20, -60e-12))
    assert early["phase_error_ps"] == pytest.approx(60.0)
    assert early["mean_offset_ps"] == pytest.approx(-60.0)
    assert early["lock_error_ps"] == pytest.approx(60.0)


@pytest.mark.parametrize("order", ["late_first", "early_first"])
def test_lock_figures_mixed(order):
    pair = [30e-12, -60e-12] if order == "late_first" else [-60e-12, 30e-12]
    figures = measure.lock_figures([500e-12] * 5 + pair * 10)
    assert figures["lock_error_ps"] == pytest.approx(60.0)
    assert figures["mean_offset_ps"] == pytest.approx(-15.0)
    assert figures["phase_error_ps"] == pytest.approx(15.0)


@pytest.mark.parametrize("values", [[10e-12, -45e-12], [-45e-12, 10e-12], [45e-12, -10e-12]])
def test_lock_error_takes_largest_magnitude(values):
    figures = measure.lock_figures(values * 10)
    assert figures["lock_error_ps"] == pytest.approx(45.0)


def test_lock_figures_need_enough_offsets():
    with pytest.raises(ValueError):
        measure.lock_figures(np.full(19, 10e-12), last=20)


# reference spur

def test_spur_from_sinusoidal_fast_node():
    beta = 0.02
    t = uneven_grid(30 / F_REF)
    v = 0.9 + beta * F_REF / KV * np.cos(2 * math.pi * F_REF * t)
    spur = measure.spur_from_vfast(t, v, KV, F_REF, 20)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_spur_from_sinusoidal_edges():
    beta = 0.02
    edges = modulated_edges(beta, 30 * 16)
    spur = measure.spur_from_edges(edges, F_OUT, F_REF, 20)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_spur_from_edges_off_nominal_frequency():
    beta = 0.01
    edges = modulated_edges(beta, 30 * 18, f_out=1.1e9)
    spur = measure.spur_from_edges(edges, 1.125e9, F_REF, 20)
    assert spur == pytest.approx(20 * math.log10(beta / 2), abs=0.5)


def test_spur_from_pulse_ripple():
    tau = 1.5e-9
    amplitude = 1e-3
    t = uneven_grid(30 / F_REF, seed=2)
    single = measure.spur_from_vfast(t, pulse_ripple(t, amplitude, tau), KV, F_REF, 20)
    double = measure.spur_from_vfast(t, pulse_ripple(t, 2 * amplitude, tau), KV, F_REF, 20)
    omega_tau = 2 * math.pi * F_REF * tau
    expected = 20 * math.log10(KV * amplitude * tau / math.hypot(1, omega_tau))
    assert single == pytest.approx(expected, abs=0.5)
    assert double - single == pytest.approx(20 * math.log10(2), abs=0.1)


def test_spur_needs_enough_periods():
    t = uneven_grid(10 / F_REF)
    v = pulse_ripple(t, 1e-3)
    with pytest.raises(ValueError):
        measure.spur_from_vfast(t, v, KV, F_REF, 20)
    with pytest.raises(ValueError):
        measure.spur_from_edges(modulated_edges(0.01, 10 * 16), F_OUT, F_REF, 20)


def test_spur_from_edges_rejects_missing_edge():
    edges = np.delete(modulated_edges(0.01, 30 * 16), 200)
    with pytest.raises(ValueError):
        measure.spur_from_edges(edges, F_OUT, F_REF, 20)


# pump mismatch

@pytest.mark.parametrize("worst_end", ["low", "high"])
@pytest.mark.parametrize("larger", ["up", "down"])
def test_mismatch_picks_worst(worst_end, larger):
    v = np.array([0.6, 0.75, 0.9, 1.05, 1.2])
    big, small = [103e-6, 100e-6] if larger == "up" else [100e-6, 103e-6]
    up = np.array([150e-6, 100e-6, 100e-6, 99e-6, 50e-6])
    down = np.array([100e-6, 100e-6, 100e-6, 100e-6, 100e-6])
    point = 1 if worst_end == "low" else 3
    other = 3 if worst_end == "low" else 1
    up[point], down[point] = big, small
    up[other], down[other] = 99e-6, 100e-6
    expected = 3 / 101.5 * 100
    assert measure.mismatch_pct(v, up, down) == pytest.approx(expected, rel=1e-9)


def test_mismatch_ignores_samples_outside_span():
    v = np.array([0.7, 0.9, 1.1])
    up = np.array([200e-6, 101e-6, 10e-6])
    down = np.array([100e-6, 100e-6, 100e-6])
    assert measure.mismatch_pct(v, up, down) == pytest.approx(1 / 100.5 * 100, rel=1e-9)


def test_mismatch_bad_input_raises():
    with pytest.raises(ValueError):
        measure.mismatch_pct([0.5, 1.2], [1e-4, 1e-4], [1e-4, 1e-4])
    with pytest.raises(ValueError):
        measure.mismatch_pct([0.9, 1.0], [0.0, 1e-4], [0.0, 1e-4])
    with pytest.raises(ValueError):
        measure.mismatch_pct([0.9, 1.0], [1e-4, 1e-4], [-1e-4, -1e-4])
    with pytest.raises(ValueError):
        measure.mismatch_pct([0.9, 1.0], [1e-4], [1e-4, 1e-4])


# supply power

def test_power_of_sinusoidal_current():
    t = np.linspace(0.0, 10 / F_REF, 16001)
    v = np.full_like(t, 1.8)
    i = -(2e-3 + 1e-3 * np.sin(2 * math.pi * F_REF * t))
    assert measure.average_power(t, v, i, 0.0, 10 / F_REF) == pytest.approx(3.6e-3, rel=1e-6)


def test_power_window_between_samples():
    t = np.arange(0.0, 4.01e-9, 0.1e-9)
    v = np.full_like(t, 1.8)
    i = -1e6 * t
    power = measure.average_power(t, v, i, 0.35e-9, 2.85e-9)
    assert power == pytest.approx(1.8 * 1.6e-3, rel=1e-9)


def test_power_sign_follows_source_current():
    t = np.linspace(0.0, 1e-9, 11)
    v = np.full_like(t, 1.8)
    assert measure.average_power(t, v, np.full_like(t, -1e-3), 0.0, 1e-9) == pytest.approx(1.8e-3)
    assert measure.average_power(t, v, np.full_like(t, 1e-3), 0.0, 1e-9) == pytest.approx(-1.8e-3)


def test_power_window_outside_data_raises():
    t = np.linspace(0.0, 1e-9, 11)
    v = np.full_like(t, 1.8)
    i = np.full_like(t, -1e-3)
    with pytest.raises(ValueError):
        measure.average_power(t, v, i, 0.5e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.average_power(t, v, i, 0.6e-9, 0.4e-9)


# worst value

@pytest.mark.parametrize("values, expected", [
    ([3.0, -5.0], -5.0),
    ([-5.0, 3.0], -5.0),
    ([5.0, -3.0], 5.0),
    ([-3.0, 5.0], 5.0),
])
def test_worst_by_magnitude(values, expected):
    assert measure.worst(values) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        measure.worst([])


# ring cycles per feedback period

def divided_edges(n, periods, period=1e-9, delay=150e-12):
    clk = np.arange(n * periods + 2) * period
    fb = clk[::n][: periods + 1] + delay
    return clk, fb


def test_ring_counts_of_a_clean_divider():
    clk, fb = divided_edges(16, 9)
    assert measure.ring_counts(clk, fb) == [16] * 9


def test_ring_counts_catch_a_lost_and_a_doubled_edge():
    clk, fb = divided_edges(16, 9)
    lost = np.delete(clk, 40)
    assert measure.ring_counts(lost, fb) == [16, 16, 15] + [16] * 6
    doubled = np.sort(np.append(clk, clk[70] + 0.5e-9))
    assert measure.ring_counts(doubled, fb) == [16] * 4 + [17] + [16] * 4


def test_ring_counts_bad_input_raises():
    clk, fb = divided_edges(16, 3)
    with pytest.raises(ValueError):
        measure.ring_counts(clk, fb[:1])
    with pytest.raises(ValueError):
        measure.ring_counts(clk[:20], fb)
    with pytest.raises(ValueError):
        measure.ring_counts([], fb)
    with pytest.raises(ValueError):
        measure.ring_counts(clk, fb[::-1])


# sampler decisions and correction signs

def test_decisions_read_levels_and_unresolved():
    t = np.arange(6) * 1e-9
    v = np.array([1.8, 1.8, 0.0, 0.9, 1.7, 0.1])
    got = measure.decisions(t, v, [0.5e-9, 2e-9, 3e-9, 4e-9, 5e-9, 7e-9], 1.8)
    assert got == [1, 0, None, 1, 0, None]


def test_wrong_sign_cycles_known_answer():
    offsets = np.array([-50e-12, -40e-12, 30e-12, 45e-12, 5e-12])
    early = [1, 1, 0, 0, None]
    push = np.array([-3e-3, -2e-3, 2e-3, 3e-3, 0.0])
    assert measure.wrong_sign_cycles(offsets, early, push) == (0, 4)


@pytest.mark.parametrize("fault", ["decision", "push", "missing"])
def test_wrong_sign_cycles_catch_each_fault(fault):
    offsets = np.array([-50e-12, 40e-12, 30e-12])
    early = [1, 0, 0]
    push = np.array([-3e-3, 2e-3, 2e-3])
    if fault == "decision":
        early[1] = 1
    elif fault == "push":
        push[1] = -2e-3
    else:
        early[1] = None
    assert measure.wrong_sign_cycles(offsets, early, push) == (1, 3)


def test_wrong_sign_cycles_swapped_sign_fails_every_cycle():
    offsets = np.array([-50e-12, -30e-12, 30e-12, 50e-12])
    early = [0, 0, 1, 1]
    push = np.array([3e-3, 2e-3, -2e-3, -3e-3])
    assert measure.wrong_sign_cycles(offsets, early, push) == (4, 4)


def test_wrong_sign_cycles_bad_input_raises():
    with pytest.raises(ValueError):
        measure.wrong_sign_cycles([50e-12, 40e-12], [0], [1e-3, 1e-3])
    with pytest.raises(ValueError):
        measure.wrong_sign_cycles([50e-12], [0], [float("nan")])


# offset drift

def relaxing_run(start, drift, pull, rest, cycles=10):
    run = [start]
    for _ in range(cycles - 1):
        run.append(run[-1] + pull * (run[-1] - rest) + drift)
    return np.array(run)


@pytest.mark.parametrize("drift", [1.5e-12, -3e-12, 0.0])
def test_offset_drift_known_answer(drift):
    rest = -12e-12
    early = relaxing_run(-50e-12, drift, -0.2, rest)
    late = relaxing_run(50e-12, drift, -0.2, rest)
    for runs in ([early, late], [late, early]):
        found, pull = measure.offset_drift(runs, rest=rest)
        assert found == pytest.approx(drift, abs=1e-16)
        assert pull == pytest.approx(-0.2, rel=1e-9)


def test_offset_drift_of_a_free_ring():
    run = -50e-12 + 4e-12 * np.arange(10)
    found, pull = measure.offset_drift([run, run + 100e-12])
    assert found == pytest.approx(4e-12, abs=1e-16)
    assert pull == pytest.approx(0.0, abs=1e-9)


def test_offset_drift_bad_input_raises():
    with pytest.raises(ValueError):
        measure.offset_drift([])
    with pytest.raises(ValueError):
        measure.offset_drift([[1e-12, 2e-12]])
    with pytest.raises(ValueError):
        measure.offset_drift([np.full(10, 5e-12)])
    with pytest.raises(ValueError):
        measure.offset_drift([[1e-12, float("nan"), 3e-12]])


# lock held for the measuring window

def test_hold_span_of_a_held_lock():
    lock = [0] * 30 + [1] * 101
    assert measure.hold_span(lock, 100) == (30, 131, False)


def test_hold_span_reports_a_fall():
    lock = [0] * 30 + [1] * 50 + [0] + [1] * 60
    start, end, fell = measure.hold_span(lock, 100)
    assert (start, fell) == (30, True)
    assert end == 131


def test_hold_span_incomplete_or_never():
    assert measure.hold_span([0] * 10 + [1] * 50, 100) == (10, None, False)
    assert measure.hold_span([0] * 10, 100) == (None, None, False)
    with pytest.raises(ValueError):
        measure.hold_span([0, 2, 1], 1)
    with pytest.raises(ValueError):
        measure.hold_span([0, 1], 0)


# controller log

def test_read_cycle_log():
    cycles, mark = measure.read_cycle_log(CASES / "cycle_log_locked.txt")
    assert [record["cycle"] for record in cycles] == [1, 2, 3, 4, 5]
    assert [record["lock"] for record in cycles] == [0, 0, 1, 1, 1]
    assert cycles[1]["code"] == 2047
    assert mark == ("done", {"cycle": 5, "time_ps": 80004})


@pytest.mark.parametrize("case", ["cycle_log_gap.txt", "cycle_log_garbled.txt", "absent.txt"])
def test_read_cycle_log_refuses_bad_logs(case):
    with pytest.raises(ValueError):
        measure.read_cycle_log(CASES / case)


def test_phase_pairs_keep_reference_times():
    ref = np.arange(10) / F_REF
    fb = np.delete(ref - 25e-12, 3)
    times, offsets = measure.phase_pairs(ref, fb)
    assert np.allclose(times, np.delete(ref, 3), rtol=0, atol=1e-18)
    assert np.allclose(offsets, -25e-12, rtol=0, atol=1e-16)


# slow pole from a step response

@pytest.mark.parametrize("tau", [20e-9, 53e-9, 106e-9])
def test_step_time_constant_known_answer(tau):
    t = np.arange(-10e-9, 150e-9, 1e-9)
    rng = np.random.default_rng(3)
    y = np.where(t > 0, 1.02e9 - 0.02e9 * np.exp(-t / tau), 1.0e9) + rng.normal(0, 2e4, t.size)
    found, final, initial = measure.step_time_constant(t, y, 0.0)
    assert found == pytest.approx(tau, rel=0.03)
    assert final == pytest.approx(1.02e9, rel=1e-5)
    assert initial == pytest.approx(1.0e9, rel=1e-5)


def test_step_time_constant_of_a_falling_step():
    t = np.arange(0.0, 200e-9, 0.5e-9)
    y = 0.98e9 + 0.02e9 * np.exp(-(t - 10e-9) / 40e-9)
    found, final, initial = measure.step_time_constant(t, y, 10e-9)
    assert found == pytest.approx(40e-9, rel=1e-3)
    assert final < initial


def test_step_time_constant_bad_input_raises():
    t = np.arange(0.0, 20e-9, 1e-9)
    with pytest.raises(ValueError):
        measure.step_time_constant(t, np.full(t.size, 1e9), 0.0)
    with pytest.raises(ValueError):
        measure.step_time_constant(t, 1e9 - 1e7 * np.exp(-t / 1e-6), 0.0)
    with pytest.raises(ValueError):
        measure.step_time_constant(t, 1e9 - 1e7 * np.exp(-t / 5e-9), 19.5e-9)


# time averages over a window

def test_window_mean_of_a_ramp_on_an_uneven_grid():
    t = uneven_grid(40e-9)
    v = 0.9 + 1e7 * t
    assert measure.window_mean(t, v, 10e-9, 30e-9) == pytest.approx(0.9 + 1e7 * 20e-9, rel=1e-12)


def test_window_mean_weights_samples_by_time():
    # Dense samples on the high half of a square wave would double a plain mean
    t = np.concatenate((np.linspace(0.0, 10e-9, 11), np.linspace(10.001e-9, 20e-9, 101)))
    v = np.where(t <= 10e-9, 0.0, 1.0)
    assert measure.window_mean(t, v, 0.0, 20e-9) == pytest.approx(0.5, abs=1e-3)
    assert measure.window_mean(t, -v, 0.0, 20e-9) == pytest.approx(-0.5, abs=1e-3)


def test_window_mean_bad_input_raises():
    t = np.arange(0.0, 10e-9, 1e-9)
    v = np.ones(t.size)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, 6e-9, 2e-9)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, -1e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, 2e-9, 12e-9)
    with pytest.raises(ValueError):
        measure.window_mean(t, np.where(t > 3e-9, np.nan, 1.0), 1e-9, 5e-9)


# period of the last feedback edges

@pytest.mark.parametrize("period", [16e-9, 16.056e-9, 15.944e-9])
def test_edge_period_known_answer(period):
    edges = 3.1e-9 + period * np.arange(12)
    assert measure.edge_period(edges, 5) == pytest.approx(period, rel=1e-12)
    assert measure.edge_period(edges, 12) - 16e-9 == pytest.approx(period - 16e-9, abs=1e-18)


def test_edge_period_reads_the_last_edges():
    edges = np.concatenate((np.arange(6) * 15e-9, 75e-9 + np.arange(1, 6) * 16e-9))
    assert measure.edge_period(edges, 5) == pytest.approx(16e-9, rel=1e-12)


def test_edge_period_bad_input_raises():
    edges = np.arange(10) * 16e-9
    with pytest.raises(ValueError):
        measure.edge_period(edges[:4], 5)
    with pytest.raises(ValueError):
        measure.edge_period(np.delete(edges, 7), 5)
    with pytest.raises(ValueError):
        measure.edge_period(np.sort(np.append(edges, 120e-9)), 5)
    with pytest.raises(ValueError):
        measure.edge_period(edges[::-1], 5)
    with pytest.raises(ValueError):
        measure.edge_period(np.where(edges > 100e-9, np.nan, edges), 5)
    with pytest.raises(ValueError):
        measure.edge_period(edges, 2)


# characterised ring table

def test_read_ring_table():
    records = measure.read_ring_table(CASES / "ring_table.txt")
    assert len(records) == 1
    ring = records[0]
    assert ring["temperature"] == 27.0
    assert ring["bands"] == [800e6, 850e6, 1010e6]
    assert ring["dac"] == {0: 0.8, 2048: 1.0, 4095: 1.2}
    assert ring["kv"][0] == ([0.75, 0.9, 1.05], [0.9, 1.0, 1.1])
    assert ring["kv"][15] == ([0.75, 0.9, 1.05], [0.5, 1.0, 1.5])


RING_GARBLED = {
    "empty": "",
    "before_temperature": "band 0 1e9\ntemperature 27\n",
    "band_gap": "temperature 27\nband 0 1e9\nband 2 1.1e9\ndac 0 1\nkv 0 0.8 1 0.9 1.1\n",
    "text_value": "temperature 27\nband 0 abc\ndac 0 1\nkv 0 0.8 1 0.9 1.1\n",
    "odd_kv": "temperature 27\nband 0 1e9\ndac 0 1\nkv 0 0.8 1 0.9\n",
    "falling_kv": "temperature 27\nband 0 1e9\ndac 0 1\nkv 0 0.9 1 0.8 1.1\n",
    "unknown_row": "temperature 27\nband 0 1e9\ndac 0 1\nkv 0 0.8 1 0.9 1.1\nslope 0 1\n",
    "no_dac": "temperature 27\nband 0 1e9\nkv 0 0.8 1 0.9 1.1\n",
    "not_finite": "temperature 27\nband 0 inf\ndac 0 1\nkv 0 0.8 1 0.9 1.1\n",
}


@pytest.mark.parametrize("case", sorted(RING_GARBLED))
def test_read_ring_table_refuses_garbled_tables(tmp_path, case):
    path = tmp_path / f"{case}.txt"
    path.write_text(RING_GARBLED[case])
    with pytest.raises(ValueError):
        measure.read_ring_table(path)


def test_read_ring_table_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_ring_table(tmp_path / "absent.txt")
