# Waveform measurements for the benches

import io
import math
from pathlib import Path

import numpy as np


def read_wrdata(path, names, single_scale=None):
    """Read an ngspice wrdata file into {name: (t, v)}.

    ngspice writes a time column before every vector, or one time column in
    front of all of them under `set wr_singlescale`. Pass single_scale to
    force either layout, or leave it None to pick by the column count.
    """
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    if len(set(names)) != len(names):
        raise ValueError(f"repeated vector name in {names}")

    # load the table
    path = Path(path)
    text = _read_text(path)
    if not text.strip():
        raise ValueError(f"{path}: file is empty")
    try:
        table = np.loadtxt(io.StringIO(text), dtype=float, comments=None, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0]) + 1
        raise ValueError(f"{path}: value not finite in data row {row}")

    # pick the layout
    columns = table.shape[1]
    paired = 2 * len(names)
    single = len(names) + 1
    if single_scale is None:
        if columns not in (paired, single):
            raise ValueError(f"{path}: {columns} columns fit neither {paired} (pairs) "
                             f"nor {single} (single scale) for {len(names)} vectors")
        single_scale = columns == single and columns != paired
    expected = single if single_scale else paired
    if columns != expected:
        raise ValueError(f"{path}: {columns} columns, expected {expected}")

    # split into vectors
    result = {}
    for index, name in enumerate(names):
        if single_scale:
            t, v = table[:, 0], table[:, index + 1]
        else:
            t, v = table[:, 2 * index], table[:, 2 * index + 1]
        steps = np.diff(t)
        if np.any(steps <= 0):
            row = int(np.argmax(steps <= 0)) + 2
            raise ValueError(f"{path}: time of {name} does not increase at data row {row}")
        result[name] = (t.copy(), v.copy())
    return result


# Read a file, a missing or unreadable one as a ValueError
def _read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None


# Time points of a window, its ends interpolated
def _window_times(t, start, stop, what):
    if not start < stop:
        raise ValueError(f"the {what}'s start must come before its stop")
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"{what} lies outside the data")
    inside = (t > start) & (t < stop)
    return np.concatenate(([start], t[inside], [stop]))


