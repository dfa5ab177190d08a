#!/usr/bin/env python3
# Recoda lock bench

import argparse
import ctypes
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import measure  # noqa: E402
import numpy as np  # noqa: E402

F_REF = 62.5e6
T_REF = 1.0 / F_REF
SWALLOW = 2
N = 14 + SWALLOW
STEP_PS = 500.0
START_GEAR = 2
FINEST_GEAR = 8
CYCLE_CAP = 800
CHECK_CYCLES = 10
CHECK_STEP_PS = 50.0
SIGN_THRESHOLD_PS = 10.0
RELEASE_NS = 6.0
TABLE_NS = 30.0
LAST = 20
SLOW_POLE_HZ = 3.0e6
ACQUIRE, TRACK = 1, 2

CONTROLS = (["bias_enable", "settle", "pump_enable", "ring_enable", "counter_reset", "s0", "s1", "s2"]
            + [f"band{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(10)])
LOOP_VECTORS = ["v(ref)", "v(fb)", "v(xpll.vfast)", "v(vdd)", "i(vdd)"]
CHECK_VECTORS = LOOP_VECTORS + ["v(xpll.clk)"]
SETTLING_VECTORS = ["v(ref)", "v(fb)", "v(vfast)"]


def log(message):
    print(f"lock: {message}", flush=True)


# Copy the kit cells that the bench itself uses and the block netlist lacks
BENCH_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2",
               "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__clkbuf_16"]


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
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"lock: missing environment {', '.join(missing)}")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def levels(band, code, settle, pump, counter_reset):
    values = {"bias_enable": 1, "settle": settle, "pump_enable": pump, "ring_enable": 1,
              "counter_reset": counter_reset}
    for bit in range(3):
        values[f"s{bit}"] = (SWALLOW >> bit) & 1
    for bit in range(5):
        values[f"band{bit}"] = (band >> bit) & 1
    for bit in range(10):
        values[f"d{bit}"] = (code >> bit) & 1
    return values


def deck_head(env, title):
    vdd = env["vdd"]
    return f"""* {title}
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

""" + controller_cells(input_wires=True)


def controller_cells(input_wires):
    inputs = ["ref", "fb", "early", "flag"]
    lines = ["* controller inputs, one cell input each"]
    lines += [f"Xin_{name} {name} 0 0 vbench vbench {name}_in sky130_fd_sc_hd__buf_1" for name in inputs]
    if input_wires:
        lines += [f"Cw_{name}_in {name}_in 0 10f" for name in inputs]
    lines += ["", "* controller outputs, each driven by a kit inverter from its complement"]
    for name in CONTROLS:
        lines += [f"Xout_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1", f"Cw_{name} {name} 0 10f"]
    return "\n".join(lines) + "\n"


def reference_source(vdd, delay_ns):
    high = T_REF / 2 - 100e-12
    return (f"\n* reference with real edges\n"
            f"Vref ref_source 0 PULSE(0 {vdd} {delay_ns}n 100p 100p {high} {T_REF})\n"
            f"Xref vbench 0 ref_source ref refdrive\n")


def initial_levels(values, vdd):
    return ".ic " + " ".join(f"v({name})={vdd * values[name]}" for name in CONTROLS) + "\n"


def controller_bridge(vvp, vdd):
    outputs = " ".join(f"c_{name}_d" for name in CONTROLS)
    analog = " ".join(f"c_{name}" for name in CONTROLS)
    return f"""
* controller in Icarus
Abridge_in [ref_in fb_in early_in flag_in] [ref_d fb_d early_d flag_d] to_logic
.model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
Acontroller [ref_d fb_d early_d flag_d] [{outputs}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]
Abridge_out [{outputs}] [{analog}] to_analog
.model to_analog dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p
"""


def run_batch(deck_path, cwd):
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=cwd, capture_output=True, text=True)
    (cwd / (deck_path.stem + ".log")).write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted", result.stdout + result.stderr,
                                            re.MULTILINE):
        raise SystemExit(f"lock: ngspice failed on {deck_path.name}, see {deck_path.stem}.log")


