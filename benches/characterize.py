#!/usr/bin/env python3
# Recoda block characterization for the loop model

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402

F_REF = 62.5e6
T_REF = 1.0 / F_REF
TEMPERATURES = (-40.0, 27.0, 125.0)
MID_CODE = 2048
TOP_CODE = 4095
BAND_KV = 8
KV_TARGET_HZ = 16 * F_REF
KV_CODES = (0, 7, 15)
END_KV_CODE = 7
FAST_SWING = 0.15
FAST_NEAR = 0.04
DAC_TRANSFER_CODES = (0, 1024, 2047, 2048, 3072, 3584, 4095)
PUMP_POINTS = (0.75, 0.9, 1.05)
DIVIDER_CLOCK_HZ = 1.0e9
DRIFT_TIMES = (0.0, 0.1e-6, 0.2e-6, 0.5e-6, 1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 32e-6, 60e-6)
BENCH_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4",
               "sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_16",
               "sky130_fd_sc_hd__dfxtp_1"]

# Windows of the ring runs: settle, then count edges
MID_BAND = 16
BAND_WINDOWS = (0, 1, 2, 4, 8, 16, 31, 21)
END_BANDS = (0, 31, 21)
CHECK_BAND = 21
RING_STEP_PS = 20
PARK_NS = (0.2, 1.2)
# Count windows hold two periods of the slowest band and of the slowest end code (448 and 382 MHz at ss and
# -40 C), because a shorter window can catch a single edge
RING_SETTLE_NS, SETTLE_COUNT_NS = 12.0, 6.0
BAND_SETTLE_NS, BAND_COUNT_NS = 2.5, 5.0
FAST_SETTLE_NS, NEAR_SETTLE_NS, KV_SETTLE_NS = 7.0, 5.0, 3.0
LOW_COUNT_NS, HIGH_COUNT_NS = 10.0, 5.0
POLE_WATCH_NS = 24.0
SETTLED = 0.003
SUPERPOSED = 0.005
WINDOW_SPAN_PS, WINDOW_STEPS = 192.0, 6
DIVIDER_STEP_PS = 50
SAMPLER_VECTORS = ["v(early)", "v(ref)", "v(fb)"]
WINDOW_VECTORS = ["v(flag)", "v(ref)", "v(fb)"]


def log(message):
    print(f"characterize: {message}", flush=True)


class SimulationError(SystemExit):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"characterize: missing environment {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
    }


# Copy the kit cells that the decks use and the block netlist lacks
def bench_cells(env, folder):
    netlist = Path(env["netlist"]).read_text().lower()
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" \
        / "sky130_fd_sc_hd.spice"
    text = library.read_text()
    cells = []
    for name in BENCH_CELLS:
        if f".subckt {name} " in netlist:
            continue
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SystemExit(f"characterize: kit cell {name} not found in {library}")
        cells.append(match.group(0))
    path = folder / "bench_cells.spice"
    path.write_text("* kit cells of the decks' own drivers and loads\n" + "\n\n".join(cells) + "\n")
    return path


def guard_ring_start(control):
    """After each transient of a deck with the ring, check the ring's operating point. ngspice's gmin stepping
    can land on a false solution of the kit's xhigh_po strips: pair tails from below ground to megavolts, pbias
    or the foot below ground, or the foot off its switch, with the ring at twice its rate or nearly stopped.
    Such a transient is taken again once with a finer gmin step, and a deck still false stops with an error."""
    lines = []
    for line in control.split("\n"):
        lines.append(line)
        if line.startswith("tran "):
            lines += ["let pbias_start = v(xring.pbias)[0]",
                      "let foot_start = v(xring.foot)[0]",
                      "if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)",
                      "  echo false operating point: pbias $&pbias_start V and foot $&foot_start V, "
                      "taken again with gmin steps of 4",
                      "  destroy all",
                      "  option gminfactor=4",
                      "  " + line,
                      "  option gminfactor=10",
                      "  let pbias_start = v(xring.pbias)[0]",
                      "  let foot_start = v(xring.foot)[0]",
                      "  if (pbias_start < 0.3) | (foot_start < 0) | (foot_start > 0.1)",
                      "    echo false operating point again: pbias $&pbias_start V and foot $&foot_start V",
                      "    quit 1",
                      "  end",
                      "end"]
    return "\n".join(lines)


class Decks:
    """Writes and runs the characterization decks in one folder, one ngspice at a time."""

    def __init__(self, env, folder):
        self.env = env
        self.folder = folder
        self.vdd = env["vdd"]
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                           "set ngbehavior=hsa\n")
        self.cells = bench_cells(env, folder)
        self.cpu = {}

    def head(self, title, temperature=None):
        lines = [f"* {title}", f".include {self.env['header']}"]
        if temperature is not None:
            lines.append(f".temp {temperature:g}")
        lines += [f".include {self.env['netlist']}", f".include {self.cells}",
                  f".include {ROOT / 'benches' / 'include' / 'refdrive.sp'}", "",
                  "* supplies", f"Vdd vdd 0 {self.vdd}", f"Vbench vbench 0 {self.vdd}", ""]
        return "\n".join(lines) + "\n"

    def run(self, name, body, control, strict=True, save=None, klu=True):
        """save: the vectors that the control lines read, so that no other node is stored at each time point."""
        deck = self.folder / f"{name}.sp"
        if "\nXring " in body:
            control = guard_ring_start(control)
            save = save + ["v(xring.pbias)", "v(xring.foot)"] if save else save
        options = "method=trap klu" if klu else "method=trap"
        saved = f"save {' '.join(save)}\n" if save else ""
        deck.write_text(body + f"\n.options {options}\n.control\nset num_threads=1\n" + saved + control
                        + "\nquit\n.endc\n.end\n")
        started = time.process_time()
        before = os.times()
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True)
        after = os.times()
        text = result.stdout + result.stderr
        (self.folder / f"{name}.log").write_text(text)
        seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.cpu[name] = seconds + time.process_time() - started
        log(f"{name}: {self.cpu[name]:.1f} s CPU")
        # A sweep of operating points may print errors from abandoned convergence steps, so its caller checks
        # that every point gave a value instead
        pattern = r"^Error|simulation interrupted|aborted|Timestep too small" if strict else \
            r"simulation interrupted|aborted|Timestep too small"
        if result.returncode != 0 or re.search(pattern, text, re.MULTILINE):
            raise SimulationError(f"characterize: ngspice failed on {deck.name}, see {name}.log")
        return text

    def read(self, name, vectors):
        return measure.read_wrdata(self.folder / f"{name}.txt", vectors)