def _signal(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not increase")
    return t, v


def crossings(t, v, level, direction="rise"):
    """Times at which v crosses level, interpolated linearly between samples.

    A crossing is counted only when v passes from one side of the level to
    the other, so a sample that sits exactly on the level gives one crossing
    (at that sample's time) or none if v returns to the side it came from.
    """
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    t, v = _signal(t, v)

    # drop samples on the level
    side = np.sign(v - level)
    off_level = np.flatnonzero(side != 0)
    if off_level.size < 2:
        return np.empty(0)
    side = side[off_level]

    # find changes of side
    change = np.flatnonzero(side[1:] != side[:-1])
    if direction == "rise":
        change = change[side[change] < 0]
    elif direction == "fall":
        change = change[side[change] > 0]
    before = off_level[change]
    after = off_level[change + 1]

    # interpolate between neighbours, take the first on-level sample otherwise
    adjacent = after == before + 1
    times = t[before + 1]
    i, j = before[adjacent], after[adjacent]
    times[adjacent] = t[i] + (level - v[i]) * (t[j] - t[i]) / (v[j] - v[i])
    return times


def frequency(t, v, level, skip=0):
    """Mean frequency in Hz from the rising crossings after the first `skip`."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    edges = crossings(t, v, level, "rise")[skip:]
    if edges.size < 2:
        raise ValueError(f"{edges.size} rising edges left after skipping {skip}, need 2")
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, v, level, skip=0):
    """High time as a percentage of whole periods, rising edge to rising edge."""
    if skip < 0:
        raise ValueError("skip must not be negative")
    rises = crossings(t, v, level, "rise")[skip:]
    if rises.size < 2:
        raise ValueError("no whole period after the skipped edges")
    falls = crossings(t, v, level, "fall")

    # match each period with its falling edge
    first, last = rises[0], rises[-1]
    falls = falls[(falls > first) & (falls < last)]
    if falls.size != rises.size - 1:
        raise ValueError("rising and falling edges do not alternate")
    high = np.sum(falls - rises[:-1])
    return 100.0 * high / (last - first)


def phase_pairs(ref_edges, fb_edges):
    """Pair each reference edge with its nearest feedback edge.

    Returns (ref_times, offsets) in seconds, offset = t_fb - t_ref (positive
    when feedback is late). A reference edge is kept only when a feedback edge
    lies within half the median reference period of it. Every measurement of
    the lock bench pairs edges through this function.
    """
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.ndim != 1 or fb.ndim != 1:
        raise ValueError("edge times must be 1-D")
    if ref.size < 2:
        raise ValueError("need at least two reference edges to know the period")
    if fb.size == 0:
        raise ValueError("no feedback edges")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(fb))):
        raise ValueError("edge time not finite")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise ValueError("edge times must increase")
    half_period = 0.5 * np.median(np.diff(ref))

    # pair with the nearest feedback edge
    padded = np.concatenate(([-np.inf], fb, [np.inf]))
    index = np.searchsorted(fb, ref)
    earlier, later = padded[index], padded[index + 1]
    nearest = np.where(ref - earlier <= later - ref, earlier, later)
    offsets = nearest - ref
    kept = np.abs(offsets) < half_period
    if not np.any(kept):
        raise ValueError("no feedback edge within half a reference period of any reference edge")
    return ref[kept], offsets[kept]


def phase_offsets(ref_edges, fb_edges):
    """Offsets t_fb - t_ref in seconds of the paired edges (see phase_pairs)."""
    return phase_pairs(ref_edges, fb_edges)[1]


def lock_figures(offsets, last=20):
    """Lock and static phase error in ps over the last `last` offsets (seconds).

    phase_error_ps is the magnitude of this run's signed mean, so a negative
    static error reads as positive. Combine runs by their worst figure, never
    by averaging signed means, which can cancel.
    """
    offsets = np.asarray(offsets, dtype=float)
    if last < 1:
        raise ValueError("last must be at least 1")
    if offsets.size < last:
        raise ValueError(f"{offsets.size} offsets, need {last}")
    tail = offsets[-last:] * 1e12
    mean = float(np.mean(tail))
    return {
        "lock_error_ps": float(np.max(np.abs(tail))),
        "phase_error_ps": abs(mean),
        "mean_offset_ps": mean,
    }


def _detrend(x, y, weights):
    slope, intercept = np.polyfit(x, y, 1, w=np.sqrt(weights))
    return y - (slope * x + intercept)


def spur_from_vfast(t, v, kv_hz_per_v, f_ref, periods):
    """Reference spur in dBc from the fast-node voltage and the ring's gain.

    The phase phi = 2*pi*kv*integral(v - mean) is taken over the last
    `periods` reference periods, its straight-line trend removed, and its
    Fourier coefficient c1 at f_ref gives 20*log10(|c1|). The result assumes
    small angles (|phi| well below 1 rad), where each sideband of the carrier
    equals the phase's own coefficient.
    """
    t, v = _signal(t, v)
    if periods < 1:
        raise ValueError("periods must be at least 1")
    span = periods / f_ref
    if t[-1] - t[0] < span * (1 - 1e-9):
        raise ValueError(f"data span {t[-1] - t[0]:.4g} s, fewer than {periods} reference periods")

    # cut the window, starting on an interpolated sample
    start = max(t[-1] - span, t[0])
    inside = t > start
    time = np.concatenate(([start], t[inside]))
    volts = np.concatenate(([np.interp(start, t, v)], v[inside]))

    # integrate the ripple into phase
    step = np.diff(time)
    weights = np.zeros(time.size)
    weights[:-1] += step / 2
    weights[1:] += step / 2
    ripple = volts - np.sum(weights * volts) / np.sum(weights)
    area = np.concatenate(([0.0], np.cumsum(step * (ripple[1:] + ripple[:-1]) / 2)))
    phase = 2 * math.pi * kv_hz_per_v * area
    phase = _detrend(time - start, phase, weights)

    # take the coefficient at the reference
    kernel = np.exp(-2j * math.pi * f_ref * time)
    c1 = np.sum(weights * phase * kernel) / np.sum(weights)
    return 20 * math.log10(abs(c1))


def spur_from_edges(edge_times, f_out, f_ref, periods):
    """Reference spur in dBc from the rising edges of the output clock.

    Each edge's phase error is taken against an ideal clock at the mean
    frequency fitted over the last `periods` reference periods. f_out is the
    expected output frequency, used only to reject a record with a missing
    or doubled edge. The same small-angle assumption holds as for
    spur_from_vfast.
    """
    edges = np.asarray(edge_times, dtype=float)
    if periods < 1:
        raise ValueError("periods must be at least 1")
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise ValueError("need a 1-D array of at least three finite edge times")
    intervals = np.diff(edges)
    if np.any(intervals < 0.5 / f_out) or np.any(intervals > 1.5 / f_out):
        raise ValueError("edge spacing strays from 1/f_out by more than half a period")
    span = periods / f_ref
    if edges[-1] - edges[0] < span * (1 - 1e-9):
        raise ValueError(f"edges span fewer than {periods} reference periods")

    # fit an ideal clock to the window
    window = edges[edges > edges[-1] - span]
    count = np.arange(window.size, dtype=float)
    period, first = np.polyfit(count, window, 1)
    error = window - (first + period * count)

    # convert to phase, a late edge being a lag
    phase = -2 * math.pi * error / period
    kernel = np.exp(-2j * math.pi * f_ref * window)
    c1 = np.mean(phase * kernel)
    return 20 * math.log10(abs(c1))


def mismatch_pct(v, i_up, i_dn, v_lo=0.75, v_hi=1.05):
    """Worst Up/Down mismatch in percent over samples with v_lo <= v <= v_hi.

    Both currents must be given with the same sign (for example both as
    magnitudes). Opposite signs raise, because they would read as about 200 %.
    """
    v = np.asarray(v, dtype=float)
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if not (v.shape == i_up.shape == i_dn.shape) or v.ndim != 1:
        raise ValueError("voltage and currents must be 1-D arrays of the same length")
    if not all(np.all(np.isfinite(x)) for x in (v, i_up, i_dn)):
        raise ValueError("sweep holds a value that is not finite")

    # keep the span
    inside = (v >= v_lo) & (v <= v_hi)
    if not np.any(inside):
        raise ValueError(f"no sample between {v_lo} and {v_hi} V")
    up, down = i_up[inside], i_dn[inside]
    average = (np.abs(up) + np.abs(down)) / 2
    if np.any(average == 0):
        raise ValueError("Up and Down currents are both zero")
    if np.any(up * down < 0):
        raise ValueError("Up and Down currents have opposite signs")
    return float(np.max(np.abs(up - down) / average) * 100)


def average_power(t, v_supply, i_supply, t_start, t_stop):
    """Mean power in watts delivered by a supply source between t_start and t_stop.

    ngspice reports the current into the positive terminal of a voltage
    source, which is negative when the source delivers power, so the power
    is v * (-i) and reads positive for a supply feeding the circuit.
    """
    t, v = _signal(t, v_supply)
    _, i = _signal(t, i_supply)
    time = _window_times(t, t_start, t_stop, "power window")
    power = np.interp(time, t, v) * -np.interp(time, t, i)

    # integrate over the window
    energy = np.sum(np.diff(time) * (power[1:] + power[:-1]) / 2)
    return float(energy / (t_stop - t_start))


def worst(values, key=abs):
    """The value with the largest key (magnitude by default), the first on a tie."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    return max(values, key=key)


def ring_counts(clk_edges, fb_edges, guard=50e-12):
    """Ring cycles in each whole feedback period.

    A period runs from guard before one rising fb edge to guard before the
    next, and holds the rising clk edges inside it. The guard keeps the clk
    edge that launches fb inside its own period, because fb follows it by a
    clock-to-output delay.
    """
    clk = np.asarray(clk_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if clk.ndim != 1 or fb.ndim != 1:
        raise ValueError("edge times must be 1-D")
    if fb.size < 2:
        raise ValueError(f"{fb.size} feedback edges, need two for a whole period")
    if not (np.all(np.isfinite(clk)) and np.all(np.isfinite(fb))):
        raise ValueError("edge time not finite")
    if np.any(np.diff(fb) <= 0) or np.any(np.diff(clk) <= 0):
        raise ValueError("edge times must increase")
    if clk.size == 0 or clk[0] > fb[0] - guard or clk[-1] < fb[-1] - guard:
        raise ValueError("clk edges do not cover the feedback periods")
    bounds = fb - guard
    return [int(count) for count in np.diff(np.searchsorted(clk, bounds, side="left"))]


def decisions(t, v, times, vdd, low=0.3, high=0.7):
    """Level of a logic output at each of `times`: 1 high, 0 low, None unresolved.

    A value between low and high times vdd, or a time outside the data, is
    no decision.
    """
    t, v = _signal(t, v)
    result = []
    for time in np.asarray(times, dtype=float):
        if not (t[0] <= time <= t[-1]):
            result.append(None)
            continue
        level = float(np.interp(time, t, v)) / vdd
        result.append(1 if level >= high else 0 if level <= low else None)
    return result


def wrong_sign_cycles(offsets, early, push, threshold=10e-12):
    """Cycles whose decision or fast-node push has the wrong sign for the offset.

    offsets are t_fb - t_ref in seconds, early the sampler's decisions (1 when
    it says fb is early, 0 late, None missing) and push the change of the fast
    node across each cycle's pump pulse in volts. A late fb must pump the fast
    node up and read late. A missing decision counts wrong. Cycles whose offset
    is smaller than threshold carry no sign and are left out, so the count of
    judged cycles is returned beside the count of wrong ones.
    """
    offsets = np.asarray(offsets, dtype=float)
    push = np.asarray(push, dtype=float)
    early = list(early)
    if not (offsets.ndim == 1 and offsets.shape == push.shape and len(early) == offsets.size):
        raise ValueError("offsets, decisions and pushes must have one entry a cycle")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(push))):
        raise ValueError("offset or push not finite")
    wrong = 0
    judged = 0
    for offset, decision, change in zip(offsets, early, push):
        if abs(offset) < threshold:
            continue
        judged += 1
        right_decision = decision is not None and decision == (1 if offset < 0 else 0)
        right_push = change * offset > 0
        if not (right_decision and right_push):
            wrong += 1
    return wrong, judged