# Oscillator deck for the band curves at the loop's own fast node, with the idle pump enabled as in lock
def oscillator_deck(env):
    vdd = env["vdd"]
    names = ["bias_enable", "settle", "pump_enable", "ring_enable"] + [f"band{bit}" for bit in range(5)] \
        + [f"d{bit}" for bit in range(10)]
    body = f"""* recoda band curves at the loop's fast node
.include {env['header']}
.include {env['netlist']}
.include {env['bench_cells']}

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* oscillator with its bias, fast node and loads
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xpump vdd 0 i_pump pump_enable up upb dn dnb vfast pump
Xfilter vfast vmid 0 filter
Xring vdd 0 i_ring islow_ring vfast vmid band0 band1 band2 band3 band4 0 0 0 0 ring_enable clk ring
Vislow islow_ring islow 0
Xdac vdd 0 i_dac 0 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 islow dac
Xprescaler vdd 0 clk 0 pclk prescaler
Xbuffer vdd 0 clk out buffer
Xload out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
Cw_out out 0 200f
Cw_clk clk 0 15f
Cw_vfast vfast 0 10f
Cw_pclk pclk 0 5f

* control levels, each driven by a kit inverter from its complement
"""
    values = levels(16, 512, 0, 1, 1)
    for name in names:
        body += (f"Vc_{name} c_{name} 0 {vdd * (1 - values[name])}\n"
                 f"Xout_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n")
    for name in ("up", "dn"):
        body += (f"Vc_{name} c_{name} 0 {vdd}\n"
                 f"Xout_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n"
                 f"Xout_{name}b {name} 0 0 vbench vbench {name}b sky130_fd_sc_hd__inv_1\n")
    body += ".options method=trap\n.end\n"
    deck = env["dir"] / "oscillator.sp"
    deck.write_text(body)
    return deck, names