# A control input driven by a kit inverter from its complement, static or stepping at given times
def control(name, levels, vdd, edge_ps=100):
    """levels: one 0/1 value, or a list of (time_s, 0/1) with the first at time 0."""
    if isinstance(levels, (int, bool)):
        source = f"{vdd * (1 - int(levels))}"
    else:
        points = []
        previous = None
        for when, level in levels:
            value = vdd * (1 - int(level))
            if previous is None:
                points.append((0.0, value))
            elif value != previous:
                points.append((when, previous))
                points.append((when + edge_ps * 1e-12, value))
            previous = value
        source = "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"
    return (f"Vc_{name} c_{name} 0 {source}\n"
            f"Xc_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n"
            f"Cw_{name} {name} 0 5f\n")


def bits(prefix, width, value):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def stepping_bits(prefix, width, schedule):
    """schedule: list of (time_s, value) -> {name: [(time, bit)]}"""
    return {f"{prefix}{bit}": [(when, (value >> bit) & 1) for when, value in schedule] for bit in range(width)}


# Ring oscillator with its bias, mid-rail and loads, fast node held through the filter
def ring_body(decks, title, temperature, levels, hold, slow=None):
    """slow: None puts the DAC on islow, with its code bits among the levels. Otherwise (current, resistance)
    drive islow from the DAC's own operating point at that code."""
    vdd = decks.vdd
    body = decks.head(title, temperature)
    body += """* oscillator with its bias and mid-rail
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xring vdd 0 i_ring islow_ring vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 ring_enable clk ring
Vislow islow islow_ring 0
"""
    if slow is None:
        body += "Xdac vdd 0 i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac\n"
    else:
        current, resistance = slow
        body += f"""
* DAC output as its own operating point: current and output resistance
Idac islow 0 DC {current:.9g}
Ipole islow 0 PULSE(0 0 1 100p 100p 1 2)
Rdac islow 0 {resistance:.6g}
XMdac_load dac_drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vdac_drain dac_drain 0 1.0
"""
    # Take the operating point by gmin stepping. Plain Newton lands at ff_hot on a false solution of the kit's
    # xhigh_po voltage coefficient, with the pair tails at tens of volts and the ring at 1.7 times its rate
    body += """
* operating point by gmin stepping
.options noopiter
"""
    body += f"""
* fast node held through the loop filter at levels about the mid-rail's own
Xfilter vfast vhold 0 filter
Vhold vhold 0 {hold}

* divider and output buffer on clk
Xprescaler vdd 0 clk 0 pclk prescaler
Xbuffer vdd 0 clk out buffer
Xload out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
Cw_out out 0 200f
Cw_clk clk 0 15f
Cw_pclk pclk 0 5f
Cw_vfast vfast 0 10f
Cw_vmid vmid 0 10f
Cw_islow islow 0 10f
Cw_i_ring i_ring 0 10f
Cw_i_dac i_dac 0 10f
Cw_i_mid i_mid 0 10f

* diode loads of the pump and window bias outputs
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_i_pump i_pump 0 10f
Cw_i_window i_window 0 10f

* controls: bias filters shorted, ring parked for 1 ns after an operating point taken while it runs
"""
    # Take the operating point with the ring enabled, because a parked ring leaves the bias unloaded, and the
    # bias then needed over 100 ns to settle once the ring started
    body += control("bias_enable", 1, vdd) + control("settle", 1, vdd)
    body += control("ring_enable", [(0, 1), (PARK_NS[0] * 1e-9, 0), (PARK_NS[1] * 1e-9, 1)], vdd)
    for name, value in levels.items():
        body += control(name, value, vdd)
    return body


def ring_edges(decks, name, vectors=("clk",)):
    data = decks.read(name, list(vectors))
    t, v = data["clk"]
    return measure.crossings(t, v, decks.vdd / 2, "rise"), data


class Schedule:
    """Consecutive windows of one ring run, each with its band, kv code and fast-node offset."""

    def __init__(self):
        self.windows = []
        self.time = 0.0

    def add(self, label, length_ns, band, kv, offset, settle_ns):
        start = self.time
        self.time += length_ns * 1e-9
        self.windows.append({"label": label, "start": start, "end": self.time, "count_from": start + settle_ns * 1e-9,
                             "band": band, "kv": kv, "offset": offset})

    def steps(self, key):
        return [(window["start"], window[key]) for window in self.windows]

    def offset_source(self, vmid):
        points = [(0.0, vmid + self.windows[0]["offset"])]
        for window in self.windows[1:]:
            level = vmid + window["offset"]
            if level != points[-1][1]:
                points += [(window["start"], points[-1][1]), (window["start"] + 100e-12, level)]
        return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def superposed_bands(periods, check=None):
    """Every band's frequency from the periods of band 0 and of each band bit alone, which nearly add because
    each bit switches its own capacitor on every stage. A pairwise term in the bits' own period changes takes up
    what band 31 shows beyond the sum. Measured bands keep their own value, except the check band."""
    base = periods[0]
    steps = [periods[1 << bit] - base for bit in range(5)]

    def summed(band, pairwise):
        own = [step for bit, step in enumerate(steps) if band >> bit & 1]
        return base + sum(own) + pairwise * (sum(own) ** 2 - sum(step ** 2 for step in own))

    pairwise = (periods[31] - summed(31, 0.0)) / (sum(steps) ** 2 - sum(step ** 2 for step in steps))
    bands = [1.0 / periods[band] if band in periods and band != check else 1.0 / summed(band, pairwise)
             for band in range(32)]
    return bands, pairwise


def scaled_bands(own, periods):
    """Bands at another temperature from its bands 0, 16 and 31. Each band takes its share of the bank's period
    span at the corner's own temperature, bent by a quadratic in that share through band 16."""
    own_periods = [1.0 / frequency for frequency in own]
    share = [(period - own_periods[0]) / (own_periods[31] - own_periods[0]) for period in own_periods]
    span = periods[31] - periods[0]
    middle = share[MID_BAND]
    bend = ((periods[MID_BAND] - periods[0]) / span - middle) / (middle * (1 - middle))
    return [1.0 / (periods[0] + span * (part + bend * part * (1 - part))) for part in share]


def fit_decay(t, f, t0, final):
    """Time constant of f = final + amplitude exp(-(t - t0) / tau) with the final value known."""
    t = np.asarray(t, dtype=float)
    f = np.asarray(f, dtype=float)
    keep = t > t0
    t, f = t[keep], f[keep] - final
    if t.size < 4:
        raise ValueError("fewer than four samples after the step")
    best = None
    for tau in np.geomspace(2e-9, 2e-6, 600):
        shape = np.exp(-(t - t0) / tau)
        amplitude = float(shape @ f / (shape @ shape))
        error = float(np.sum((amplitude * shape - f) ** 2))
        if best is None or error < best[0]:
            best = (error, tau)
    tau = best[1]
    if tau <= 2.01e-9 or tau >= 1.99e-6:
        raise ValueError(f"settling time constant {tau:.3g} s at the end of the search range")
    return tau