def offset_drift(runs, rest=0.0):
    """Drift of the offset per cycle, in seconds, and the loop's pull per cycle.

    Each run is a sequence of offsets (t_fb - t_ref, one a reference cycle).
    The change from each cycle to the next is fitted over all runs as
    pull * (offset - rest) + drift, so the proportional path's pull toward the
    settled offset `rest` is taken out and drift is what the ring adds on its
    own. Returns (drift, pull); pull is negative for a loop that corrects.
    """
    x, y = [], []
    for run in runs:
        run = np.asarray(run, dtype=float)
        if run.ndim != 1 or run.size < 3:
            raise ValueError("every run needs at least three offsets")
        if not np.all(np.isfinite(run)):
            raise ValueError("offset not finite")
        x.append(run[:-1] - rest)
        y.append(np.diff(run))
    if not x:
        raise ValueError("no runs")
    x = np.concatenate(x)
    y = np.concatenate(y)
    if np.ptp(x) == 0:
        raise ValueError("offsets do not vary, so the pull and the drift cannot be told apart")
    pull, drift = np.polyfit(x, y, 1)
    return float(drift), float(pull)


def hold_span(lock, hold):
    """First cycle of a lock held for `hold` more cycles, and whether it fell.

    lock is the lock flag of each reference cycle. Returns (start, end, fell):
    start is the index of the first locked cycle, end the index just past the
    `hold` cycles that follow it, and fell is True when lock went low anywhere
    after start within the record. start and end are None when lock was never
    asserted or the record ends before the hold is complete.
    """
    flags = [int(value) for value in lock]
    if any(value not in (0, 1) for value in flags):
        raise ValueError("lock flags must be 0 or 1")
    if hold < 1:
        raise ValueError("hold must be at least 1")
    if 1 not in flags:
        return None, None, False
    start = flags.index(1)
    fell = 0 in flags[start:]
    end = start + 1 + hold
    if end > len(flags):
        return start, None, fell
    return start, end, fell