def oscillator_point(spice, env, names, band, code, run, pump=None):
    vdd = env["vdd"]
    values = levels(band, code, 0, 1, 1)
    for name in names:
        spice.command(f"alter Vc_{name} dc={vdd * (1 - values[name])}")
    spice.command(f"alter Vc_up dc={0 if pump == 'up' else vdd}")
    spice.command(f"alter Vc_dn dc={0 if pump == 'dn' else vdd}")
    spice.command(f"tran 5p {TABLE_NS}n 0 20p")
    spice.command(f"wrdata {run}.txt v(clk) i(Vislow) v(vfast) v(islow)")
    spice.command("destroy all")
    spice.check(run)
    data = measure.read_wrdata(env["dir"] / f"{run}.txt", ["clk", "islow", "vfast", "node"])
    t, v = data["clk"]
    edges = measure.crossings(t, v, vdd / 2)
    frequency = measure.frequency(t, v, vdd / 2, skip=len(edges) // 2)
    late = t >= t[-1] / 2
    current = float(np.mean(data["islow"][1][late]))
    fast = float(np.mean(data["vfast"][1][late]))
    node = float(np.mean(data["node"][1][late]))
    log(f"band {band:2d} code {code:4d}{' pump ' + pump if pump else ''}: {frequency / 1e6:8.2f} MHz, "
        f"islow {current * 1e6:6.2f} uA, vfast {fast:.4f} V")
    return frequency, current, fast, node


def oscillator_frequency(spice, env, names, band, code, run):
    return oscillator_point(spice, env, names, band, code, run)[0]


# Pick the band whose mid code lies nearest the target, then fit the code
def band_and_code(spice, env):
    deck, names = oscillator_deck(env)
    spice.command(f"source {deck}")
    spice.check("oscillator")
    target = N * F_REF
    low, high = 0, 31
    measured = {}
    while high - low > 1:
        middle = (low + high) // 2
        measured[middle] = oscillator_frequency(spice, env, names, middle, 512, f"band_{middle}")
        if measured[middle] > target:
            high = middle
        else:
            low = middle
    for band in (low, high):
        if band not in measured:
            measured[band] = oscillator_frequency(spice, env, names, band, 512, f"band_{band}")
    band = min((low, high), key=lambda b: abs(measured[b] - target))
    codes = (256, 768)
    points = [oscillator_frequency(spice, env, names, band, code, f"code_{code}") for code in codes]
    slope = (points[1] - points[0]) / (codes[1] - codes[0])
    if slope <= 0:
        raise SystemExit(f"lock: frequency does not rise with the DAC code at band {band}: {points}")
    code = round(codes[0] + (target - points[0]) / slope)

    # Correct the code once for the DAC's bow between the two points
    guess = min(max(code, 0), 1023)
    near = oscillator_frequency(spice, env, names, band, guess, f"code_{guess}")
    code = min(max(round(guess + (target - near) / slope), 0), 1023)

    # Fit the oscillator at this band for the settling run
    fit = {"band": band, "code": code}
    f_low, i_low, _, _ = oscillator_point(spice, env, names, band, max(code - 64, 0), "fit_low")
    f_high, i_high, _, _ = oscillator_point(spice, env, names, band, min(code + 64, 1023), "fit_high")
    f_dn, _, v_dn, _ = oscillator_point(spice, env, names, band, code, "fit_dn", pump="dn")
    f_up, _, v_up, _ = oscillator_point(spice, env, names, band, code, "fit_up", pump="up")
    f_mid, i_mid, v_mid, node = oscillator_point(spice, env, names, band, code, "fit_mid")
    if not (i_high > i_low and f_high > f_low and v_up > v_mid > v_dn):
        raise SystemExit("lock: the oscillator fit points are not monotonic")
    fit["f0"] = f_mid
    fit["i0"] = i_mid
    fit["islow_v"] = node
    fit["v0"] = v_mid
    fit["k_current"] = (f_high - f_low) / (i_high - i_low)

    # Fit f(vfast) as a parabola through the three points
    gain_up = (f_up - f_mid) / (v_up - v_mid)
    gain_dn = (f_mid - f_dn) / (v_mid - v_dn)
    fit["k_fast2"] = (gain_up - gain_dn) / (v_up - v_dn)
    fit["k_fast"] = gain_up - fit["k_fast2"] * (v_up - v_mid)
    log(f"oscillator fit: {f_mid / 1e6:.2f} MHz at code {code}, {fit['k_current'] * 1e-6 * 1e-6:.3f} MHz/uA, "
        f"Kv {fit['k_fast'] / 1e6:.0f} MHz/V at {v_mid:.3f} V, curvature {fit['k_fast2'] / 1e6:.0f} MHz/V^2")
    return band, code, fit


def build_controller(work, name, band, code, start=ACQUIRE, gear=START_GEAR, pump_hold=False, cap=None):
    vvp = work / f"{name}.vvp"
    sources = sorted(str(path) for path in (ROOT / "logic").glob("*.sv"))
    parameters = {"BAND": band, "CODE": code, "GEAR": gear, "SWALLOW": SWALLOW, "RELEASE_NS": RELEASE_NS,
                  "CYCLE_CAP": cap or CYCLE_CAP, "PUMP_HOLD": int(pump_hold), "START": start}
    command = (["iverilog", "-g2012", "-s", "lock_top", "-o", str(vvp)]
               + [f"-Plock_top.{key}={value}" for key, value in parameters.items()]
               + [str(ROOT / "benches" / "lock_top.sv")] + sources)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"lock: iverilog failed\n{result.stdout}{result.stderr}")
    return vvp.name


def loop_deck(env, vvp, band, code, delay_ns, stop_ns, name, vectors=LOOP_VECTORS):
    vdd = env["vdd"]
    body = deck_head(env, "recoda transistor loop with the controller") + reference_source(vdd, delay_ns)
    body += controller_bridge(vvp, vdd)
    body += initial_levels(levels(band, code, 1, 0, 1), vdd)
    body += ".options method=trap\n"
    body += f".save {' '.join(vectors)}\n"
    body += f".tran 5p {stop_ns}n 0 20p\n"
    body += ".end\n"
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(body)
    return deck


