#!/usr/bin/env python3
# Recoda lock bench

import argparse
import ctypes
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

# Hold every library to one thread: libngspice's OpenMP ignores num_threads when it runs as a library
os.environ["OMP_NUM_THREADS"] = "1"
os.environ["OPENBLAS_NUM_THREADS"] = "1"

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import numpy as np  # noqa: E402

F_REF = 62.5e6
T_REF = 1.0 / F_REF
SWALLOW = 2
N = 14 + SWALLOW
TARGET_HZ = N * F_REF
KV_TARGET = 1.61e9
R_FILTER = 1.25e3
CODES = 4096
MID_CODE = 2048
STEP_PS = 500.0
STEP_TOLERANCE = 0.2
START_GEAR = 2
FINEST_GEAR = 8
HOLD_CYCLES = 100
CYCLE_CAP = 800
CHECK_CYCLES = 10
# Reference cycles of the check run at the settled offset: aligned while the pump is still held, so that the
# phase detector is idle when the pump comes on, and then live before the counted cycles, which covers the
# proportional path's time constant of about five cycles
ALIGN_CYCLES, LIVE_CYCLES = 3, 4
# The held ring's error at the end of the check run's settling, beyond which the run starts again with the
# preset moved by it: 60 ppm drifts the offset by about 1 ps a cycle. The ring still speeds up by several
# hundred ppm between the probes' 40 ns and the check's 158 ns, which only a run as long as the check's
# settling sees. One restart keeps the bench within its limit: at ff a second one took 12 more minutes.
CHECK_RETRY_PPM = 60.0
CHECK_RETRIES = 1
# Time after the later edge of a check cycle at which its fast-node push is read
PUSH_READ_NS = 1.0
CHECK_STEP_PS = 50.0
SETTLE_NS = 150.0
PROBE_NS, PROBE_WINDOW_NS = 40.0, 20.0
# Two probes bring the preset close at 40 ns; the check run itself takes out what the ring moves after that
PROBE_ROUNDS = 2
PROBE_CLOSE_CODES = 1.0
RELEASE_NS = 6.0
# The ring's operating point, read at the start of every deck with the ring: ngspice's gmin stepping can land on a
# false solution of the kit's xhigh_po strips, with pbias or the foot below ground or the foot off its switch, and
# the ring at a third of its rate, twice it or nearly stopped. At ss the check run's deck started so, with the foot
# at -8.7 mV and the ring at 318 MHz, while the probes' decks, which differ only in the controller's preset,
# started true. A false start ends the stage's process with FALSE_START_EXIT, the stage runs once more in a new
# process with gmin steps of 4, and a start still false stops the bench.
FALSE_START_EXIT = 3
RETRY_GMIN_FACTOR = 4
START_CHECK_S = 1e-12
PBIAS_MIN_V, FOOT_MAX_V = 0.3, 0.1
gmin_factor = None
ACQUIRE, TRACK = 1, 2

CONTROLS = (["bias_enable", "settle", "pump_enable", "ring_enable", "counter_reset", "force_up", "force_dn",
             "s0", "s1", "s2"] + [f"band{bit}" for bit in range(5)] + [f"kv{bit}" for bit in range(4)]
            + [f"d{bit}" for bit in range(12)])
CHECK_VECTORS = ["v(ref)", "v(fb)", "v(early)", "v(xpll.vfast)", "v(xpll.vmid)", "v(xpll.clk)", "v(vdd)", "i(vdd)",
                 "v(xpll.islow)", "v(xpll.xring.slow_gate)"]
SLOW_NODE = "xpll.xring.slow_gate"
SETTLING_VECTORS = ["v(ref)", "v(fb)", "v(vfast)", "v(vmid)"]
FIT_VECTORS = ["v(clk)", "v(vfast)", "v(vmid)", "i(vislow)", "v(islow)"]

# Fast-node points of the fitted gain, in volts from the mid-rail
SMALL_V = 0.02
LARGE_V = 0.1
SEGMENT_NS = 12.0
MEASURE_NS = 6.0

# Fitted oscillator's rate over the ring's frequency
OSCILLATOR_RATE = 2

# DAC step of the fit run, early enough that the gain is taken after SETTLE_NS
DAC_STEP_CODES = 192
STEP_AT_NS = 50.0


def log(message):
    print(f"lock: {message}", flush=True)


# Copy the kit cells that the bench itself uses and the block netlist lacks
BENCH_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2",
               "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__dfrtp_4"]


def bench_cells(env):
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
            raise SystemExit(f"lock: kit cell {name} not found in {library}")
        cells.append(match.group(0))
    path = env["dir"] / "bench_cells.spice"
    path.write_text("* kit cells of the bench's own drivers and loads\n" + "\n\n".join(cells) + "\n")
    return path


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lock: missing environment {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
    }


def levels(band, code, kv, pump=0, counter_reset=1):
    values = {"bias_enable": 1, "settle": 0, "pump_enable": pump, "ring_enable": 1,
              "counter_reset": counter_reset, "force_up": 0, "force_dn": 0}
    for bit in range(3):
        values[f"s{bit}"] = (SWALLOW >> bit) & 1
    for bit in range(5):
        values[f"band{bit}"] = (band >> bit) & 1
    for bit in range(4):
        values[f"kv{bit}"] = (kv >> bit) & 1
    for bit in range(12):
        values[f"d{bit}"] = (code >> bit) & 1
    return values


def controller_cells(input_wires, wired=()):
    """Controller drivers and receivers; wired names the control lines whose wire the loop netlist already holds."""
    inputs = ["ref", "fb", "early", "flag"]
    lines = ["* controller inputs, one cell input each"]
    lines += [f"Xin_{name} {name} 0 0 vbench vbench {name}_in sky130_fd_sc_hd__buf_1" for name in inputs]
    if input_wires:
        lines += [f"Cw_{name}_in {name}_in 0 10f" for name in inputs]
    lines += ["", "* controller outputs, each driven by a kit inverter from its complement"]
    for name in CONTROLS:
        lines.append(f"Xout_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1")
        if name not in wired:
            lines.append(f"Cw_{name} {name} 0 10f")
    return "\n".join(lines) + "\n"


def loop_wires():
    """Control lines whose wire estimate the loop netlist carries itself."""
    text = (ROOT / "circuits" / "pll.sp").read_text()
    return set(re.findall(r"^Cw_(\w+) \1 ", text, re.MULTILINE))


def reference_source(vdd, delay_ns):
    high = T_REF / 2 - 100e-12
    return (f"\n* reference with real edges\n"
            f"Vref ref_source 0 PULSE(0 {vdd} {delay_ns}n 100p 100p {high} {T_REF})\n"
            f"Xref vbench 0 ref_source ref refdrive\n")


def reference_pulse(vdd, delay_s):
    high = T_REF / 2 - 100e-12
    return f"alter @vref[pulse] = [ 0 {vdd} {delay_s} 100p 100p {high} {T_REF} ]"


def initial_levels(values, vdd):
    return ".ic " + " ".join(f"v({name})={vdd * values[name]}" for name in CONTROLS) + "\n"


def flip_mask(values):
    return sum(values[name] << index for index, name in enumerate(CONTROLS))