def read_cycle_log(path):
    """Read the lock bench controller log into a list of records and its end mark.

    A line "cycle N name value ..." gives the record of cycle N, and the
    cycles must run 1, 2, 3 without a gap. A line "done", "fell" or "cap"
    followed by name value pairs marks the end, and the last one is returned
    as (keyword, record), or None. Every value is an integer, and a line of
    any other form raises.
    """
    path = Path(path)
    text = _read_text(path)
    cycles = []
    mark = None
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0]
        pairs = fields[2:] if keyword == "cycle" else fields[1:]
        if keyword not in ("cycle", "done", "fell", "cap") or len(pairs) % 2 or (keyword == "cycle"
                                                                                 and len(fields) < 2):
            raise ValueError(f"{path}: unreadable line {number}: {line!r}")
        try:
            record = {pairs[i]: int(pairs[i + 1]) for i in range(0, len(pairs), 2)}
            if keyword == "cycle":
                record["cycle"] = int(fields[1])
        except ValueError:
            raise ValueError(f"{path}: value not an integer on line {number}: {line!r}") from None
        if keyword == "cycle":
            if record["cycle"] != len(cycles) + 1:
                raise ValueError(f"{path}: cycle {record['cycle']} on line {number} out of order")
            cycles.append(record)
        else:
            mark = (keyword, record)
    return cycles, mark