def counted(edges, window, temperature):
    """Frequency over a count window, logging a window whose first and last periods still differ."""
    begin, end = window["count_from"], window["end"]
    inside = edges[(edges >= begin) & (edges <= end)]
    if inside.size < 2:
        raise SystemExit(f"characterize: {inside.size} clock edges in the {window['label']} window at "
                         f"{temperature:g} C, need 2")
    periods = np.diff(inside)
    if periods.size > 1 and abs(periods[0] / periods[-1] - 1) > SETTLED:
        log(f"{temperature:g} C: {window['label']} still moving, periods {periods[0] * 1e12:.1f} then "
            f"{periods[-1] * 1e12:.1f} ps")
    return (inside.size - 1) / (inside[-1] - inside[0])


def schedule_run(decks, name, title, temperature, vmid, schedule, slow, after=()):
    """One ring transient through the schedule's windows, then any further control lines. Returns the frequency
    and the mean fast-node level of each window."""
    levels = {}
    levels.update(stepping_bits("band", 5, schedule.steps("band")))
    levels.update(stepping_bits("kv", 4, schedule.steps("kv")))
    body = ring_body(decks, title, temperature, levels, schedule.offset_source(vmid), slow)
    step = f"{RING_STEP_PS}p"
    lines = [f"tran {step} {schedule.time * 1e9:.3f}n 0 {step}", f"wrdata {name}.txt v(clk) v(vfast)"]
    decks.run(name, body, "\n".join(lines + list(after)), save=["v(clk)", "v(vfast)"])

    # Count each window
    edges, data = ring_edges(decks, name, ("clk", "vfast"))
    t_fast, v_fast = data["vfast"]
    frequencies, fast_levels = {}, {}
    for window in schedule.windows:
        frequencies[window["label"]] = counted(edges, window, temperature)
        inside = (t_fast >= window["count_from"]) & (t_fast <= window["end"])
        fast_levels[window["label"]] = float(np.mean(v_fast[inside]))
    return frequencies, fast_levels


def own_bands(frequencies, temperature):
    """Every band at the own temperature from band 0 and the single bits, checked on a band of three bits."""
    periods = {band: 1.0 / frequencies[f"band {band}"] for band in BAND_WINDOWS}
    summed = periods[0] + sum(periods[1 << bit] - periods[0] for bit in range(5))
    bands, _ = superposed_bands(periods, CHECK_BAND)
    error = bands[CHECK_BAND] / frequencies[f"band {CHECK_BAND}"] - 1
    bands[CHECK_BAND] = frequencies[f"band {CHECK_BAND}"]
    log(f"{temperature:g} C: bands {bands[0] / 1e6:.1f} to {bands[-1] / 1e6:.1f} MHz at code {MID_CODE}, "
        f"band {MID_BAND} {frequencies[f'band {MID_BAND}'] / 1e6:.2f} MHz, band 31 "
        f"{(summed / periods[31] - 1) * 100:+.3f} % from the plain sum of its bits, band {CHECK_BAND} built "
        f"{error * 100:+.3f} % from its own run")
    check_superposed(error, temperature)
    return bands


def check_superposed(error, temperature):
    if abs(error) > SUPERPOSED:
        raise SystemExit(f"characterize: band {CHECK_BAND} built from its bits misses its own run by "
                         f"{error * 100:+.2f} % at {temperature:g} C, so the bands cannot be built from the bits")


def scaled_fast_rows(own_rows, volts, ratios):
    """Fast-node rows at another temperature from kv code 7 alone. Each code keeps the own temperature's ratio of
    its departure from the rest frequency to that of code 7 at each end of the swing. At tt the ratio of the
    chords of codes 15 and 0 moved by 1.5 % between 27 and 125 C."""
    reference = {kv: (own_volts, own_ratios) for kv, own_volts, own_ratios in own_rows}[END_KV_CODE]
    rows = []
    for kv, _, own_ratios in own_rows:
        ends = [1 + (own_ratios[k] - 1) * (ratios[j] - 1) / (reference[1][k] - 1) for j, k in ((0, 0), (-1, -1))]
        rows.append((kv, list(volts), [ends[0], 1.0, ends[1]]))
    return rows


def fast_offsets(own):
    """Fast-node offsets of the kv windows, rising. The points near the rest point give its slope, which a
    parabola through the full swing alone put 14 % low at ff, and they are taken at the own temperature only."""
    if own:
        return (-FAST_SWING, -FAST_NEAR, FAST_NEAR, FAST_SWING)
    return (-FAST_SWING, FAST_SWING)