def controller_bridge(vvp, vdd, values):
    """Controller and its bridges; the lines that start high come inverted from the harness, and their bridges too."""
    outputs = " ".join(f"c_{name}_d" for name in CONTROLS)
    high = [name for name in CONTROLS if values[name]]
    low = [name for name in CONTROLS if not values[name]]
    text = f"""
* controller in Icarus
Abridge_in [ref_in fb_in early_in flag_in] [ref_d fb_d early_d flag_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
Acontroller [ref_d fb_d early_d flag_d] [{outputs}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]
.model to_analog dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p
.model to_analog_flipped dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
"""
    for label, names, model in (("low", low, "to_analog"), ("high", high, "to_analog_flipped")):
        if names:
            text += (f"Abridge_{label} [{' '.join(f'c_{name}_d' for name in names)}] "
                     f"[{' '.join(f'c_{name}' for name in names)}] {model}\n")
    return text


def build_controller(work, name, band, code, kv, start, gear, live_ns=0.0, cap=CYCLE_CAP, preset=None, hold=False,
                     pump_ns=-1.0):
    vvp = work / f"{name}.vvp"
    sources = sorted(str(path) for path in (ROOT / "logic").glob("*.sv"))
    preset = code * 256 if preset is None else preset
    parameters = {"BAND": band, "CODE": code, "PRESET": preset, "KV": kv, "GEAR": gear, "SWALLOW": SWALLOW, "START": start,
                  "RELEASE_NS": RELEASE_NS, "LIVE_NS": live_ns, "HOLD": HOLD_CYCLES, "CYCLE_CAP": cap,
                  "HOLD_CODE": int(hold), "FLIP": flip_mask(levels(band, code, kv)), "PUMP_NS": pump_ns}
    command = (["iverilog", "-g2012", "-s", "lock_top", "-o", str(vvp)]
               + [f"-Plock_top.{key}={value}" for key, value in parameters.items()]
               + [str(ROOT / "benches" / "lock_top.sv")] + sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"lock: iverilog failed\n{result.stdout}{result.stderr}")
    return vvp.name


class Spice:
    """ngspice as a library, so that a run can halt, be read and be altered."""

    def __init__(self, work):
        self.lib = ctypes.CDLL("libngspice.so")
        self.lines = []
        self.running = False
        self.halts = 0
        self.exited = False
        self.resumable = False
        printer = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        status = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
        leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                 ctypes.c_void_p)
        background = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
        self.callbacks = [printer(self._print), status(lambda *args: 0), leave(self._exit),
                          background(self._background)]
        os.chdir(work)
        self.work = work
        self.lib.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2], None, None,
                              self.callbacks[3], None)
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, code, unload, quitting, ident, user):
        self.exited = True
        return 0

    def _background(self, stopped, ident, user):
        self.running = not stopped
        if stopped:
            self.halts += 1
        return 0

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SystemExit(f"lock: ngspice refused '{text}'")

    def errors(self):
        return [line for line in self.lines if re.search(r"stderr Error|aborted|Timestep too small", line)]

    def check(self, name):
        log_path = self.work / f"{name}.log"
        with open(log_path, "a") as handle:
            handle.write("\n".join(self.lines) + "\n")
        if self.errors() or self.exited:
            raise SystemExit(f"lock: ngspice failed in {name}, see {log_path.name}")
        self.lines.clear()

    def load(self, deck, name):
        (self.work / f"{name}.log").write_text("")
        self.command(f"source {deck}")
        self.check(name)
        self.resumable = False

    def run_until(self, stop_s, name, poll=None):
        """Run the loaded transient to stop_s, or until poll() returns True."""
        halts = self.halts
        self.command(f"stop when time > {stop_s:.6e}")
        self.command("bg_resume" if self.resumable else "bg_run")
        self.resumable = True
        while self.halts == halts:
            time.sleep(0.05)
            if poll is not None and poll():
                self.command("bg_halt")
                while self.halts == halts:
                    time.sleep(0.05)
                break
        self.command("delete all")
        self.check(name)

    def write(self, path, vectors):
        self.command(f"wrdata {path} {' '.join(vectors)}")
        return measure.read_wrdata(self.work / path, vectors)

    def now(self):
        self.lines.clear()
        self.command("print time[length(time)-1]")
        for line in self.lines:
            match = re.search(r"=\s*([-+0-9.eE]+)", line)
            if match:
                self.lines.clear()
                return float(match.group(1))
        raise SystemExit("lock: ngspice gave no simulation time")