def step_time_constant(t, y, t_step, shortest=0.2e-9, longest=2e-6):
    """Single-pole fit y = final + (initial - final) * exp(-(t - t_step) / tau) after a step.

    Only samples after t_step are used. tau is searched on a logarithmic grid
    between shortest and longest and refined by golden section, with final and
    initial solved by least squares at each tau. Returns (tau, final, initial).
    A record shorter than a fifth of the fitted tau, or a step no larger than
    three times the fit's rms residual (or a millionth of the level), raises,
    because the exponential is then not known.
    """
    t, y = _signal(t, y)
    after = t > t_step
    if np.count_nonzero(after) < 8:
        raise ValueError("fewer than eight samples after the step")
    x, value = t[after] - t_step, y[after]

    def solve(tau):
        decay = np.exp(-x / tau)
        basis = np.column_stack((1 - decay, decay))
        coefficients, *_ = np.linalg.lstsq(basis, value, rcond=None)
        residual = float(np.sum((basis @ coefficients - value) ** 2))
        return residual, coefficients

    # search the grid, then refine around its best point
    grid = np.geomspace(shortest, longest, 200)
    errors = [solve(tau)[0] for tau in grid]
    best = int(np.argmin(errors))
    low, high = math.log(grid[max(best - 1, 0)]), math.log(grid[min(best + 1, grid.size - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        if solve(math.exp(first))[0] < solve(math.exp(second))[0]:
            high = second
        else:
            low = first
    tau = math.exp((low + high) / 2)
    _, (final, initial) = solve(tau)
    if best in (0, grid.size - 1):
        raise ValueError(f"time constant at the end of the search range ({tau:.3g} s)")
    if x[-1] < tau / 5:
        raise ValueError(f"record of {x[-1]:.3g} s is too short for a time constant of {tau:.3g} s")
    residual, _ = solve(tau)
    noise = math.sqrt(residual / x.size)
    if abs(final - initial) <= max(3 * noise, 1e-6 * max(abs(final), abs(initial))):
        raise ValueError("no step in the response above its noise")
    return tau, float(final), float(initial)


def window_mean(t, v, start, stop):
    """Time average of v between start and stop, trapezoidal over uneven steps.

    The window ends are interpolated, so a sample's weight is the time it
    stands for, not one count. A window outside the data, or an empty one,
    raises.
    """
    t, v = _signal(t, v)
    time = _window_times(t, start, stop, "averaging window")
    value = np.interp(time, t, v)

    # integrate over the window
    area = np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2)
    return float(area / (stop - start))


def edge_period(edges, count):
    """Period of the last `count` edges by a straight-line fit of time against edge number.

    Gaps or doubled edges, which make one interval stray from the fitted period
    by more than a quarter of it, raise, as do fewer than `count` edges.
    """
    edges = np.asarray(edges, dtype=float)
    if count < 3:
        raise ValueError("count must be at least 3")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edge times must be a 1-D array of finite values")
    if edges.size < count:
        raise ValueError(f"{edges.size} edges, need {count}")
    recent = edges[-count:]
    if np.any(np.diff(recent) <= 0):
        raise ValueError("edge times must increase")

    # fit time against edge number
    period, _ = np.polyfit(np.arange(count, dtype=float), recent, 1)
    if np.any(np.abs(np.diff(recent) / period - 1) > 0.25):
        raise ValueError("an interval strays from the fitted period by more than a quarter")
    return float(period)


def read_ring_table(path):
    """Read the characterised ring table into one record a temperature.

    Rows are "temperature T", then "band B f_hz" for bands 0, 1, 2 in order,
    "dac CODE ratio" and "kv CODE v1 r1 v2 r2 ..." with rising fast-node
    levels. Each record holds temperature, bands (a list), dac ({code: ratio})
    and kv ({code: (volts, ratios)}). Comments start with #. Any other row, a
    gap in the bands, a value that is not finite or a temperature without
    bands raises.
    """
    path = Path(path)
    text = _read_text(path)
    records = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        tag, values = fields[0], fields[1:]
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise ValueError(f"{path}: value not a number on line {number}: {line!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise ValueError(f"{path}: value not finite on line {number}")

        # start a temperature, or add to the current one
        if tag == "temperature":
            if len(numbers) != 1:
                raise ValueError(f"{path}: temperature row needs one value, line {number}")
            records.append({"temperature": numbers[0], "bands": [], "dac": {}, "kv": {}})
            continue
        if not records:
            raise ValueError(f"{path}: {tag!r} row before any temperature row, line {number}")
        record = records[-1]
        if tag == "band":
            if len(numbers) != 2 or numbers[0] != len(record["bands"]):
                raise ValueError(f"{path}: band row out of order or malformed, line {number}")
            if numbers[1] <= 0:
                raise ValueError(f"{path}: band frequency not positive, line {number}")
            record["bands"].append(numbers[1])
        elif tag == "dac":
            if len(numbers) != 2 or numbers[0] != int(numbers[0]):
                raise ValueError(f"{path}: malformed dac row, line {number}")
            record["dac"][int(numbers[0])] = numbers[1]
        elif tag == "kv":
            pairs = numbers[1:]
            if len(pairs) < 4 or len(pairs) % 2 or numbers[0] != int(numbers[0]):
                raise ValueError(f"{path}: kv row needs a code and two or more level pairs, line {number}")
            volts, ratios = pairs[0::2], pairs[1::2]
            if any(b <= a for a, b in zip(volts, volts[1:])):
                raise ValueError(f"{path}: fast-node levels do not rise, line {number}")
            record["kv"][int(numbers[0])] = (volts, ratios)
        else:
            raise ValueError(f"{path}: unknown row {tag!r} on line {number}")
    if not records:
        raise ValueError(f"{path}: no temperature")
    for record in records:
        if not (record["bands"] and record["dac"] and record["kv"]):
            raise ValueError(f"{path}: the table at {record['temperature']:g} C lacks bands, dac or kv rows")
    return records