# Find the first feedback edge and the reference driver's delay with the pump held off
def first_feedback_edge(env, band, code, start, gear):
    work = env["dir"]
    vvp = build_controller(work, "first_edge", band, code, start=start, gear=gear, pump_hold=True)
    source_delay = 3.0
    deck = loop_deck(env, vvp, band, code, source_delay, RELEASE_NS + 40, "first_edge")
    text = deck.read_text().replace(".end\n", ".control\nset num_threads=1\nrun\n"
                                    "wrdata first_edge.txt v(fb) v(ref)\nquit\n.endc\n.end\n")
    deck.write_text(text)
    run_batch(deck, work)
    data = measure.read_wrdata(work / "first_edge.txt", ["fb", "ref"])
    fb_edges = measure.crossings(*data["fb"], env["vdd"] / 2)
    ref_edges = measure.crossings(*data["ref"], env["vdd"] / 2)
    if len(fb_edges) == 0 or len(ref_edges) == 0:
        raise SystemExit("lock: no feedback or reference edge in the first-edge run")
    driver_delay = ref_edges[0] - source_delay * 1e-9
    return fb_edges[0], driver_delay


class Spice:
    """ngspice as a library, so that the run can halt when the controller says it is done."""

    def __init__(self, work):
        self.lib = ctypes.CDLL("libngspice.so")
        self.lines = []
        self.running = False
        self.started = False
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
        self.exited = False

    def _print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _exit(self, code, unload, quitting, ident, user):
        self.exited = True
        return 0

    def _background(self, stopped, ident, user):
        self.running = not stopped
        self.started = self.started or self.running
        return 0

    def finished(self):
        return self.exited or (self.started and not self.running)

    def command(self, text):
        if self.lib.ngSpice_Command(text.encode()) != 0:
            raise SystemExit(f"lock: ngspice refused '{text}'")

    def errors(self):
        return [line for line in self.lines if re.search(r"stderr Error|aborted", line)]

    def check(self, name):
        log_path = self.work / f"{name}.log"
        log_path.write_text("\n".join(self.lines))
        if self.errors() or self.exited:
            raise SystemExit(f"lock: ngspice failed in {name}, see {log_path.name}")
        self.lines.clear()


def run_halting(spice, env, deck, name, vectors):
    work = env["dir"]
    controller_log = work / "controller.log"
    if controller_log.exists():
        controller_log.unlink()
    spice.started = False
    spice.command(f"source {deck}")
    spice.command("bg_run")

    # Halt once the controller log says done or capped
    while True:
        time.sleep(0.2)
        text = controller_log.read_text() if controller_log.exists() else ""
        if re.search(r"^(done|cap) ", text, re.MULTILINE):
            spice.command("bg_halt")
            break
        if spice.finished():
            break
    while spice.running:
        time.sleep(0.1)
    spice.command(f"wrdata {name}.txt {' '.join(vectors)}")
    (work / f"{name}.log").write_text("\n".join(spice.lines))
    spice.lines.clear()
    text = controller_log.read_text() if controller_log.exists() else ""
    (work / f"{name}_controller.log").write_text(text)
    if spice.errors() or not re.search(r"^(done|cap) ", text, re.MULTILINE):
        raise SystemExit(f"lock: the {name} run stopped before the controller's mark, see {name}.log")
    return text