def window_frequency(edges, start, stop):
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise SystemExit(f"lock: {inside.size} ring edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0])


def window_mean(t, v, start, stop):
    try:
        return measure.window_mean(t, v, start, stop)
    except ValueError as error:
        raise SystemExit(f"lock: {error}")


# Ring fit: one transistor run of the ring with its bias, DAC, fast node and loads
def deck_options():
    """The decks' options line, with the finer gmin step when a start is taken again."""
    factor = f" gminfactor={gmin_factor}" if gmin_factor else ""
    return f".options method=trap{factor}\n"


def false_start(pbias, foot):
    """A ring operating point off the true one: pbias too low, or the foot below ground or off its switch."""
    return pbias < PBIAS_MIN_V or not 0 <= foot <= FOOT_MAX_V


def check_start(spice, name, ring):
    """Read the ring's operating point at the start of the loaded deck; a false one ends the process."""
    spice.run_until(START_CHECK_S, name)
    nodes = [f"v({ring}.pbias)", f"v({ring}.foot)"]
    data = spice.write(f"{name}_start.txt", nodes)
    pbias, foot = (float(data[node][1][0]) for node in nodes)
    if not false_start(pbias, foot):
        return
    log(f"{name}: false operating point, pbias {pbias:.3f} V and foot {foot * 1e3:+.1f} mV")
    if gmin_factor:
        raise SystemExit(f"lock: the {name} run's operating point is false again with gmin steps of {gmin_factor}")
    sys.stdout.flush()
    os._exit(FALSE_START_EXIT)


def fit_deck(env, band, code, kv, title):
    vdd = env["vdd"]
    names = ["bias_enable", "settle", "pump_enable", "ring_enable"] + [f"band{bit}" for bit in range(5)] \
        + [f"kv{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(12)]
    body = f"""* recoda ring fit at the loop's fast node
.include {env['header']}
.include {env['netlist']}
.include {env['bench_cells']}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* ring with its bias, mid-rail, idle pump and loads
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xpump vdd 0 i_pump pump_enable up upb dn dnb vfast pump
Xfilter vfast vmid 0 filter
Xwindow vdd 0 i_window 0 0 flag window
Xring vdd 0 i_ring islow_ring vfast vmid band0 band1 band2 band3 band4 kv0 kv1 kv2 kv3 ring_enable clk ring
Vislow islow_ring islow 0
Xdac vdd 0 i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac
Xprescaler vdd 0 clk 0 pclk prescaler
Xbuffer vdd 0 clk out buffer
Xload out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
Cw_out out 0 200f
Cw_clk clk 0 15f
Cw_vfast vfast 0 10f
Cw_vmid vmid 0 10f
Cw_islow islow 0 10f
Cw_pclk pclk 0 5f
Cw_i_ring i_ring 0 10f
Cw_i_dac i_dac 0 10f
Cw_i_pump i_pump 0 10f
Cw_i_mid i_mid 0 10f
Cw_i_window i_window 0 10f

* Step the fast node as the pump would, by a current into the filter
Ikick 0 vfast dc 0

* control levels, each driven by a kit inverter from its complement
"""
    values = levels(band, code, kv, pump=1)
    for name in names:
        body += (f"Vc_{name} c_{name} 0 {vdd * (1 - values[name])}\n"
                 f"Xout_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n")
    for name in ("up", "dn"):
        body += (f"Vc_{name} c_{name} 0 {vdd}\n"
                 f"Xout_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n"
                 f"Xout_{name}b {name} 0 0 vbench vbench {name}b sky130_fd_sc_hd__inv_1\n")
    body += ".ic v(xring.stage1)=0\n" + deck_options()
    body += f".save {' '.join(FIT_VECTORS)} v(xring.pbias) v(xring.foot)\n.tran 5p 2u 0 20p\n.end\n"
    deck = env["dir"] / f"{title}.sp"
    deck.write_text(body)
    return deck, names


class RingFit:
    """The fit run, advanced segment by segment with the controls altered between them."""

    def __init__(self, spice, env, band=16, code=MID_CODE, kv=7, name="fit"):
        self.name = name
        self.spice = spice
        self.env = env
        self.vdd = env["vdd"]
        self.time = 0.0
        self.band, self.code, self.kv = band, code, kv
        deck, self.names = fit_deck(env, self.band, self.code, self.kv, name)
        spice.load(deck, name)
        check_start(spice, name, "xring")

    def set(self, band=None, code=None, kv=None, kick=None):
        self.band = self.band if band is None else band
        self.code = self.code if code is None else code
        self.kv = self.kv if kv is None else kv
        values = levels(self.band, self.code, self.kv, pump=1)
        for name in self.names:
            self.spice.command(f"alter Vc_{name} dc={self.vdd * (1 - values[name])}")
        if kick is not None:
            self.spice.command(f"alter Ikick dc={kick / R_FILTER}")

    def advance(self, span_s):
        self.time += span_s
        self.spice.run_until(self.time, self.name)

    def data(self):
        return self.spice.write(f"{self.name}.txt", FIT_VECTORS)

    def segment(self, span_s=SEGMENT_NS * 1e-9, measure_s=MEASURE_NS * 1e-9):
        """Frequency, fast-node offset and slow current over the end of a segment."""
        self.advance(span_s)
        data = self.data()
        edges = measure.crossings(*data["v(clk)"], self.vdd / 2)
        start = self.time - measure_s
        frequency = window_frequency(edges, start, self.time)
        t, fast = data["v(vfast)"]
        _, mid = data["v(vmid)"]
        _, current = data["i(vislow)"]
        _, node = data["v(islow)"]
        return {"f": frequency, "time": self.time - measure_s / 2, "dv": window_mean(t, fast - mid, start, self.time),
                "vmid": window_mean(t, mid, start, self.time), "i": window_mean(t, current, start, self.time),
                "node": window_mean(t, node, start, self.time), "data": data, "edges": edges}


def ring_choice(tables, temperature):
    """Band and kv code for the target from the characterised ring at this corner, and a DAC code estimate."""
    try:
        rings = measure.read_ring_table(Path(tables) / "ring.txt")
    except ValueError as error:
        raise SystemExit(f"lock: {error}")
    ring = min(rings, key=lambda record: abs(record["temperature"] - temperature))
    if abs(ring["temperature"] - temperature) > 0.5:
        raise SystemExit(f"lock: the ring table holds no run at the corner's {temperature:g} C")

    # Take the band nearest the target at mid code
    band = min(range(len(ring["bands"])), key=lambda b: abs(ring["bands"][b] - TARGET_HZ))
    band_hz = ring["bands"][band]

    # Interpolate the chord gain over the kv codes on a geometric law, scaled to the chosen band
    chords = {kv: (ratios[-1] - ratios[0]) / (volts[-1] - volts[0]) * band_hz
              for kv, (volts, ratios) in ring["kv"].items()}
    codes = sorted(chords)
    if min(chords.values()) <= 0:
        raise SystemExit("lock: the ring's frequency does not rise with the fast node in the ring table")
    gains = {kv: math.exp(np.interp(kv, codes, [math.log(chords[c]) for c in codes])) for kv in range(16)}
    kv = min(gains, key=lambda code: abs(math.log(gains[code] / KV_TARGET)))

    # Estimate the code for the target from the DAC ratios
    dac_codes = sorted(ring["dac"])
    ratios = [ring["dac"][code] for code in dac_codes]
    code = int(round(float(np.interp(TARGET_HZ / band_hz, ratios, dac_codes))))
    log(f"ring choice: band {band} ({band_hz / 1e6:.2f} MHz at code {MID_CODE}), kv {kv} "
        f"({gains[kv] / 1e6:.0f} MHz/V on the chord), code {code} for the target")
    return band, kv, code


def ring_fit(spice, env, tables):
    band, kv, target_code = ring_choice(tables, env["temperature"])

    # Start the DAC below the target code, so that its step lands on it
    code = int(min(max(target_code, DAC_STEP_CODES), CODES - 1))
    start_code = code - DAC_STEP_CODES
    ring = RingFit(spice, env, band, start_code, kv, name="fit")
    before = ring.segment(STEP_AT_NS * 1e-9, 10e-9)

    # Step the DAC and fit the slow pole to the response
    step_time = ring.time
    ring.set(code=code)
    after = ring.segment((SETTLE_NS - STEP_AT_NS) * 1e-9, 10e-9)
    edges = after["edges"]
    periods = edges[(edges > step_time - 10e-9)]
    midpoints = (periods[1:] + periods[:-1]) / 2
    instant = 1 / np.diff(periods)
    try:
        tau, final, initial = measure.step_time_constant(midpoints, instant, step_time)
    except ValueError as error:
        raise SystemExit(f"lock: slow pole from the DAC step: {error}")
    per_code = (final - initial) / (code - start_code)
    per_amp = (final - initial) / (after["i"] - before["i"])
    log(f"ring fit: DAC step {start_code} to {code} at band {band}, kv {kv}: {initial / 1e6:.2f} to "
        f"{final / 1e6:.2f} MHz, slow pole {1 / (2 * math.pi * tau) / 1e6:.2f} MHz, {per_code / 1e3:.1f} kHz a code")
    if per_code <= 0 or per_amp <= 0:
        raise SystemExit("lock: the ring frequency does not rise with the DAC current")

    # Step the fast node around the rest point, taking out the rest of the slow pole's settling
    # The slow node is still within a few ppm of its final value here, and each
    # segment is corrected by the fitted exponential so that it cannot tilt the gain.
    def residue(segment):
        return (initial - final) * math.exp(-(segment["time"] - step_time) / tau)

    segments = {}
    for label, kick in (("high", SMALL_V), ("low", -SMALL_V), ("again", SMALL_V), ("bottom", -LARGE_V),
                        ("top", LARGE_V)):
        ring.set(kick=kick)
        segment = ring.segment()
        segment["f"] -= residue(segment)
        segments[label] = segment
    high, low, again = segments["high"], segments["low"], segments["again"]
    slope = ((high["f"] + again["f"]) / 2 - low["f"]) / ((high["dv"] + again["dv"]) / 2 - low["dv"])
    log(f"ring fit: kv {kv} at {slope / 1e6:.1f} MHz/V at the rest point; tuning points "
        + ", ".join(f"{segments[label]['dv'] * 1e3:+.1f} mV {segments[label]['f'] / 1e6:.2f} MHz"
                    for label in ("bottom", "low", "high", "top")))
    if slope <= 0:
        raise SystemExit("lock: the ring's frequency does not rise with the fast node")

    # Anchor the tuning points on the settled end of the DAC step
    # A point taken just after the +100 mV kick read 0.8 % high at tt, so the
    # level comes from the step's settled frequency at the fast node of the
    # step's end, and the kicks give only the shape.
    dv0 = after["dv"]
    level = np.mean([segments[label]["f"] - slope * (segments[label]["dv"] - dv0) for label in ("high", "low", "again")])
    shift = final - level
    points = [(dv0, final)]
    for label in ("bottom", "low", "high", "top"):
        dv = segments[label]["dv"]
        if abs(dv - dv0) > 2e-3:
            points.append((dv, segments[label]["f"] + shift))
    points.sort()
    log(f"ring fit: settled at {final / 1e6:.3f} MHz with the fast node at {dv0 * 1e3:+.2f} mV, "
        f"kicked curve moved by {shift / 1e6:+.3f} MHz")
    if (np.diff([f for _, f in points]) <= 0).any():
        raise SystemExit("lock: the anchored tuning points do not rise with the fast node")

    # Preset the loop at the code that gives the target
    preset = int(min(max(round(code + (TARGET_HZ - final) / per_code), 0), CODES - 1))
    fit = {"band": band, "code": preset, "fit_code": code, "kv": kv, "f0": final, "i0": after["i"],
           "islow_v": after["node"], "dv0": dv0, "kv_hz_per_v": slope,
           "per_amp": per_amp, "per_code": per_code, "tau": tau, "points": points}
    print(f"fit_band = {band}")
    print(f"fit_code = {code}")
    print(f"preset_code = {preset}")
    print(f"fit_kv_code = {kv}")
    print(f"fit_f0_mhz = {final / 1e6:.3f}")
    print(f"fit_anchor_shift_mhz = {shift / 1e6:.3f}")
    print(f"fit_kv_mhz_per_v = {slope / 1e6:.1f}")
    print(f"fit_slow_pole_mhz = {1 / (2 * math.pi * tau) / 1e6:.3f}")
    print(f"fit_dac_step_ppm = {per_code / TARGET_HZ * 1e6:.1f}")
    return fit


# Oscillator and dividers fitted at this corner, for the settling run
def oscillator_model(fit, vdd, edge_s):
    """Fitted ring and divider whose first rising fb clock edge falls at edge_s."""
    table = ", ".join(f"{dv - fit['dv0']:.6g}, {f - fit['f0']:.6g}" for dv, f in fit["points"])
    period = 1 / (OSCILLATOR_RATE * fit["f0"])
    half_period = N / (2 * fit["f0"])
    # The oscillator's output rises as its phase passes 180 degrees
    phase = (180 - 360 * ((edge_s / period) % 1)) % 360
    # Hold the ripple divider at zero until its output will rise on the oscillator edge at edge_s
    # The divider counts up from its reset, so its last stage rises on the
    # edge half its count after the release.
    stages = int(round(math.log2(OSCILLATOR_RATE * N / 2)))
    divider_release = edge_s - (2 ** (stages - 1) + 0.25) * period
    release = edge_s - half_period / 2
    low, high = 0.1, 3.0
    text = f"""
* oscillator and dividers fitted at this corner
* The ring's frequency follows the DAC current through the slow pole fitted to
* a DAC step, and the fast node through the tuning points of the chosen kv
* code. An XSPICE oscillator places each edge exactly, a ripple divider of
* toggle flops takes it down to twice fb's rate, and the counter's own output
* flop, wired to toggle, turns its edges into fb with its real loads. The
* oscillator reads its control only at its own edges, so it runs at twice the
* ring's frequency to follow the pump's nanosecond pulses.
.subckt oscillator_fit vdd vss islow vfast vmid fb
Vislow islow islow_sense {fit['islow_v']:.6g}
Rislow_sense islow_sense vss 1m
Bcurrent current vss V = -i(Vislow) * 1e6
Rslow current slow 1k
Cslow slow vss {fit['tau'] / 1e3:.6g}
Cfast_gate vfast vss 30f
Bfrequency frequency vss V = ({fit['f0']:.9g} + {fit['per_amp'] * 1e-6:.9g} * (v(slow) - {fit['i0'] * 1e6:.9g}) + pwl(v(vfast) - v(vmid) - {fit['dv0']:.6g}, {table})) * 1e-9
Rfrequency frequency vss 1meg
Aring frequency divide0 ring_model
.model ring_model d_osc cntl_array=[{low} {high}] freq_array=[{low * OSCILLATOR_RATE * 1e9:.9g} {high * OSCILLATOR_RATE * 1e9:.9g}] duty_cycle=0.5 init_phase={phase:.9f} rise_delay=1e-12 fall_delay=1e-12
Atoggle toggle_d toggle_model
.model toggle_model d_pullup
Aquiet quiet_d quiet_model
.model quiet_model d_pulldown
Vdivider_reset divider_reset vss PULSE({vdd} 0 {divider_release:.6g} 1p 1p 1 2)
Adivider_reset [divider_reset] [divider_reset_d] divider_reset_bridge
.model divider_reset_bridge adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12
"""
    for stage in range(stages):
        text += f"Adivide{stage + 1} toggle_d divide{stage} quiet_d divider_reset_d divide{stage + 1} divide{stage + 1}_b divider\n"
    text += ".model divider d_tff clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0\n"
    text += f"""Aclock_bridge [divide{stages}] [clock] clock_bridge
.model clock_bridge dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
Vreset reset_b vss PULSE(0 {vdd} {release:.6g} 50p 50p 1 2)
Xfb clock fb_b reset_b vss vss vdd vdd fb sky130_fd_sc_hd__dfrtp_4
Xtoggle fb vss vss vdd vdd fb_b sky130_fd_sc_hd__inv_1
Cw_fb_b fb_b vss 1f
.ends
"""
    return text


def static_controls(values, vdd):
    lines = ["* control levels, each driven by a kit inverter from its complement"]
    for name in CONTROLS:
        lines += [f"Vc_{name} c_{name} 0 {vdd * (1 - values[name])}",
                  f"Xout_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1", f"Cw_{name} {name} 0 10f"]
    return "\n".join(lines) + "\n"


def settling_deck(env, vvp, fit, delay_ns, stop_ns, edge_s):
    """Settling deck, with the controller in Icarus, or with static controls and the pump off when vvp is None."""
    vdd = env["vdd"]
    values = levels(fit["band"], fit["code"], fit["kv"])
    body = f"""* recoda settling run with the oscillator and dividers fitted at this corner
.include {env['header']}
.include {env['netlist']}
.include {env['bench_cells']}
.include {ROOT / 'benches' / 'include' / 'refdrive.sp'}
{oscillator_model(fit, vdd, edge_s)}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* loop blocks on transistors
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xpfd vdd 0 ref fb force_up force_dn up upb dn dnb pfd
Xpump vdd 0 i_pump pump_enable up upb dn dnb vfast pump
Xfilter vfast vmid 0 filter
Xsampler vdd 0 ref fb early sampler
Xwindow vdd 0 i_window ref fb flag window
Xdac vdd 0 i_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 islow dac
Xoscillator vdd 0 islow vfast vmid fb oscillator_fit
Cw_ref ref 0 15f
Cw_fb fb 0 20f
Cw_vfast vfast 0 10f
Cw_vmid vmid 0 10f
Cw_vref vref 0 10f
Cw_islow islow 0 10f
Cw_up up 0 3f
Cw_upb upb 0 3f
Cw_dn dn 0 3f
Cw_dnb dnb 0 3f
Cw_i_ring i_ring 0 10f
Cw_i_dac i_dac 0 10f
Cw_i_pump i_pump 0 10f
Cw_i_mid i_mid 0 10f
Cw_i_window i_window 0 10f

"""
    if vvp is None:
        values["counter_reset"] = 0
        body += static_controls(values, vdd) + reference_source(vdd, delay_ns)
    else:
        body += controller_cells(input_wires=False) + reference_source(vdd, delay_ns) + controller_bridge(vvp, vdd, values)
        body += initial_levels(values, vdd)
    body += ".options method=trap\n"
    body += f".save {' '.join(SETTLING_VECTORS)}\n"
    body += f".tran 5p {stop_ns}n 0 400p\n.end\n"
    return body


def wait_for_mark(path):
    def poll():
        return path.exists() and re.search(r"^(done|fell|cap) ", path.read_text(), re.MULTILINE) is not None
    return poll


# Settling run: transistor loop around the fitted oscillator and dividers
def settling_run(spice, env, fit, step_ps=STEP_PS, code_offset=0):
    work = env["dir"]
    vdd = env["vdd"]
    fit = dict(fit, code=int(min(max(fit["code"] + code_offset, 0), CODES - 1)))
    log(f"settling run: band {fit['band']}, kv {fit['kv']}, DAC preset {fit['code']}, {step_ps:.0f} ps step")

    # Measure the reference driver and the output flop with the pump held
    # The first reference edge must come within the first feedback period, or an
    # earlier feedback edge would pump the fast node down alone. The flop is
    # held in reset until half a clock period before its first edge.
    source_delay = 8.5
    probe_edge = 8.5e-9
    body = settling_deck(env, None, fit, source_delay, source_delay + 30, probe_edge)
    deck = work / "driver.sp"
    deck.write_text(body)
    spice.load(deck, "driver")
    spice.run_until((source_delay + 20) * 1e-9, "driver")
    data = spice.write("driver.txt", ["v(ref)", "v(fb)"])
    ref_edges = measure.crossings(*data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(*data["v(fb)"], vdd / 2)
    if ref_edges.size == 0 or fb_edges.size == 0:
        raise SystemExit("lock: no reference or feedback edge in the driver run")
    driver_delay = ref_edges[0] - source_delay * 1e-9
    flop_delay = fb_edges[0] - probe_edge
    first_ref = source_delay * 1e-9 + driver_delay
    first_fb = first_ref + step_ps * 1e-12
    log(f"settling run: reference driver {driver_delay * 1e12:.0f} ps, output flop {flop_delay * 1e12:.0f} ps, "
        f"first feedback edge at {first_fb * 1e9:.3f} ns")

    # Run until lock has been held, has fallen, or the cap
    # Enable the pump 2 ns ahead of the first reference edge, so that the step's first cycle is corrected
    vvp = build_controller(work, "settling", fit["band"], fit["code"], fit["kv"], ACQUIRE, START_GEAR,
                           pump_ns=source_delay - 2.0)
    stop_ns = source_delay + (CYCLE_CAP + 2) * T_REF * 1e9
    body = settling_deck(env, vvp, fit, source_delay, stop_ns, first_fb - flop_delay)
    deck = work / "settling.sp"
    deck.write_text(body)
    controller_log = work / "controller.log"
    if controller_log.exists():
        controller_log.unlink()
    started = cpu_seconds()
    spice.load(deck, "settling")
    spice.run_until(stop_ns * 1e-9, "settling", poll=wait_for_mark(controller_log))
    data = spice.write("settling.txt", SETTLING_VECTORS)
    cpu = cpu_seconds() - started
    (work / "settling_controller.log").write_text(controller_log.read_text())
    cycles, mark = measure.read_cycle_log(work / "settling_controller.log")
    log(f"settling run: {len(cycles)} reference cycles, ended by {mark[0] if mark else 'nothing'}")
    log(f"settling run: {cpu:.0f} CPU seconds in ngspice and Icarus")
    if mark is None:
        raise SystemExit("lock: the settling run stopped before the controller's mark")
    if any(record["band"] != fit["band"] or record["kv"] != fit["kv"] for record in cycles):
        raise SystemExit("lock: the controller left the fitted band or kv code, which the settling run cannot follow")

    # Pair every live reference cycle with its offset
    ref_edges = measure.crossings(*data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(*data["v(fb)"], vdd / 2)
    cycle_edges = cycle_reference_edges(cycles, ref_edges)
    paired, offsets = measure.phase_pairs(ref_edges, fb_edges)
    by_edge = dict(zip(np.round(paired * 1e15).astype(np.int64), offsets))
    trajectory = [by_edge.get(int(round(edge * 1e15))) for edge in cycle_edges]
    # Give the model the step as it landed, since the first feedback edge can stray by tens of ps
    if trajectory[0] is None or abs(trajectory[0] * 1e12 - step_ps) > STEP_TOLERANCE * step_ps:
        raise SystemExit(f"lock: the first offset is {trajectory[0]} s, not the {step_ps:.0f} ps step")
    print(f"step_measured_ps = {trajectory[0] * 1e12:.1f}")

    # Judge lock and measure over the 100 cycles after it was asserted
    start, end, fell = measure.hold_span([record["lock"] for record in cycles], HOLD_CYCLES)
    codes = [record["dac"] for record in cycles]
    print(f"settle_cycles = {len(cycles)}")
    # Hand the model the trajectory up to the first cycle without a feedback edge near it
    usable = trajectory[:trajectory.index(None)] if None in trajectory else trajectory
    result = {"band": fit["band"], "code": fit["code"], "kv": fit["kv"], "n": N, "gear": START_GEAR,
              "step_ps": trajectory[0] * 1e12, "offsets_ps": [offset * 1e12 for offset in usable]}
    if start is None or end is None or fell:
        why = "lock fell" if fell else "lock was never asserted" if start is None else "the run ended first"
        log(f"settling run: {why} after {len(cycles)} cycles, so no loop figure is given")
        return None, result
    window = trajectory[start + 1:end]
    if any(offset is None for offset in window):
        raise SystemExit("lock: a reference edge of the measuring window has no feedback edge near it")
    figures = measure.lock_figures(window, last=HOLD_CYCLES)
    t_fast, v_fast = data["v(vfast)"]
    inside = (t_fast >= cycle_edges[start + 1]) & (t_fast <= cycle_edges[end - 1] + T_REF)
    window_codes = codes[start + 1:end]
    settled_code = float(np.mean(window_codes))
    figures["locked_preset"] = int(round(settled_code * 256))
    result["lock_code"] = settled_code
    _, v_mid = data["v(vmid)"]
    figures["fast_offset_v"] = window_mean(t_fast, v_fast - v_mid, cycle_edges[start + 1], cycle_edges[end - 1])
    print(f"settled_code = {settled_code:.3f}")
    print(f"settled_fast_offset_mv = {figures['fast_offset_v'] * 1e3:.3f}")
    log(f"settling run: lock asserted at cycle {start + 1}, held for {HOLD_CYCLES} more")
    print(f"lock_cycle = {start + 1}")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"mean_offset_ps = {figures['mean_offset_ps']:.2f}")
    print(f"dac_movement_codes = {max(window_codes) - min(window_codes)}")
    print(f"vfast_min_v = {v_fast[inside].min():.4f}")
    print(f"vfast_max_v = {v_fast[inside].max():.4f}")
    return figures, result


def cycle_reference_edges(cycles, ref_edges):
    """The rising reference edge of each logged cycle, which the log stamps half a cycle later."""
    result = []
    for record in cycles:
        stamp = record["time_ps"] * 1e-12
        before = ref_edges[ref_edges < stamp]
        if before.size == 0 or stamp - before[-1] > 0.75 * T_REF:
            raise SystemExit(f"lock: no reference edge before cycle {record['cycle']}")
        result.append(before[-1])
    return np.array(result)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


# Check run: the whole loop on transistors, early then late, from a settled ring
def check_deck(env, name, vvp, band, code, kv, source_delay):
    vdd = env["vdd"]
    body = f"""* recoda transistor loop with the controller
.include {env['header']}
.include {env['netlist']}
.include {env['bench_cells']}
.include {ROOT / 'circuits' / 'pll.sp'}
.include {ROOT / 'benches' / 'include' / 'refdrive.sp'}

* supplies: the loop alone on vdd
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* loop with the serializer load
Xpll vdd 0 ref out fb early flag {' '.join(CONTROLS)} pll
Xload out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
Cw_out out 0 200f

""" + controller_cells(True, loop_wires()) + reference_source(vdd, source_delay) \
        + controller_bridge(vvp, vdd, levels(band, code, kv))
    body += initial_levels(levels(band, code, kv), vdd)
    body += ".ic v(xpll.xring.stage1)=0\n" + deck_options()
    body += f".save {' '.join(CHECK_VECTORS)} v(xpll.xring.pbias) v(xpll.xring.foot)\n.tran 5p 1u 0 20p\n.end\n"
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(body)
    return deck


def gain_per_code(fit, earlier, later):
    """Ring frequency a DAC code: the secant of two probes at different presets where it rises, else the fitted
    gain, which comes from a step that had not fully settled."""
    if earlier and later and earlier["preset"] != later["preset"]:
        measured = (later["f"] - earlier["f"]) / ((later["preset"] - earlier["preset"]) / 256)
        if measured > 0:
            return measured
    return fit["per_code"]


def probe_round(spice, env, fit, figures, trials, source_delay=2.0):
    """One probe of the transistor ring, pump held; returns the preset for the next round and its shift."""
    band, kv = fit["band"], fit["kv"]
    preset = trials[-1]["next"] if trials else figures["locked_preset"]
    code = int(round(preset / 256))
    name = f"probe{len(trials) + 1}"
    vvp = build_controller(env["dir"], name, band, code, kv, TRACK, FINEST_GEAR, live_ns=1e6,
                           cap=LIVE_CYCLES + 2 * CHECK_CYCLES + 4, preset=preset, hold=True)
    deck = check_deck(env, name, vvp, band, code, kv, source_delay)
    spice.load(deck, name)
    check_start(spice, name, "xpll.xring")

    # Measure the ring from the operating point of the code
    stop = PROBE_NS * 1e-9
    spice.run_until(stop, name)
    data = spice.write(f"{name}.txt", ["v(xpll.clk)", "v(xpll.vfast)", "v(xpll.vmid)", "v(xpll.islow)",
                                       f"v({SLOW_NODE})"])
    edges = measure.crossings(*data["v(xpll.clk)"], env["vdd"] / 2)
    start = stop - PROBE_WINDOW_NS * 1e-9
    frequency = window_frequency(edges, start, stop)
    t_fast, v_fast = data["v(xpll.vfast)"]
    _, v_mid = data["v(xpll.vmid)"]
    held = window_mean(t_fast, v_fast - v_mid, start, stop)
    node = window_mean(t_fast, data["v(xpll.islow)"][1], start, stop)
    slow_end = float(data[f"v({SLOW_NODE})"][1][-1])
    log(f"check probe {len(trials) + 1}: ring's slow node {(slow_end - node) * 1e3:+.3f} mV from the DAC node "
        f"at {PROBE_NS:.0f} ns")

    # Move the preset so that the ring, with the fast node back at its settled offset, runs at the target
    wanted = TARGET_HZ + fit["kv_hz_per_v"] * (held - figures.get("fast_offset_v", held))
    per_code = gain_per_code(fit, trials[-1] if trials else None, {"preset": preset, "f": frequency})
    shift = (wanted - frequency) / per_code
    log(f"check probe {len(trials) + 1}: code {preset / 256:.2f}, ring at {frequency / 1e6:.3f} MHz with the "
        f"fast node held at {held * 1e3:+.2f} mV, {wanted / 1e6:.3f} MHz wanted, "
        f"{per_code / 1e3:.1f} kHz a code, shift {shift:+.2f} codes")
    print(f"check_probe{len(trials) + 1}_error_ppm = {(frequency / wanted - 1) * 1e6:.1f}")
    following = int(min(max(round(preset + shift * 256), 0), (CODES - 1) * 256))
    return {"preset": preset, "f": frequency, "shift": shift, "next": following}


def next_reference_edge(spice, vdd, offset, name, live=True):
    """Time for the next reference edge, offset (fb minus ref) from the next feedback edge that leaves room.
    With live set, a feedback edge before that reference edge, which the live pump would meet, fails the run."""
    now = spice.now()
    data = spice.write("check.txt", ["v(fb)"])
    fb_edges = measure.crossings(*data["v(fb)"], vdd / 2)
    recent = fb_edges[-4:]
    if recent.size < 2:
        raise SystemExit(f"lock: {recent.size} feedback edges before the {name} check's reference edge")
    period = float(np.mean(np.diff(recent)))
    upcoming = recent[-1] + period * np.arange(1, 4)
    target_fb = upcoming[upcoming > now + 0.1 * T_REF][0]
    if live and upcoming[(upcoming > now) & (upcoming < target_fb)].size:
        raise SystemExit(f"lock: a feedback edge falls before the {name} check's first reference edge")
    return target_fb - offset


def check_run(spice, env, fit, figures, probes):
    """Check run; returns True when it stopped after settling to start again from a better preset."""
    band, kv = fit["band"], fit["kv"]
    rest_offset = figures["mean_offset_ps"] * 1e-12
    work = env["dir"]
    vdd = env["vdd"]
    source_delay = 2.0
    settle_stop = source_delay * 1e-9 + (math.ceil((SETTLE_NS - source_delay) / (T_REF * 1e9)) - 0.25) * T_REF
    started = cpu_seconds()
    preset = figures["check_preset"]
    code = int(round(preset / 256))
    log(f"check run: band {band}, kv {kv}, accumulator preset {preset / 256:.3f} codes, "
        f"{figures['locked_preset'] / 256:.3f} in the settling run")
    vvp = build_controller(work, "check", band, code, kv, TRACK, FINEST_GEAR, live_ns=settle_stop * 1e9 + 0.01,
                           cap=LIVE_CYCLES + 2 * CHECK_CYCLES + 4, preset=preset, hold=True)
    deck = check_deck(env, "check", vvp, band, code, kv, source_delay)
    spice.load(deck, "check")
    check_start(spice, "check", "xpll.xring")

    # Settle the ring with the pump held and the DAC dithering about the preset, stopping in a low half of the
    # reference, and measure the reference driver on the edges so far
    align_at = settle_stop - ALIGN_CYCLES * T_REF
    spice.run_until(align_at, "check")
    data = spice.write("check.txt", ["v(ref)"])
    ref_edges = measure.crossings(*data["v(ref)"], vdd / 2)
    driver_delay = float(np.median(ref_edges - (source_delay * 1e-9 + T_REF * np.round(
        (ref_edges - source_delay * 1e-9) / T_REF))))

    # Align the reference with the feedback at the settled offset while the pump is held
    # The phase detector then sees both edges together and is idle when the pump comes on. A reference left at
    # its free phase can leave an Up pulse standing that the live pump would carry into the fast node.
    align_ref = next_reference_edge(spice, vdd, rest_offset, "aligned", live=False)
    spice.command(reference_pulse(vdd, align_ref - driver_delay))
    spice.run_until(settle_stop, "check")
    data = spice.write("check.txt", CHECK_VECTORS)
    fb_edges = measure.crossings(*data["v(fb)"], vdd / 2)
    try:
        period = measure.edge_period(fb_edges, 5)
    except ValueError as error:
        raise SystemExit(f"lock: feedback period while the ring settled: {error}")
    free_drift = period - T_REF

    # Compare the held ring with the fitted oscillator at the settled code and the held fast node
    # The pump is held, so the fast node sits at its idle level rather than its
    # settled mean. The fitted gain takes that difference out, and what remains
    # is the transistor ring's departure from the target at the preset.
    t_fast, v_fast = data["v(xpll.vfast)"]
    _, v_mid = data["v(xpll.vmid)"]
    held = window_mean(t_fast, v_fast - v_mid, settle_stop - 5 * T_REF, settle_stop)
    free_error = T_REF / period - 1
    expected = fit["kv_hz_per_v"] * (held - figures.get("fast_offset_v", held)) / TARGET_HZ
    log(f"check run: ring settled {settle_stop * 1e9:.1f} ns with the pump held, feedback period "
        f"{period * 1e9:.5f} ns ({free_drift * 1e12:+.2f} ps a cycle), reference driver {driver_delay * 1e12:.0f} ps, "
        f"reference aligned from {align_ref * 1e9:.3f} ns")

    # Start again from a preset moved by the held ring's error, with the gain per code of the last two probes
    # The held fast node sits within about 0.1 mV of the settled mean, and at tt the check's drift with the
    # pump on came within 25 ppm of the held ring's error, closer than the fitted gain's correction for that
    # 0.1 mV, so the held ring's own error is what the preset takes out.
    retries = figures.get("check_retries", 0)
    if abs(free_error) * 1e6 > CHECK_RETRY_PPM and retries < CHECK_RETRIES:
        per_code = gain_per_code(fit, probes[-2] if len(probes) >= 2 else None, probes[-1] if probes else None)
        shift = -free_error * TARGET_HZ / per_code
        following = int(min(max(round(preset + shift * 256), 0), (CODES - 1) * 256))
        log(f"check run: the held ring's {free_error * 1e6:+.1f} ppm is over {CHECK_RETRY_PPM:.0f} ppm, so the run "
            f"starts again {shift:+.2f} codes away ({per_code / 1e3:.1f} kHz a code)")
        print(f"check_retry{retries + 1}_error_ppm = {free_error * 1e6:.1f}")
        figures["check_retries"] = retries + 1
        figures["check_preset"] = following
        return True
    print(f"check_free_drift_ps = {free_drift * 1e12:.3f}")
    print(f"check_held_fast_offset_mv = {held * 1e3:.3f}")
    t_node, v_node = data["v(xpll.islow)"]
    node = window_mean(t_node, v_node, settle_stop - 5 * T_REF, settle_stop)
    print(f"check_slow_node_mv = {(data[f'v({SLOW_NODE})'][1][-1] - node) * 1e3:.3f}")
    print(f"check_free_error_ppm = {free_error * 1e6:.1f}")
    print(f"check_fit_error_ppm = {(free_error - expected) * 1e6:.1f}")

    # Run with the pump on at the settled offset, stopping in a low half of the aligned reference
    # These cycles carry whatever the pump's turn-on leaves, which the loop meets once at start-up and not in
    # lock, so they are not judged.
    live_stop = align_ref + (math.ceil((settle_stop - align_ref) / T_REF) + LIVE_CYCLES - 0.25) * T_REF
    spice.run_until(live_stop, "check")
    log(f"check run: pump on at {settle_stop * 1e9:.3f} ns, {LIVE_CYCLES} cycles at the settled offset until "
        f"{live_stop * 1e9:.3f} ns")

    # Run ten cycles from each offset, early first
    phases = []
    for name, offset in (("early", -CHECK_STEP_PS * 1e-12), ("late", CHECK_STEP_PS * 1e-12)):
        target_ref = next_reference_edge(spice, vdd, offset, name)
        target_fb = target_ref + offset
        spice.command(reference_pulse(vdd, target_ref - driver_delay))
        stop = target_ref + (CHECK_CYCLES - 0.25) * T_REF
        spice.run_until(stop, "check")
        phases.append((name, target_ref, stop))
        log(f"check run: {name} start, reference edge at {target_ref * 1e9:.3f} ns for a feedback edge at "
            f"{target_fb * 1e9:.3f} ns")
    data = spice.write("check.txt", CHECK_VECTORS)
    cpu = cpu_seconds() - started
    log(f"check run: {cpu:.0f} CPU seconds in ngspice and Icarus")

    # Count ring cycles in every whole feedback period after the first
    ref_edges = measure.crossings(*data["v(ref)"], vdd / 2)
    fb_edges = measure.crossings(*data["v(fb)"], vdd / 2)
    clk_edges = measure.crossings(*data["v(xpll.clk)"], vdd / 2)
    counts = measure.ring_counts(clk_edges, fb_edges[1:])
    log(f"check run: ring cycles per feedback period {counts}")
    print(f"count_periods = {len(counts)}")
    print(f"count_errors = {sum(1 for count in counts if count != N)}")

    # Judge the sign of every decision and fast-node push
    t_fast, v_fast = data["v(xpll.vfast)"]
    t_early, v_early = data["v(early)"]
    paired, offsets = measure.phase_pairs(ref_edges, fb_edges)
    runs = []
    wrong_total, judged_total = 0, 0
    for name, begin, stop in phases:
        inside = (paired >= begin - T_REF / 4) & (paired < stop)
        edges, run = paired[inside], offsets[inside]
        if edges.size != CHECK_CYCLES:
            raise SystemExit(f"lock: {edges.size} paired cycles in the {name} check run, expected {CHECK_CYCLES}")
        early = measure.decisions(t_early, v_early, edges + T_REF / 2, vdd)
        # The push is read once the cycle's pump pulses have ended: the phase detector's delay and its reset
        # pulse of up to 280 ps keep both pulses on for about 0.4 ns after the later edge, and a reading inside
        # them showed +1 mV at zero offset at tt, where readings from 0.5 to 1.5 ns after the edge agree in sign.
        before = np.interp(np.minimum(edges, edges + run) - 0.2e-9, t_fast, v_fast)
        after = np.interp(np.maximum(edges, edges + run) + PUSH_READ_NS * 1e-9, t_fast, v_fast)
        wrong, judged = measure.wrong_sign_cycles(run, early, after - before)
        wrong_total += wrong
        judged_total += judged
        for offset, decision, push in zip(run, early, after - before):
            log(f"check run: {name} offset {offset * 1e12:7.1f} ps, decision "
                f"{'-' if decision is None else 'early' if decision else 'late'}, fast node {push * 1e3:+6.2f} mV")
        runs.append(run)
    if judged_total == 0:
        raise SystemExit("lock: no cycle of the check run had an offset large enough to judge its sign")
    print(f"judged_cycles = {judged_total}")
    print(f"wrong_sign_cycles = {wrong_total}")

    # Fit the drift against the proportional path's pull toward the settled offset
    drift, pull = measure.offset_drift(runs, rest=rest_offset)
    print(f"offset_drift_ps = {abs(drift) * 1e12:.3f}")
    print(f"check_pull = {pull:.3f}")

    # Average the supply power over the live cycles
    t_vdd, v_vdd = data["v(vdd)"]
    _, i_vdd = data["i(vdd)"]
    power = measure.average_power(t_vdd, v_vdd, i_vdd, phases[0][1], phases[-1][2])
    print(f"power_mw = {power * 1e3:.3f}")
    return False


def stage(name, env, tables, step_ps=STEP_PS, code_offset=0):
    """Run one stage in this process: ngspice and Icarus load once a process."""
    work = env["dir"]
    env["bench_cells"] = bench_cells(env)
    spice = Spice(work)
    state_path = work / "lock_state.json"
    state = json.loads(state_path.read_text()) if state_path.exists() else {}
    if name == "fit":
        state["fit"] = ring_fit(spice, env, tables)
    elif name == "settling":
        figures, result = settling_run(spice, env, state["fit"], step_ps, code_offset)
        state["figures"] = figures
        state["result"] = result
    elif name == "probe":
        trials = state.setdefault("probes", [])
        trials.append(probe_round(spice, env, state["fit"], state["figures"], trials))
        state["figures"]["check_preset"] = trials[-1]["next"]
    elif name == "check":
        state["retry"] = check_run(spice, env, state["fit"], state["figures"], state.get("probes", []))
    state_path.write_text(json.dumps(state, indent=1))


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def variables(env, work):
    return dict(os.environ, SIGNOFF_HEADER=str(env["header"]), SIGNOFF_NETLIST=str(env["netlist"]),
                SIGNOFF_DIR=str(work), SIGNOFF_VDD=str(env["vdd"]), SIGNOFF_CORNER=str(env["corner"]),
                SIGNOFF_TEMP=str(env["temperature"]))


def run_stages(env, tables, names, step_ps=STEP_PS, code_offset=0):
    """Run each named stage in its own process; returns the state they leave, or None once lock fell."""
    work = Path(env["dir"]) / "lock"
    state_path = work / "lock_state.json"
    state = {}
    for name in names:
        state = json.loads(state_path.read_text()) if state_path.exists() else {}
        # Skip a further probe once the last one landed close to the wanted frequency
        if name == "probe" and state.get("probes") and abs(state["probes"][-1]["shift"]) < PROBE_CLOSE_CODES:
            continue
        log(f"{name} run")
        sys.stdout.flush()
        started = child_cpu_seconds()
        command = [sys.executable, str(Path(__file__).resolve()), "--stage", name, "--tables", str(tables),
                   "--step-ps", str(step_ps), "--code-offset", str(code_offset)]
        result = subprocess.run(command, env=variables(env, work))
        if result.returncode == FALSE_START_EXIT:
            log(f"{name} run: taken again with gmin steps of {RETRY_GMIN_FACTOR}")
            result = subprocess.run(command + ["--gmin-factor", str(RETRY_GMIN_FACTOR)], env=variables(env, work))
        cpu = child_cpu_seconds() - started
        label = name
        if name == "probe":
            label = f"probe{len(state.get('probes', [])) + 1}"
        elif name == "check" and state.get("figures", {}).get("check_retries"):
            label = f"check{state['figures']['check_retries'] + 1}"
        print(f"{label}_run_cpu_s = {cpu:.1f}", flush=True)
        if result.returncode != 0:
            raise SystemExit(f"lock: the {name} run failed")
        state = json.loads(state_path.read_text())
        if name == "settling" and state["figures"] is None:
            return None
    return state


def run(env, tables, step_ps=STEP_PS, code_offset=0):
    """Fit and settling runs at the corner; returns the settling run's start and trajectory, or None."""
    work = Path(env["dir"]) / "lock"
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                     "set numdgt=10\nset ngbehavior=hsa\n")
    state_path = work / "lock_state.json"
    if state_path.exists():
        state_path.unlink()
    log(f"corner {env['corner']}, vdd {env['vdd']} V, run folder {work}")
    state = run_stages(env, tables, ["fit", "settling"], step_ps, code_offset)
    return None if state is None else state["result"]


def check(env, tables):
    """Probe and check runs on transistors, after run() has settled the loop."""
    state = run_stages(env, tables, ["probe"] * PROBE_ROUNDS + ["check"])
    while state.get("retry"):
        state = run_stages(env, tables, ["check"])


def main():
    parser = argparse.ArgumentParser(description="Recoda loop from a 500 ps phase step")
    parser.add_argument("--stage", choices=["fit", "settling", "probe", "check"], help="run one stage in this process")
    parser.add_argument("--tables", type=Path, required=True, help="characterization folder at this corner")
    parser.add_argument("--step-ps", type=float, default=STEP_PS, help="phase step of the settling run, fb late")
    parser.add_argument("--code-offset", type=int, default=0, help="DAC preset away from the fitted code")
    parser.add_argument("--gmin-factor", type=int, help="gmin step of the decks with the ring, after a false start")
    arguments = parser.parse_args()
    global gmin_factor
    gmin_factor = arguments.gmin_factor
    env = environment()
    if arguments.stage:
        stage(arguments.stage, env, arguments.tables.resolve(), arguments.step_ps, arguments.code_offset)
        return 0
    if run(env, arguments.tables.resolve(), arguments.step_ps, arguments.code_offset) is not None:
        check(env, arguments.tables.resolve())
    return 0


if __name__ == "__main__":
    sys.exit(main())