# One ring deck a temperature: bands, fast node and kv, then the DAC's end codes and at the corner's own
# temperature the slow pole
def ring_tables(decks, temperature, vmid, own, shape=None):
    """shape: the DAC transfer and the bands of the corner's own temperature, from which the other temperatures
    take their inner codes and their bands between band 0 and band 31."""
    tag = f"{temperature:+.0f}".replace("+", "p").replace("-", "m")
    name = f"ring_{tag}"
    currents, resistance = dac_transfer(decks, temperature, vmid, shape)
    kv_codes = KV_CODES if own else (END_KV_CODE,)

    def norton(code):
        level, volts = currents[code]
        return level - volts / resistance

    # Lay out the band windows after a settle window, which also counts band 16 at mid code as the end-code runs do
    slow = (norton(MID_CODE), resistance)
    band_schedule = Schedule()
    band_schedule.add("settle", RING_SETTLE_NS, MID_BAND, BAND_KV, 0.0, RING_SETTLE_NS - SETTLE_COUNT_NS)
    windows = [band for band in (BAND_WINDOWS if own else END_BANDS) if band != MID_BAND]
    for band in windows + [MID_BAND]:
        band_schedule.add(f"band {band}", BAND_SETTLE_NS + BAND_COUNT_NS, band, BAND_KV, 0.0, BAND_SETTLE_NS)

    # Run the bands on their own at the corner's own temperature, so that the kv windows can run at the band
    # nearest the target. The ring's relative Kv falls as the band rises, by 3 % from band 16 to band 22 at tt.
    if own:
        frequencies, fast_levels = schedule_run(decks, f"bands_{tag}", f"recoda ring bands at {temperature:g} C",
                                                temperature, vmid, band_schedule, slow)
        bands = own_bands(frequencies, temperature)
        kv_band = min(range(len(bands)), key=lambda band: abs(bands[band] - KV_TARGET_HZ))
        schedule = Schedule()
        schedule.add("settle", RING_SETTLE_NS, MID_BAND, BAND_KV, 0.0, RING_SETTLE_NS - SETTLE_COUNT_NS)
    else:
        frequencies, fast_levels = {}, {}
        kv_band = shape[4]
        schedule = band_schedule

    # Count the law's band at rest, then alternate the order of the fast-node points, so that a new kv code
    # starts where the last one ended
    schedule.add("kv rest", BAND_SETTLE_NS + BAND_COUNT_NS, kv_band, BAND_KV, 0.0, BAND_SETTLE_NS)
    for index, kv in enumerate(kv_codes):
        for offset in fast_offsets(own)[::1 - 2 * (index % 2)]:
            step = abs(offset - schedule.windows[-1]["offset"])
            settle = KV_SETTLE_NS if step == 0 else NEAR_SETTLE_NS if step < FAST_SWING else FAST_SETTLE_NS
            # The low point counts longer, because the ring runs near 300 MHz there at high kv codes when slow
            # and cold
            count = LOW_COUNT_NS if offset == -FAST_SWING else HIGH_COUNT_NS
            schedule.add(f"kv {kv} {offset:+.2f}", settle + count, kv_band, kv, offset, settle)

    # Hold every stepping control at the settle window's level for the end-code runs
    held = ["destroy all"]
    for bit in range(5):
        level = decks.vdd * (1 - ((MID_BAND >> bit) & 1))
        held.append(f"alter @Vc_band{bit}[pwl] = [ 0 {level:g} 1 {level:g} ]")
    for bit in range(4):
        level = decks.vdd * (1 - ((BAND_KV >> bit) & 1))
        held.append(f"alter @Vc_kv{bit}[pwl] = [ 0 {level:g} 1 {level:g} ]")
    held.append(f"alter @Vhold[pwl] = [ 0 {vmid:g} 1 {vmid:g} ]")
    step = f"{RING_STEP_PS}p"
    end_top = RING_SETTLE_NS + (POLE_WATCH_NS if own else 0.0)
    lines = held + [f"alter Idac dc={norton(0):.9g}", f"tran {step} {RING_SETTLE_NS:g}n 0 {step}",
                    f"wrdata {name}_code0.txt v(clk)", "destroy all", f"alter Idac dc={norton(TOP_CODE):.9g}"]
    if own:
        lines.append(f"alter @Ipole[pulse] = [ 0 {norton(MID_CODE) - norton(TOP_CODE):.9g} "
                     f"{RING_SETTLE_NS + 0.5:g}n 100p 100p 1 2 ]")
    lines += [f"tran {step} {end_top:g}n 0 {step}", f"wrdata {name}_top.txt v(clk)"]
    counts, levels = schedule_run(decks, name, f"recoda ring at {temperature:g} C", temperature, vmid, schedule,
                                  slow, lines)
    frequencies.update(counts)
    fast_levels.update(levels)
    rest = frequencies["kv rest"]

    # Scale the bands away from the own temperature from bands 0, 16 and 31, and check them on band 21
    if not own:
        periods = {band: 1.0 / frequencies[f"band {band}"] for band in windows + [MID_BAND]}
        bands = scaled_bands(shape[2], periods)
        error = bands[CHECK_BAND] / frequencies[f"band {CHECK_BAND}"] - 1
        bands[CHECK_BAND] = frequencies[f"band {CHECK_BAND}"]
        log(f"{temperature:g} C: bands {bands[0] / 1e6:.1f} to {bands[-1] / 1e6:.1f} MHz at code {MID_CODE}, "
            f"band {CHECK_BAND} built {error * 100:+.3f} % from its own run")
        check_superposed(error, temperature)
    log(f"{temperature:g} C: fast-node law at band {kv_band}, {rest / 1e6:.2f} MHz at rest")

    # Fast-node law at each kv code, as ratios to the swept band's rest frequency
    fast_rows = []
    measured = {}
    for kv in kv_codes:
        labels = [f"kv {kv} {offset:+.2f}" for offset in fast_offsets(own)]
        middle = len(labels) // 2
        labels.insert(middle, "kv rest")
        volts = [fast_levels[label] for label in labels]
        ratios = [frequencies[label] / rest for label in labels]
        measured[kv] = (volts, ratios)
        chord = (ratios[-1] - ratios[0]) / (volts[-1] - volts[0]) * rest
        inner = (ratios[middle + 1] - ratios[middle - 1]) / (volts[middle + 1] - volts[middle - 1]) * rest
        log(f"{temperature:g} C: band {kv_band} kv {kv:2d}: Kv {chord / 1e6:7.1f} MHz/V over "
            f"{volts[0]:.3f} to {volts[-1]:.3f} V, {inner / 1e6:7.1f} MHz/V over {volts[middle - 1]:.3f} to "
            f"{volts[middle + 1]:.3f} V")
    if own:
        fast_rows = [(kv, *measured[kv]) for kv in kv_codes]
    else:
        fast_rows = scaled_fast_rows(shape[3], *measured[END_KV_CODE])

    # DAC end codes, counted in the same window as the settle window at mid code
    settle = schedule.windows[0]
    code_frequency = {MID_CODE: frequencies["settle"]}
    for code, suffix in ((0, "code0"), (TOP_CODE, "top")):
        code_edges, _ = ring_edges(decks, f"{name}_{suffix}")
        code_frequency[code] = counted(code_edges, settle, temperature)
        if not code_frequency[code] > 0.2 * code_frequency[MID_CODE]:
            raise SystemExit(f"characterize: the ring runs at {code_frequency[code] / 1e6:.1f} MHz at DAC code "
                             f"{code} at {temperature:g} C, against {code_frequency[MID_CODE] / 1e6:.1f} MHz at "
                             "mid code: it nearly stops, so no DAC ratio can be taken")

    # Fit the slow pole to the step from the top code back to mid code
    pole = None
    if own:
        top_edges, _ = ring_edges(decks, f"{name}_top")
        group = 4
        step_at = (RING_SETTLE_NS + 0.5) * 1e-9
        after = top_edges[top_edges > step_at]
        times = [0.5 * (after[k] + after[k + group]) for k in range(0, after.size - group, group)]
        values = [group / (after[k + group] - after[k]) for k in range(0, after.size - group, group)]
        try:
            tau = fit_decay(times, values, step_at + 1e-9, frequencies[f"band {MID_BAND}"])
        except ValueError as error:
            raise SystemExit(f"characterize: DAC step back to mid code at {temperature:g} C: {error}")
        pole = 1 / (2 * math.pi * tau)
    log(f"{temperature:g} C: band {MID_BAND} at codes 0, {MID_CODE}, {TOP_CODE}: "
        + ", ".join(f"{code_frequency[c] / 1e6:.2f}" for c in (0, MID_CODE, TOP_CODE)) + " MHz"
        + (f", slow pole {pole / 1e6:.2f} MHz" if pole else ""))

    # Map the DAC transfer through the ring's current law, piecewise linear between the three measured codes so
    # that a bending law cannot turn over
    points = (0, MID_CODE, TOP_CODE)
    if not all(code_frequency[a] < code_frequency[b] for a, b in zip(points, points[1:])):
        raise SystemExit(f"characterize: ring frequency does not rise with the DAC code at {temperature:g} C: "
                         + ", ".join(f"{code_frequency[c] / 1e6:.2f}" for c in points) + " MHz")
    law = ([currents[c][0] for c in points], [code_frequency[c] for c in points])
    mid = code_frequency[MID_CODE]
    dac_rows = [(code, float(np.interp(currents[code][0], *law) / mid)) for code in DAC_TRANSFER_CODES]
    return {"temperature": temperature, "bands": bands, "fast": fast_rows, "dac": dac_rows, "pole": pole,
            "currents": currents, "resistance": resistance, "kv_band": kv_band}