# Oscillator and dividers fitted at this corner, for the settling run
def oscillator_model(fit, vdd):
    return f"""
* oscillator and dividers fitted at this corner
* The ring's current-to-frequency law, its fast-node gain and its slow pole are
* fitted to the transistor ring at this corner. The divided phase runs as a
* quadrature pair at the reference rate, so the step size is set by the loop's
* own edges rather than by the 1 GHz ring.
.subckt oscillator_fit vdd vss islow vfast fb
Vislow islow islow_sense {fit['islow_v']}
Rislow_sense islow_sense vss 1m
Bcurrent current vss V = -i(Vislow) * 1e6
Rslow current slow 1k
Cslow slow vss {1 / (2 * math.pi * 1e3 * SLOW_POLE_HZ)}
Cfast_gate vfast vss 30f
Bfrequency frequency vss V = ({fit['f0']} + {fit['k_current'] * 1e-6} * (v(slow) - {fit['i0'] * 1e6}) + {fit['k_fast']} * (v(vfast) - {fit['v0']}) + {fit['k_fast2']} * (v(vfast) - {fit['v0']}) * (v(vfast) - {fit['v0']})) * 1e-9
Bx vss x I = 1e-12 * (-2 * pi * v(frequency) * 1e9 / {N} * v(y) + 1e8 * v(x) * (1 - v(x) * v(x) - v(y) * v(y)))
Cx x vss 1p
By vss y I = 1e-12 * (2 * pi * v(frequency) * 1e9 / {N} * v(x) + 1e8 * v(y) * (1 - v(x) * v(x) - v(y) * v(y)))
Cy y vss 1p
Bfb fb_ideal vss V = {vdd / 2} * (1 - tanh(60 * v(y)))
Rfb fb_ideal fb 500
.ends
"""


def settling_deck(env, vvp, fit, delay_ns, stop_ns, first_fb):
    vdd = env["vdd"]
    band, code = fit["band"], fit["code"]

    # Start the divided phase so that its first rising edge falls at first_fb
    omega = 2 * math.pi * fit["f0"] / N
    theta = math.pi - omega * first_fb
    body = f"""* recoda settling run with the oscillator and dividers fitted at this corner
.include {env['header']}
.include {env['netlist']}
.include {env['bench_cells']}
.include {ROOT / 'benches' / 'include' / 'refdrive.sp'}
{oscillator_model(fit, vdd)}
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* loop blocks on transistors
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xpfd vdd 0 ref fb 0 0 up upb dn dnb pfd
Xpump vdd 0 i_pump pump_enable up upb dn dnb vfast pump
Xfilter vfast vmid 0 filter
Xsampler vdd 0 ref fb early sampler
Xwindow vdd 0 i_window ref fb flag window
Xdac vdd 0 i_dac 0 0 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 islow dac
Xoscillator vdd 0 islow vfast fb oscillator_fit
Cw_ref ref 0 15f
Cw_fb fb 0 20f
Cw_vfast vfast 0 10f
Cw_vmid vmid 0 10f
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

""" + controller_cells(input_wires=False)
    body += reference_source(vdd, delay_ns) + controller_bridge(vvp, vdd)
    body += initial_levels(levels(band, code, 1, 0, 1), vdd)
    body += f".ic v(xoscillator.x)={math.cos(theta)} v(xoscillator.y)={math.sin(theta)}\n"
    body += ".options method=trap\n"
    body += f".save {' '.join(SETTLING_VECTORS)} v(xoscillator.frequency)\n"
    body += f".tran 5p {stop_ns}n 0 100p\n.end\n"
    deck = env["dir"] / "settling.sp"
    deck.write_text(body)
    return deck


def parse_controller_log(text):
    cycles = []
    done = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "cycle":
            record = {fields[i]: int(fields[i + 1]) for i in range(0, len(fields) - 1, 2)}
            cycles.append(record)
        elif fields[0] == "done":
            done = int(fields[4]) * 1e-12
        elif fields[0] != "cap":
            raise SystemExit(f"lock: unreadable controller log line '{line}'")
    return cycles, done


def edges(data, name, vdd):
    return measure.crossings(*data[name], vdd / 2)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_SELF).ru_utime


def timed_run(spice, env, deck, name, vectors):
    started = cpu_seconds()
    text = run_halting(spice, env, deck, name, vectors)
    cpu = cpu_seconds() - started
    cycles, done = parse_controller_log(text)
    log(f"{name} run: {len(cycles)} reference cycles, {cpu:.0f} s CPU")
    print(f"{name}_cpu_s = {cpu:.1f}")
    return cycles, done


# Settling run: transistor loop around the fitted oscillator and dividers
def settling_run(spice, env, fit):
    work = env["dir"]
    vdd = env["vdd"]
    band, code = fit["band"], fit["code"]

    # Measure the reference driver's delay with the pump held off
    # The first reference edge must come within the first feedback period, or an
    # earlier feedback edge would pump the fast node down alone.
    source_delay = 4.0
    vvp = build_controller(work, "settling_hold", band, code, pump_hold=True, cap=2)
    deck = settling_deck(env, vvp, fit, source_delay, source_delay + 40, 1e-6)
    text = deck.read_text().replace(".end\n", ".control\nset num_threads=1\nrun\nwrdata driver.txt v(ref)\n"
                                    "quit\n.endc\n.end\n")
    (work / "driver.sp").write_text(text)
    run_batch(work / "driver.sp", work)
    ref_edges = measure.crossings(*measure.read_wrdata(work / "driver.txt", ["ref"])["ref"], vdd / 2)
    if len(ref_edges) == 0:
        raise SystemExit("lock: no reference edge in the driver run")
    driver_delay = ref_edges[0] - source_delay * 1e-9
    first_fb = ref_edges[0] + STEP_PS * 1e-12
    log(f"settling run: reference driver {driver_delay * 1e12:.0f} ps, first feedback edge at "
        f"{first_fb * 1e9:.3f} ns")

    # Run until settled or capped
    vvp = build_controller(work, "settling", band, code)
    stop_ns = source_delay + (CYCLE_CAP + 2) * T_REF * 1e9
    deck = settling_deck(env, vvp, fit, source_delay, stop_ns, first_fb)
    cycles, done = timed_run(spice, env, deck, "settling", SETTLING_VECTORS)
    if any(record["band"] != band for record in cycles):
        raise SystemExit("lock: the controller left the fitted band, which the settling run cannot follow")
    if done is None:
        log(f"not settled within {CYCLE_CAP} cycles, so no loop figure is given")
        return None

    # Measure the last 20 cycles
    data = measure.read_wrdata(work / "settling.txt", SETTLING_VECTORS)
    ref_edges = edges(data, "v(ref)", vdd)
    fb_edges = edges(data, "v(fb)", vdd)
    ref_edges = ref_edges[ref_edges <= done + 1e-12]
    window_start = ref_edges[-LAST] - 1e-12
    offsets = measure.phase_offsets(ref_edges[ref_edges >= window_start], fb_edges)
    figures = measure.lock_figures(offsets, last=LAST)
    t_fast, v_fast = data["v(vfast)"]
    inside = (t_fast >= window_start) & (t_fast <= done)
    codes = [record["code"] for record in cycles[-LAST:]]
    log(f"settling run: settled after {len(cycles)} cycles at {done * 1e6:.3f} us")
    print(f"lock_error_ps = {figures['lock_error_ps']:.2f}")
    print(f"phase_error_ps = {figures['phase_error_ps']:.2f}")
    print(f"mean_offset_ps = {figures['mean_offset_ps']:.2f}")
    print(f"dac_movement_codes = {max(codes) - min(codes)}")
    print(f"vfast_min_v = {v_fast[inside].min():.4f}")
    print(f"vfast_max_v = {v_fast[inside].max():.4f}")
    print(f"settle_cycles = {len(cycles)}")
    return cycles[-1]["code"]