# DAC current and islow level at each code, and the DAC's output resistance, at operating points with the ring
# running on islow
def dac_transfer(decks, temperature, vmid, shape=None):
    """shape: (currents, resistance, bands) of the own temperature. When given, only the end and mid codes run, and each
    inner code keeps its share of the span between the measured codes on either side."""
    tag = f"{temperature:+.0f}".replace("+", "p").replace("-", "m")
    name = f"dac_{tag}"
    nudge = 0.02
    levels = {**bits("band", 5, MID_BAND), **bits("kv", 4, BAND_KV), **bits("d", 12, 0)}
    body = ring_body(decks, f"recoda DAC transfer at {temperature:g} C", temperature, levels, f"{vmid}")

    def set_code(code):
        return [f"alter Vc_d{bit} dc={decks.vdd * (1 - ((code >> bit) & 1))}" for bit in range(12)]

    codes = DAC_TRANSFER_CODES if shape is None else (0, MID_CODE, TOP_CODE)
    lines = []
    for code in codes:
        lines += set_code(code)
        lines += ["op", f"let islow_{code} = i(Vislow)", f"let level_{code} = v(islow)",
                  f'echo "islow {code} $&islow_{code} $&level_{code}"']
    if shape is None:
        lines += set_code(MID_CODE)
        lines += [f"alter Vislow dc={nudge}", "op", "let nudged = i(Vislow)", 'echo "nudged $&nudged"']
    text = decks.run(name, body, "\n".join(lines), strict=False)
    currents = {}
    for match in re.finditer(r"^islow (\d+) (\S+) (\S+)", text, re.MULTILINE):
        value, level = abs(float(match.group(2))), float(match.group(3))
        if math.isfinite(value) and math.isfinite(level):
            currents[int(match.group(1))] = (value, level)
    nudged = re.search(r"^nudged (\S+)", text, re.MULTILINE)
    if sorted(currents) != sorted(codes) or not (nudged or shape):
        raise SystemExit(f"characterize: DAC transfer incomplete at {temperature:g} C, see {name}.log")
    if shape is not None:
        own, resistance = shape[:2]
        for code in DAC_TRANSFER_CODES:
            if code not in currents:
                low, high = (0, MID_CODE) if code < MID_CODE else (MID_CODE, TOP_CODE)
                share = (own[code][0] - own[low][0]) / (own[high][0] - own[low][0])
                currents[code] = tuple(currents[low][k] + share * (currents[high][k] - currents[low][k])
                                       for k in range(2))
    values = [currents[code][0] for code in DAC_TRANSFER_CODES]
    if any(b <= a for a, b in zip(values, values[1:])):
        log(f"{temperature:g} C: DAC current is not monotonic: {values}")
        raise SystemExit(f"characterize: DAC current does not rise with the code at {temperature:g} C")

    # The output resistance comes from moving the DAC's output alone by the nudge
    if shape is None:
        change = abs(float(nudged.group(1))) - currents[MID_CODE][0]
        resistance = min(nudge / change, 1e12) if change > 0 else 1e12
    log(f"{temperature:g} C: DAC {values[0] * 1e6:.3f} to {values[-1] * 1e6:.3f} uA into the ring, output "
        f"{resistance / 1e6:.1f} MOhm")
    return currents, resistance