# Check run: ten reference cycles on transistors alone, started in lock
def check_run(spice, env, band, code):
    work = env["dir"]
    vdd = env["vdd"]
    first_fb, driver_delay = first_feedback_edge(env, band, code, TRACK, FINEST_GEAR)
    delay_ns = (first_fb - CHECK_STEP_PS * 1e-12 - driver_delay) * 1e9
    log(f"check run: band {band}, code {code}, first feedback edge at {first_fb * 1e9:.3f} ns, "
        f"reference driver {driver_delay * 1e12:.0f} ps")
    vvp = build_controller(work, "check", band, code, start=TRACK, gear=FINEST_GEAR, cap=CHECK_CYCLES)
    stop_ns = delay_ns + (CHECK_CYCLES + 2) * T_REF * 1e9
    deck = loop_deck(env, vvp, band, code, delay_ns, stop_ns, "check", CHECK_VECTORS)
    cycles, _ = timed_run(spice, env, deck, "check", CHECK_VECTORS)

    # Count ring cycles in every whole feedback period
    data = measure.read_wrdata(work / "check.txt", CHECK_VECTORS)
    ref_edges = edges(data, "v(ref)", vdd)
    fb_edges = edges(data, "v(fb)", vdd)
    clk_edges = edges(data, "v(xpll.clk)", vdd)
    counts = [int(np.sum((clk_edges > fb_edges[k] - 50e-12) & (clk_edges <= fb_edges[k + 1] - 50e-12)))
              for k in range(len(fb_edges) - 1)]
    if len(counts) < CHECK_CYCLES - 2:
        raise SystemExit(f"lock: only {len(counts)} feedback periods in the check run")
    log(f"check run: ring cycles per feedback period {counts}")
    print(f"count_errors = {sum(1 for count in counts if count != N)}")

    # Compare each decision and each fast-node push with the sign of the offset
    offsets = measure.phase_offsets(ref_edges, fb_edges)
    t_fast, v_fast = data["v(xpll.vfast)"]
    paired = [edge for edge in ref_edges if np.min(np.abs(fb_edges - edge)) < T_REF / 2]
    decisions = {record["cycle"]: record["early"] for record in cycles}
    wrong = 0
    judged = 0
    for edge, offset in zip(paired, offsets):
        if abs(offset) * 1e12 < SIGN_THRESHOLD_PS:
            continue
        judged += 1
        before = np.interp(edge - 0.2e-9, t_fast, v_fast)
        after = np.interp(edge + abs(offset) + 0.3e-9, t_fast, v_fast)
        push_right = (after - before) * offset > 0
        cycle = int(np.argmin(np.abs(ref_edges - edge))) + 2
        decision_right = cycle not in decisions or decisions[cycle] == (1 if offset < 0 else 0)
        log(f"check run: offset {offset * 1e12:7.1f} ps, fast node {1e3 * (after - before):+6.1f} mV, "
            f"decision {decisions.get(cycle, '-')}")
        if not (push_right and decision_right):
            wrong += 1
    if judged == 0:
        raise SystemExit("lock: no cycle of the check run had an offset to judge the sign of its correction")
    print(f"wrong_sign_cycles = {wrong}")

    # Average the supply power over the check run
    t_vdd, v_vdd = data["v(vdd)"]
    _, i_vdd = data["i(vdd)"]
    power = measure.average_power(t_vdd, v_vdd, i_vdd, ref_edges[1], ref_edges[-1])
    print(f"power_mw = {power * 1e3:.3f}")


def main():
    parser = argparse.ArgumentParser(description="Recoda loop from a 500 ps phase step")
    parser.add_argument("--check", type=int, nargs=2, metavar=("BAND", "CODE"),
                        help="run only the ten-cycle transistor check from this band and code")
    arguments = parser.parse_args()
    env = environment()
    work = env["dir"]
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
                                     "set numdgt=10\nset ngbehavior=hsa\n")
    env["bench_cells"] = bench_cells(env)
    spice = Spice(work)
    spice.command("set num_threads=1")

    # Check alone, in its own process, because Icarus runs once per process
    if arguments.check:
        check_run(spice, env, *arguments.check)
        return 0
    log(f"corner {env['corner']}, vdd {env['vdd']} V, run folder {work}")

    # Pick the band and code for N = 16 and fit the oscillator there
    band, code, fit = band_and_code(spice, env)
    log(f"band {band}, code {code} for {N * F_REF / 1e6:.1f} MHz")

    # Settle on the fitted oscillator
    log("settling run: transistor loop with the oscillator and dividers fitted at this corner")
    locked_code = settling_run(spice, env, fit)
    if locked_code is None:
        return 0

    # Check ten cycles on transistors from the settled code
    log("check run: ten reference cycles on transistors alone, started in lock")
    sys.stdout.flush()
    result = subprocess.run([sys.executable, __file__, "--check", str(band), str(locked_code)])
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