# Pump currents and net charge over the fast node, PFD delay and reset pulse
def pump_tables(decks):
    vdd = decks.vdd
    body = decks.head("recoda pump against the fast node")
    body += f"""* bias, mid-rail and proportional path
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xpfd vdd 0 ref fb force_up force_dn up upb dn dnb pfd
Xpump vdd 0 i_pump pump_enable up upb dn dnb pumpout pump
Vsense pumpout vfast 0
Vhold vfast 0 PWL(0 {PUMP_POINTS[0]})
Cw_up up 0 3f
Cw_upb upb 0 3f
Cw_dn dn 0 3f
Cw_dnb dnb 0 3f
Cw_vmid vmid 0 10f
Cw_i_pump i_pump 0 10f
Cw_i_mid i_mid 0 10f

* ring and DAC gate lines and the window diode load the bias outputs
XMring_load ring_drain i_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac_load dac_drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vring_drain ring_drain 0 0.6
Vdac_drain dac_drain 0 1.0
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cw_i_window i_window 0 10f

* ref and fb with coincident edges through their drivers
Vref_source ref_source 0 PULSE(0 {vdd} 2n 100p 100p {T_REF / 2 - 100e-12} {T_REF})
Vfb_source fb_source 0 PULSE(0 {vdd} 2n 100p 100p 7.9n {T_REF})
Xref_drive vbench 0 ref_source ref refdrive
Xfb_drive vbench 0 fb_source fb refdrive
Cw_ref ref 0 15f
Cw_fb fb 0 20f

"""
    body += control("bias_enable", 1, vdd) + control("settle", 0, vdd) + control("pump_enable", 1, vdd)
    body += control("force_up", 0, vdd) + control("force_dn", 0, vdd)

    # Hold each fast-node point for one reference cycle after a warm-up cycle
    points = [(0.0, PUMP_POINTS[0])]
    for index, level in enumerate(PUMP_POINTS, start=1):
        edge_time = 2e-9 + index * T_REF
        points.append((edge_time - 8e-9, points[-1][1]))
        points.append((edge_time - 8e-9 + 1e-9, level))
    pwl = "PWL(" + " ".join(f"{t:.6g} {v:g}" for t, v in points) + ")"
    stop = 2e-9 + (len(PUMP_POINTS) + 1) * T_REF - 1e-9
    sweeps = []
    for label, up, down in (("up", 1, 0), ("down", 0, 1), ("idle", 0, 0)):
        sweeps += [f"alter Vc_force_up dc={vdd * (1 - up)}", f"alter Vc_force_dn dc={vdd * (1 - down)}",
                   f"dc Vhold {PUMP_POINTS[0]} {PUMP_POINTS[-1] + 1e-6} 0.075",
                   f"wrdata pump_{label}.txt i(Vsense)", "destroy all"]
    control_text = "\n".join(sweeps) + f"""
alter Vc_force_up dc={vdd}
alter Vc_force_dn dc={vdd}
tran 2p {stop * 1e9:.3f}n 0 10p
wrdata pump_cycles.txt i(Vsense) v(vfast) v(ref) v(fb) v(up) v(dn)
"""
    decks.run("pump", body.replace(f"PWL(0 {PUMP_POINTS[0]})", pwl), control_text,
              save=["i(Vsense)", "v(vfast)", "v(ref)", "v(fb)", "v(up)", "v(dn)"])

    # Read the forced currents: out of the pump is positive
    currents = {}
    for label in ("up", "down", "idle"):
        data = decks.read(f"pump_{label}", ["i"])
        volts, amps = data["i"]
        currents[label] = (volts, amps)
    volts = currents["up"][0]
    up = currents["up"][1] - currents["idle"][1]
    down = -(currents["down"][1] - currents["idle"][1])
    idle = currents["idle"][1]

    # Integrate each cycle's charge at zero offset
    data = decks.read("pump_cycles", ["i", "vfast", "ref", "fb", "up", "dn"])
    t, out = data["i"]
    ref_edges = measure.crossings(*data["ref"], vdd / 2, "rise")
    rows = []
    for index, level in enumerate(PUMP_POINTS, start=1):
        edge = ref_edges[index]
        begin, end = edge - 1.5e-9, edge + 5.5e-9
        inside = (t >= begin) & (t <= end)
        charge = np.trapezoid(out[inside], t[inside])
        leak = np.interp(level, volts, idle)
        net = charge - leak * (end - begin) + leak * T_REF
        rows.append((level, float(np.interp(level, volts, up)), float(np.interp(level, volts, down)), float(net)))
        log(f"pump at {level:.3f} V: Up {rows[-1][1] * 1e6:.2f} uA, Down {rows[-1][2] * 1e6:.2f} uA, "
            f"net {net * 1e15:+.3f} fC a cycle")

    # Time the PFD from the cycle at the mid-rail
    t_up, v_up = data["up"]
    up_rises = measure.crossings(t_up, v_up, vdd / 2, "rise")
    up_falls = measure.crossings(t_up, v_up, vdd / 2, "fall")
    edge = ref_edges[1 + len(PUMP_POINTS) // 2]
    rise = up_rises[up_rises > edge][0]
    fall = up_falls[up_falls > rise][0]
    delay, pulse = rise - edge, fall - rise
    if not (0 < delay < 2e-9 and 10e-12 < pulse < 2e-9):
        raise SystemExit(f"characterize: PFD delay {delay * 1e12:.0f} ps or reset pulse {pulse * 1e12:.0f} ps "
                         "out of range")
    log(f"PFD: ref to Up {delay * 1e12:.1f} ps, reset pulse {pulse * 1e12:.1f} ps")
    return rows, delay, pulse


# Filter R and C2, and the mid-rail level
def passives(decks):
    body = decks.head("recoda filter and mid-rail")
    body += """* filter driven from the fast node with vmid at ground
Xfilter vfast 0 0 filter
Vdrive vfast 0 DC 0 AC 1

* bias and mid-rail for the mid-rail level
Xbias vdd 0 vdd 0 i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_load ring_drain i_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac_load dac_drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vring_drain ring_drain 0 0.6
Vdac_drain dac_drain 0 1.0
Cw_vmid vmid 0 10f
"""
    # The AC run keeps the default solver
    text = decks.run("passives", body, klu=False, control="""op
let vmid_level = v(vmid)
echo "vmid $&vmid_level"
ac lin 1 100meg 100meg
let admittance = -i(Vdrive)
let conductance = real(admittance)
let susceptance = imag(admittance)
echo "admittance $&conductance $&susceptance"
""")
    match = re.search(r"^admittance (\S+) (\S+)", text, re.MULTILINE)
    level = re.search(r"^vmid (\S+)", text, re.MULTILINE)
    if not match or not level:
        raise SystemExit("characterize: filter or mid-rail not measured, see passives.log")
    conductance, susceptance = float(match.group(1)), float(match.group(2))
    resistance = 1 / conductance
    capacitance = susceptance / (2 * math.pi * 100e6)
    vmid = float(level.group(1))
    if not (100 < resistance < 1e5 and 1e-15 < capacitance < 1e-10):
        raise SystemExit(f"characterize: filter R {resistance:.4g} Ohm, C2 {capacitance:.4g} F out of range")
    log(f"filter R {resistance:.1f} Ohm, C2 {capacitance * 1e15:.1f} fF, vmid {vmid:.4f} V")
    return resistance, capacitance, vmid


# Drive ref and fb with a skew through their own drivers
def skew_sources(vdd, first_ns, skew_ps):
    return (f"Vref_source ref_source 0 PULSE(0 {vdd} {first_ns}n 100p 100p 1n 2n)\n"
            f"Vfb_source fb_source 0 PULSE(0 {vdd} {first_ns + 2 + skew_ps * 1e-3:.6f}n 100p 100p 1.5n 16n)\n"
            "Xref_drive vbench 0 ref_source ref refdrive\n"
            "Xfb_drive vbench 0 fb_source fb refdrive\n"
            "Cw_ref ref 0 15f\nCw_fb fb 0 20f\n")


def bisect(decks, name, body_for, decide, low, high, steps):
    """Bisect the skew in ps between low (decide False) and high (decide True)."""
    for step in range(steps):
        middle = 0.5 * (low + high)
        text = decks.run(f"{name}_{step}", body_for(middle), decide["control"], save=decide["save"])
        if decide["read"](text):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# Sampler decision point and delay
def sampler_tables(decks):
    vdd = decks.vdd

    def body(skew_ps):
        return decks.head("recoda sampler decision") + skew_sources(vdd, 0.5, skew_ps) + """
* sampler loaded by a controller flop input
Xsampler vdd 0 ref fb early sampler
Xload 0 early 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
Cw_early early 0 10f
"""
    control_text = f"""tran 2p 4n 0 5p
meas tran level find v(early) at=3.9n
meas tran tref when v(ref)={vdd / 2} rise=2
meas tran tfb when v(fb)={vdd / 2} rise=1
let pins = (tfb - tref) * 1e12
let tearly = 0
MEASURE_DELAY
echo "sampler $&level $&pins $&tref $&tearly"
"""

    def early(text):
        match = re.search(r"^sampler (\S+) (\S+) (\S+) (\S+)", text, re.MULTILINE)
        if not match:
            raise SystemExit("characterize: sampler run gave no reading")
        early.last = [float(value) for value in match.groups()]
        return early.last[0] > vdd / 2

    # Early when fb leads: bisect from fb late (clear) to fb early (set)
    bisecting = control_text.replace("MEASURE_DELAY", "")
    decide = {"control": bisecting, "read": early, "save": SAMPLER_VECTORS}
    point = bisect(decks, "sampler", body, decide, 150.0, -150.0, 8)
    decks.run("sampler_far", body(-200.0),
              control_text.replace("MEASURE_DELAY", f"meas tran tearly when v(early)={vdd / 2} cross=last"),
              save=SAMPLER_VECTORS)
    far_early = early(Path(decks.folder / "sampler_far.log").read_text())
    level, pin_skew, t_ref, t_early = early.last
    if not far_early:
        raise SystemExit("characterize: sampler does not say early with fb 200 ps ahead")
    pin_offset = pin_skew - (-200.0)
    decision = (point + pin_offset) * 1e-12
    delay = t_early - t_ref
    if not (0 < delay < 8e-9):
        raise SystemExit(f"characterize: sampler delay {delay * 1e12:.0f} ps out of range")
    log(f"sampler: early flips at fb - ref = {decision * 1e12:+.1f} ps at the pins, output after "
        f"{delay * 1e12:.0f} ps")
    return decision, delay


# Window threshold on either side and the flag's delay
def window_tables(decks):
    vdd = decks.vdd

    def body(skew_ps):
        return decks.head("recoda window threshold") + skew_sources(vdd, 0.5, skew_ps) + """
* window with its bias, loaded by a controller flop input
Xbias vdd 0 vdd 0 i_pump i_mid i_ring i_dac i_window vref bias
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMmid_diode i_mid i_mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_load ring_drain i_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac_load dac_drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vring_drain ring_drain 0 0.6
Vdac_drain dac_drain 0 1.0
Cw_i_window i_window 0 10f
Xwindow vdd 0 i_window ref fb flag window
Xload 0 flag 0 0 vdd vdd load_q sky130_fd_sc_hd__dfxtp_1
Cw_flag flag 0 10f
"""
    control_text = f"""tran 2p 4n 0 5p
meas tran level find v(flag) at=3.9n
meas tran tref when v(ref)={vdd / 2} rise=2
meas tran tfb when v(fb)={vdd / 2} rise=1
let pins = (tfb - tref) * 1e12
let tflag = 0
MEASURE_DELAY
echo "window $&level $&pins $&tref $&tflag"
"""

    def flagged(text):
        match = re.search(r"^window (\S+) (\S+) (\S+) (\S+)", text, re.MULTILINE)
        if not match:
            raise SystemExit("characterize: window run gave no reading")
        flagged.last = [float(value) for value in match.groups()]
        return flagged.last[0] > vdd / 2

    # Find the pin skew of the drivers and the flag's clearing time from a run at zero
    decks.run("window_zero", body(0.0),
              control_text.replace("MEASURE_DELAY", f"meas tran tflag when v(flag)={vdd / 2} cross=last"),
              save=WINDOW_VECTORS)
    control_text = control_text.replace("MEASURE_DELAY", "")
    if flagged((decks.folder / "window_zero.log").read_text()):
        raise SystemExit("characterize: window flags with coincident edges")
    _, pin_offset, t_ref, t_clear = flagged.last
    decide = {"control": control_text, "read": flagged, "save": WINDOW_VECTORS}
    late = bisect(decks, "window_late", body, decide, 0.0, WINDOW_SPAN_PS, WINDOW_STEPS)
    early = bisect(decks, "window_early", body, decide, 0.0, -WINDOW_SPAN_PS, WINDOW_STEPS)
    if max(abs(late), abs(early)) > WINDOW_SPAN_PS * (1 - 2.0 ** -WINDOW_STEPS):
        raise SystemExit(f"characterize: window threshold at the end of its {WINDOW_SPAN_PS:g} ps search")
    late_threshold = (late + pin_offset) * 1e-12
    early_threshold = -(early + pin_offset) * 1e-12
    threshold = 0.5 * (late_threshold + early_threshold)

    # The flag clears one check after the later edge
    later = t_ref + max(pin_offset, 0.0) * 1e-12
    delay = t_clear - later - threshold
    log(f"window: flags fb {late_threshold * 1e12:.1f} ps late and {early_threshold * 1e12:.1f} ps early, "
        f"flag {delay * 1e12:.0f} ps after the check")
    return threshold, max(delay, 0.0)


# Divider delay and fb high time at every N
def divider_tables(decks):
    vdd = decks.vdd
    period = 1 / DIVIDER_CLOCK_HZ
    body = decks.head("recoda divider timing") + f"""* clock with real edges into the prescaler
Vclk_source clk_source 0 PULSE(0 {vdd} 0.2n 60p 60p {period / 2 - 60e-12} {period})
Xclk_drive vbench 0 clk_source clk refdrive
Cw_clk clk 0 15f
Xprescaler vdd 0 clk mc pclk prescaler
Xcounter vdd 0 pclk s0 s1 s2 counter_reset mc fb counter
Cw_pclk pclk 0 5f
Cw_mc mc 0 5f

* fb loads: pfd, sampler, window and controller inputs
Xfb_pfd fb 0 0 vbench vbench fb_pfd sky130_fd_sc_hd__inv_1
Xfb_sampler fb 0 0 vbench vbench fb_sampler sky130_fd_sc_hd__inv_1
Xfb_window fb 0 0 vbench vbench fb_window sky130_fd_sc_hd__inv_1
Xfb_controller fb 0 0 0 vbench vbench fb_controller sky130_fd_sc_hd__dfxtp_1
Cw_fb fb 0 20f

"""
    body += control("counter_reset", [(0, 1), (1.05e-9, 0)], vdd)
    for bit in range(3):
        body += control(f"s{bit}", 0, vdd)
    lines = []
    for swallow in range(5):
        stop = 1.2e-9 + (2 * (14 + swallow) + 12) * period
        for bit in range(3):
            lines.append(f"alter Vc_s{bit} dc={vdd * (1 - ((swallow >> bit) & 1))}")
        lines += [f"tran 25p {stop * 1e9:.3f}n 0 {DIVIDER_STEP_PS}p", f"wrdata divider_{swallow}.txt v(clk) v(fb)",
                  "destroy all"]
    decks.run("divider", body, "\n".join(lines), save=["v(clk)", "v(fb)"])
    highs, delays = [], []
    for swallow in range(5):
        data = decks.read(f"divider_{swallow}", ["clk", "fb"])
        clk_edges = measure.crossings(*data["clk"], vdd / 2, "rise")
        rises = measure.crossings(*data["fb"], vdd / 2, "rise")
        falls = measure.crossings(*data["fb"], vdd / 2, "fall")
        n = 14 + swallow
        if rises.size < 2:
            raise SystemExit(f"characterize: fewer than two fb edges at N = {n}")
        cycles = int(np.sum((clk_edges > rises[0]) & (clk_edges <= rises[1])))
        if cycles != n:
            raise SystemExit(f"characterize: divider counts {cycles} clock cycles at N = {n}")
        fall = falls[falls > rises[1]][0] if np.any(falls > rises[1]) else None
        if fall is None:
            raise SystemExit(f"characterize: fb does not fall after its second edge at N = {n}")
        highs.append(fall - rises[1])
        before = clk_edges[clk_edges < rises[1]]
        delays.append(rises[1] - before[-1])
        log(f"divider N = {n}: fb high {highs[-1] * 1e9:.3f} ns, clock edge to fb {delays[-1] * 1e12:.0f} ps")
    return highs, float(np.mean(delays))


# Bias start-up and the drift after the filters open, read from the ring and DAC gate lines
def startup_tables(decks):
    vdd = decks.vdd
    open_at = 2e-6
    stop = open_at + 60e-6
    body = decks.head("recoda bias start-up and filter opening") + """* bias with the ring and DAC gate lines as loads
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
XMpump_diode i_pump i_pump vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMwindow_diode i_window i_window vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMring_load ring_drain i_ring 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 m=40 mult=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdac_load dac_drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 pd=1.58 ps=1.58
Vring_drain ring_drain 0 0.6
Vdac_drain dac_drain 0 1.0
Cw_i_ring i_ring 0 10f
Cw_i_dac i_dac 0 10f
Cw_vmid vmid 0 10f

"""
    body += control("bias_enable", [(0, 0), (10e-9, 1)], vdd)
    body += control("settle", [(0, 1), (open_at, 0)], vdd)
    decks.run("startup", body, f"tran 1n {stop * 1e9:.0f}n 0 5n\nwrdata startup.txt i(Vring_drain) i(Vdac_drain)",
              save=["i(Vring_drain)", "i(Vdac_drain)"])
    data = decks.read("startup", ["ring", "dac"])
    t, ring = data["ring"]
    _, dac = data["dac"]
    total = -(ring + dac)

    # Settling from enable: last time outside 1 % of the level just before the opening
    before = total[(t > open_at - 100e-9) & (t < open_at - 5e-9)]
    if before.size == 0 or not np.mean(before) > 0:
        raise SystemExit("characterize: no bias current before the filters open")
    level = float(np.mean(before))
    early = (t > 10e-9) & (t < open_at - 5e-9)
    outside = t[early][np.abs(total[early] / level - 1) > 0.01]
    settle = float(outside[-1] - 10e-9) if outside.size else 0.0

    # Drift after the opening as a table of the relative change against time
    drift = []
    for since in DRIFT_TIMES:
        level_then = float(np.interp(open_at + since, t, total))
        drift.append((since, level_then / level - 1 if since > 0 else 0.0))
    after = t > open_at
    peak = float(np.max(np.abs(total[after] / level - 1)))
    log(f"bias: settled within 1 % {settle * 1e9:.0f} ns after enable, drift {drift[-1][1] * 100:+.3f} % "
        f"{DRIFT_TIMES[-1] * 1e6:.0f} us after the filters open, {peak * 100:.3f} % at most")
    return settle, drift


def write_tables(folder, env, blocks, pump_rows, rings, drift):
    (folder / "corner.txt").write_text(f"corner = {env['corner']}\n")
    lines = [f"{key} = {float(value)!r}" for key, value in blocks.items()]
    (folder / "blocks.txt").write_text("# block values at the corner\n" + "\n".join(lines) + "\n")
    text = "# vfast_v up_a down_a net_charge_c\n"
    text += "".join(f"{float(v)!r} {float(up)!r} {float(down)!r} {float(net)!r}\n" for v, up, down, net in pump_rows)
    (folder / "pump.txt").write_text(text)
    lines = ["# ring frequency: bands at mid code, DAC ratios, kv fast-node ratios to the band's rest frequency"]
    for ring in rings:
        lines.append(f"temperature {ring['temperature']!r}")
        lines += [f"band {band} {float(frequency)!r}" for band, frequency in enumerate(ring["bands"])]
        lines += [f"dac {code} {float(ratio)!r}" for code, ratio in ring["dac"]]
        for kv, volts, ratios in ring["fast"]:
            pairs = " ".join(f"{float(v)!r} {float(r)!r}" for v, r in zip(volts, ratios))
            lines.append(f"kv {kv} {pairs}")
    (folder / "ring.txt").write_text("\n".join(lines) + "\n")
    text = "# time after the filters open, relative frequency change\n"
    text += "".join(f"{float(since)!r} {float(ratio)!r}\n" for since, ratio in drift)
    (folder / "drift.txt").write_text(text)


def characterize(env, folder):
    """Run the block decks at the corner and write the model's tables into folder."""
    decks = Decks(env, folder)
    log(f"corner {env['corner']}, {env['vdd']} V, {env['temperature']:g} C, tables in {folder}")

    # Blocks at the corner's own temperature
    resistance, capacitance, vmid = passives(decks)
    pump_rows, pfd_delay, pfd_reset = pump_tables(decks)
    sampler_offset, sampler_delay = sampler_tables(decks)
    window_threshold, window_delay = window_tables(decks)
    fb_highs, divider_delay = divider_tables(decks)
    settle, drift = startup_tables(decks)

    # Ring at the three temperatures, with the slow pole at the corner's own
    own = min(TEMPERATURES, key=lambda temperature: abs(temperature - env["temperature"]))
    first = ring_tables(decks, own, vmid, True)
    shape = (first["currents"], first["resistance"], first["bands"], first["fast"], first["kv_band"])
    rings = [first if temperature == own else ring_tables(decks, temperature, vmid, False, shape)
             for temperature in TEMPERATURES]
    pole = first["pole"]

    blocks = {
        "vdd_v": env["vdd"], "temperature_c": env["temperature"], "f_ref_hz": F_REF, "vmid_v": vmid,
        "r_ohm": resistance, "c2_f": capacitance, "slow_pole_hz": pole, "pfd_delay_s": pfd_delay,
        "pfd_reset_s": pfd_reset, "sampler_delay_s": sampler_delay, "divider_delay_s": divider_delay,
        "divider_clock_hz": DIVIDER_CLOCK_HZ,
    }
    for n, high in zip(range(14, 19), fb_highs):
        blocks[f"fb_high_{n}_s"] = high
    blocks.update({"sampler_offset_s": sampler_offset, "window_threshold_s": window_threshold,
                   "window_delay_s": window_delay, "startup_settle_s": settle})
    write_tables(folder, env, blocks, pump_rows, rings, drift)

    # Keep the DAC's operating points for the jitter estimate of the same bench
    text = f"# code current_a islow_v at {own:g} C, output resistance {first['resistance']!r} ohm\n"
    text += "".join(f"{code} {float(current)!r} {float(level)!r}\n"
                    for code, (current, level) in sorted(first["currents"].items()))
    (folder / "dac_output.txt").write_text(text)
    total = sum(decks.cpu.values())
    shares = {}
    for name, seconds in decks.cpu.items():
        kind = re.sub(r"_(\d+|m40|p27|p125)$", "", name)
        shares[kind] = shares.get(kind, 0.0) + seconds
    log("CPU by deck: " + ", ".join(f"{kind} {seconds:.0f} s" for kind, seconds in shares.items()))
    log(f"tables written, {len(decks.cpu)} ngspice runs, {total:.0f} s CPU")
    return total


def main():
    env = environment()
    folder = env["dir"] / "characterization"
    cpu = characterize(env, folder)
    print(f"characterize_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
