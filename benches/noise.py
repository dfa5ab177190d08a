#!/usr/bin/env python3
# Recoda jitter estimate

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
JITTER = ROOT / "build" / "model" / "recoda_jitter"

STAGES = ["stage1", "stage2", "stage3"]
GATE_LINES = ["pbias", "nbias"]
BAND_CODES = 32
INJECTION = 5e-6

KICKS = 12
KICK_CHARGE = 2e-15
KICK_WIDTH = 20e-12
KICK_START = 12e-9
PARK = (0.2e-9, 1.2e-9)
KICK_SPACING_CYCLES = 5.618
SETTLE_CYCLES = 2
STEPS_PER_CYCLE = 200
FREQUENCY_STEPS = 50
TIME_STEP = 5e-12
PROBE_NS = 10
PHASE_POINTS = 5
HARMONICS = 4

NOISE_SWEEP = "dec 2 3162.3 101meg"
WHITE_LOW_HZ = 10e6
WHITE_HIGH_HZ = 100e6

# Estimate the reference path, PFD and divider from kT/C edge noise
EDGE_STAGES = 24
EDGE_CAPACITANCE = 10e-15
EDGE_SLEW = 1.8 / 100e-12
BOLTZMANN = 1.380649e-23

LOOP_KEYS = ["n", "f_ref_hz", "kv_hz_per_v", "icp_a", "r_ohm", "c2_f", "bandwidth_hz", "dac_lsb_hz",
             "slow_pole_hz", "integral_gain", "decision_delay_cycles"]
CODE_KEYS = {"band": BAND_CODES - 1, "dac_code": 4095, "kv_code": 15}
BENCH_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__clkbuf_16"]


def log(message):
    print(f"noise: {message}", flush=True)


def fail(message):
    raise SystemExit(f"noise: {message}")


# Read the inputs

def read_loop(path):
    path = Path(path)
    if not path.is_file():
        fail(f"loop file {path} missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"(\w+)\s*=\s*(\S+)", line)
        if not match:
            fail(f"{path.name} line {number} is not key = value: {line!r}")
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            fail(f"{path.name} line {number}: {match[2]!r} is not a number")
    missing = [key for key in LOOP_KEYS + list(CODE_KEYS) if key not in values]
    if missing:
        fail(f"{path.name} lacks {', '.join(missing)}")
    for key in LOOP_KEYS:
        if not math.isfinite(values[key]) or (values[key] <= 0 and key != "decision_delay_cycles"):
            fail(f"{path.name}: {key} = {values[key]} is out of range")
    for key, top in CODE_KEYS.items():
        if not (values[key] == int(values[key]) and 0 <= values[key] <= top):
            fail(f"{path.name}: {key} = {values[key]} is not a code from 0 to {top}")
    return values


def read_columns(path, count):
    """Rows of a wrdata file written under wr_singlescale with vector names."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path.name} missing")
    rows = []
    for line in path.read_text().splitlines()[1:]:
        fields = line.split()
        if fields:
            rows.append([float(field) for field in fields])
    data = np.array(rows)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != count:
        fail(f"{path.name} has shape {data.shape}, expected {count} columns")
    return data


def subcircuit(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        fail(f"subcircuit {name} not found")
    return match.group(0)


def joined_lines(block):
    return re.sub(r"\n\+", " ", block).splitlines()


# Make the stage nodes and gate lines ports of the ring
def probed_ring(netlist_text):
    block = subcircuit(netlist_text, "ring")
    lines = joined_lines(block)
    body = " ".join(lines[1:]).lower()
    for node in STAGES + GATE_LINES:
        if not re.search(rf"\b{node}\b", body):
            fail(f"ring has no node {node}")
    header = re.sub(r"(?i)^\.subckt\s+ring\b", ".subckt ring_probe", lines[0])
    return "\n".join([header + " " + " ".join(STAGES + GATE_LINES)] + lines[1:]) + "\n"


def bench_cells(env):
    netlist = Path(env["netlist"]).read_text().lower()
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" \
        / "sky130_fd_sc_hd.spice"
    cells = []
    for name in BENCH_CELLS:
        if f".subckt {name} " in netlist:
            continue
        text = library.read_text()
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            fail(f"kit cell {name} not found in {library}")
        cells.append(match.group(0))
    return "* kit cells of the bench's drivers and loads\n" + "\n\n".join(cells) + "\n"


# Write the decks

def control_levels(codes, slow=None):
    values = {"bias_enable": 1, "settle": 0, "pump_enable": 1, "ring_enable": 1, "up": 0, "upb": 1, "dn": 0,
              "dnb": 1}
    values.update({f"band{bit}": (codes["band"] >> bit) & 1 for bit in range(5)})
    values.update({f"kv{bit}": (codes["kv_code"] >> bit) & 1 for bit in range(4)})
    if slow is None:
        values.update({f"d{bit}": (codes["dac_code"] >> bit) & 1 for bit in range(12)})
    return values


def oscillator(env, folder, codes, title, slow=None):
    """Ring with its bias, mid-rail, idle pump, filter, DAC and loads, in the ports of the loop.

    slow: (current, resistance) drives islow from the DAC's own operating point instead of the DAC, in the decks
    whose figures the DAC's devices do not enter."""
    vdd = env["vdd"]
    (folder / "ring_probe.spice").write_text(probed_ring(Path(env["netlist"]).read_text()))
    (folder / "bench_cells.spice").write_text(bench_cells(env))
    text = f"""* recoda noise: {title}
.include {env['header']}
.include {env['netlist']}
.include {folder / 'ring_probe.spice'}
.include {folder / 'bench_cells.spice'}

* supplies
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

* oscillator with its bias, fast node, slow path and loads
Xbias vdd 0 bias_enable settle i_pump i_mid i_ring i_dac i_window vref bias
Xmidrail vdd 0 i_mid vref vmid midrail
Xpump vdd 0 i_pump pump_enable up upb dn dnb vfast pump
Xfilter vfast vmid 0 filter
Xring vdd 0 i_ring islow vfast vmid {' '.join(f'band{bit}' for bit in range(5))} {' '.join(f'kv{bit}' for bit in range(4))} ring_enable clk {' '.join(STAGES + GATE_LINES)} ring_probe
@@DAC@@
Xprescaler vdd 0 clk 0 pclk prescaler
Xbuffer vdd 0 clk out buffer
Xload out 0 0 vbench vbench load_out sky130_fd_sc_hd__clkbuf_16
Cw_out out 0 200f
Cw_clk clk 0 15f
Cw_vfast vfast 0 10f
Cw_vmid vmid 0 10f
Cw_vref vref 0 10f
Cw_islow islow 0 10f
Cw_pclk pclk 0 5f
Cw_i_ring i_ring 0 10f
Cw_i_dac i_dac 0 10f
Cw_i_pump i_pump 0 10f
Cw_i_mid i_mid 0 10f

* control levels, each driven by a kit inverter from its complement
"""
    if slow is None:
        dac = f"Xdac vdd 0 i_dac {' '.join(f'd{bit}' for bit in range(12))} islow dac\n"
    else:
        current, resistance = slow
        dac = (f"Idac islow 0 DC {current:.9g}\nRdac islow 0 {resistance:.6g}\n"
               "XMdac_load dac_drain i_dac 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=2 m=64 mult=64 ad=0.145 as=0.145 "
               "pd=1.58 ps=1.58\nVdac_drain dac_drain 0 1.0\n")
    text = text.replace("@@DAC@@\n", dac)
    for name, value in control_levels(codes, slow).items():
        source = f"{vdd * (1 - value)}"

        # Park the ring for 1 ns after an operating point taken while it runs, so that it starts at once
        if name == "ring_enable":
            source = f"PWL(0 0 {PARK[0]:g} 0 {PARK[0] + 1e-10:g} {vdd} {PARK[1]:g} {vdd} {PARK[1] + 1e-10:g} 0)"
        text += (f"Vc_{name} c_{name} 0 {source}\n"
                 f"Xc_{name} c_{name} 0 0 vbench vbench {name} sky130_fd_sc_hd__inv_1\n")
    return text


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error|simulation interrupted|aborted|Timestep too small", output,
                                            re.MULTILINE | re.IGNORECASE):
        fail(f"ngspice failed on {deck.name}, see {name}.log")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log(f"{name}: {seconds:.1f} s CPU")
    return output


def control(body, direct_gmin=True, transient=False):
    # Go straight to gmin stepping in the noise decks, because a plain Newton start with the stages held trips
    # the kit's xhigh_po resistor model at ss and -40 C.
    # KLU gives wrong noise spectra, so only the transient deck uses it
    return f"""
.options method=trap{' noopiter' if direct_gmin else ''}{' klu' if transient else ''}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{body}
.endc
.end
"""


# Take the DAC's output at the locked code from the characterization's operating points
def dac_output(folder, code):
    path = Path(folder) / "characterization" / "dac_output.txt"
    if not path.is_file():
        fail(f"{path} missing, so the DAC's output is unknown")
    lines = path.read_text().splitlines()
    match = re.search(r"output resistance (\S+) ohm", lines[0]) if lines else None
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        fail(f"{path.name} holds a field that is not a number")
    if not match or rows.ndim != 2 or rows.shape[1] != 3 or rows.shape[0] < 2 or np.any(np.diff(rows[:, 0]) <= 0):
        fail(f"{path.name} is not a table of DAC operating points")
    resistance = float(match[1])
    if not (code >= rows[0, 0] and code <= rows[-1, 0] and resistance > 0):
        fail(f"DAC code {code} or output resistance {resistance:g} outside {path.name}")
    current = float(np.interp(code, rows[:, 0], rows[:, 1]))
    level = float(np.interp(code, rows[:, 0], rows[:, 2]))
    log(f"DAC at code {code}: {current * 1e6:.3f} uA at {level:.4f} V, output {resistance / 1e6:.1f} MOhm")
    return current - level / resistance, resistance


# Measure edges and phase shifts

def rising_edges(t, v, level):
    t, v = np.asarray(t, float), np.asarray(v, float)
    if t.size != v.size or t.size < 2:
        raise ValueError("time and value vectors must match and hold two samples or more")
    below = v < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def kick_times(period):
    """Kicks a fractional number of cycles apart, so that they fall at spread phases of the cycle."""
    return KICK_START + KICK_SPACING_CYCLES * period * np.arange(KICKS)


def phase_shifts(edges, kicks, settle_cycles=SETTLE_CYCLES):
    """Phase shift (rad, positive when the edges come earlier) and cycle phase of each kick.

    Each kick is judged by one least-squares line through the clean edges on either side, with a common period
    and one intercept for each side. The first kick looks back no further than the kick spacing, to keep the
    ring's start-up out of its fit."""
    edges, kicks = np.asarray(edges, float), np.asarray(kicks, float)
    bounds = np.concatenate([kicks, [edges[-1] + 1.0]])
    spacing = np.min(np.diff(kicks)) if kicks.size > 1 else 10 * np.median(np.diff(edges))
    shifts, phases = [], []
    for number, kick in enumerate(kicks):
        start = kicks[number - 1] if number else kick - spacing
        period = np.median(np.diff(edges[(edges > start) & (edges < kick)]))
        left = edges[(edges > start + settle_cycles * period) & (edges < kick)]
        right = edges[(edges > kick + settle_cycles * period) & (edges < bounds[number + 1])]
        if left.size < 3 or right.size < 3:
            raise ValueError(f"kick {number}: {left.size} and {right.size} clean edges, need 3 on each side")
        first = np.searchsorted(edges, left[0])
        index_left = np.arange(left.size) + first
        index_right = np.searchsorted(edges, right[0]) + np.arange(right.size)
        design = np.zeros((left.size + right.size, 3))
        design[:, 0] = np.concatenate([index_left, index_right])
        design[:left.size, 1] = 1.0
        design[left.size:, 2] = 1.0
        solution = np.linalg.lstsq(design, np.concatenate([left, right]), rcond=None)[0]
        period, intercept_left, intercept_right = solution
        shifts.append(2 * math.pi * (intercept_left - intercept_right) / period)
        previous = intercept_left + period * np.floor((kick - intercept_left) / period)
        phases.append(((kick - previous) / period) % 1.0)
    return np.array(shifts), np.array(phases)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a Fourier series through samples of one cycle, by least squares."""
    columns = [np.ones_like(phases)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * math.pi * k * phases), np.sin(2 * math.pi * k * phases)]
    design = np.stack(columns, axis=1)
    if design.shape[0] < design.shape[1]:
        raise ValueError(f"{design.shape[0]} samples for {design.shape[1]} coefficients")
    return np.linalg.lstsq(design, values, rcond=None)[0]


def fourier_value(coefficients, phases):
    phases = np.asarray(phases, float)
    value = np.full_like(phases, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * k - 1] * np.cos(2 * math.pi * k * phases)
        value += coefficients[2 * k] * np.sin(2 * math.pi * k * phases)
    return value


# Kick the first stage for its impulse sensitivity
def kick_deck(env, folder, codes, slow, period):
    kicks = kick_times(period)
    time_step = min(TIME_STEP, period / STEPS_PER_CYCLE)
    points = ["0 0"]
    for kick in kicks:
        points += [f"{kick:.6e} 0", f"{kick + KICK_WIDTH / 2:.6e} {2 * KICK_CHARGE / KICK_WIDTH:.6e}",
                   f"{kick + KICK_WIDTH:.6e} 0"]
    stop = kicks[-1] + KICK_SPACING_CYCLES * period
    vectors = "v(clk) " + " ".join(f"v({node})" for node in STAGES + GATE_LINES)
    lines = " ".join(f"v({line})" for line in GATE_LINES)
    probe_step = period / FREQUENCY_STEPS
    step = f"tran {probe_step * 1e12:.3g}p {PROBE_NS}n 0 {probe_step * 1e12:.3g}p"
    text = oscillator(env, folder, codes, "charge kicks", slow) + f"""
* charge kicks into the first stage
Ikick 0 {STAGES[0]} PWL({' '.join(points)})

* small currents into the gate lines for the ring's gain to each
Iinject_p {GATE_LINES[0]} 0 dc 0
Iinject_n vdd {GATE_LINES[1]} dc 0
""" + control(f"""save {vectors}
tran {time_step * 1e12:.3g}p {stop * 1e9:.3f}n 0 {time_step * 1e12:.3g}p
wrdata kicks.txt {vectors}
destroy all
{step}
wrdata inject_none.txt v(clk) {lines}
destroy all
alter Iinject_p dc={INJECTION:g}
{step}
wrdata inject_p.txt v(clk) {lines}
destroy all
alter Iinject_p dc=0
alter Iinject_n dc={INJECTION:g}
{step}
wrdata inject_n.txt v(clk) {lines}
""", direct_gmin=False, transient=True)
    return text, kicks


def line_gains(rest, moves, carrier, carriers):
    """d ln f / dV of each gate line (1/V), from two runs that move the lines by known amounts."""
    moves = np.array([point - rest for point in moves])
    shifts = np.log(np.array(carriers) / carrier)
    if abs(np.linalg.det(moves)) < 1e-12 * np.max(np.abs(moves)) ** 2:
        raise ValueError("the two runs move the gate lines alike")
    return np.linalg.solve(moves, shifts)


# Run noise at the bias point
def noise_deck(env, folder, codes, slow, gains, waveform):
    vdd = env["vdd"]
    held = oscillator(env, folder, codes, "bias noise").replace(f"Vdd vdd 0 {vdd}\n", f"Vdd vdd 0 dc {vdd} ac 1\n")
    held += "\n* stage nodes held at one point of the cycle\n"
    for index, node in enumerate(STAGES):
        held += f"Vhold_{node} {node} 0 {waveform[0][index]:.6f}\n"
    held += f"""
* relative frequency from the gate lines, noiseless
Esense_p sense_mid 0 {GATE_LINES[0]} 0 {gains[0]:.6e}
Esense_n sense sense_mid {GATE_LINES[1]} 0 {gains[1]:.6e}
"""
    body = f"""noise v(vfast,vmid) Vdd {NOISE_SWEEP} 1
setplot noise1
wrdata noise_fast.txt all
setplot const
noise v(sense) Vdd {NOISE_SWEEP} 1
setplot noise3
wrdata noise_current.txt all
"""
    run_deck(folder, "noise_bias", held + control(body))

    # hold the stages at points along the cycle
    text = oscillator(env, folder, codes, "stage noise", slow).replace(f"Vdd vdd 0 {vdd}\n", f"Vdd vdd 0 dc {vdd} ac 1\n")
    text += "\n* stage nodes and gate lines held at one point of the cycle\n"
    for index, node in enumerate(STAGES + GATE_LINES):
        text += f"Vhold_{node} {node} 0 {waveform[0][index]:.6f}\n"
    text += f"Hsense hsense 0 Vhold_{STAGES[0]} 1\n"
    body = ""
    for point, levels in enumerate(waveform):
        for index, node in enumerate(STAGES):
            body += f"alter Vhold_{node} dc={levels[index]:.6f}\n"
        body += (f"noise v(hsense) Vdd {NOISE_SWEEP} 1\nsetplot noise{2 * point + 1}\n"
                 f"wrdata noise_stage_{point}.txt all\nsetplot const\n")
    run_deck(folder, "noise_stage", text + control(body))


_reported = set()


def read_noise(path):
    """Noise spectra of one noise run, as {device: V^2/Hz} on its frequency grid, with the total."""
    path = Path(path)
    if not path.is_file():
        fail(f"{path.name} missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        fail(f"{path.name} holds no spectrum")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError:
        fail(f"{path.name} holds a field that is not a number")
    if data.ndim != 2 or data.shape[1] != len(names) or names[0] != "frequency" or "onoise_spectrum" not in names:
        fail(f"{path.name} is not a noise spectrum")

    # keep each device's total, whose name no shorter name starts
    sources = {}
    for column, name in enumerate(names):
        if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum":
            sources[name[7:]] = data[:, column] ** 2
    roots = {}
    for name in sorted(sources, key=len):
        if not any(name.startswith(root + ".") or name.startswith(root + "_") for root in roots):
            roots[name] = sources[name]
    total = data[:, names.index("onoise_spectrum")] ** 2

    # A fully-on switch can read NaN in one generator, so only the totals must be finite.
    if not (np.all(np.isfinite(total)) and all(np.all(np.isfinite(value)) for value in roots.values())):
        fail(f"{path.name} holds a device total that is not finite")
    broken = {name[7:] for column, name in enumerate(names) if not np.all(np.isfinite(data[:, column]))}
    if broken - _reported:
        log(f"{path.name}: generators read as NaN, whose device totals are finite and used: "
            f"{', '.join(sorted(broken - _reported))}")
        _reported.update(broken)
    return data[:, 0], roots, total


def device_block(name):
    """Top-level instance of a flattened device name (r.xfilter.xr.x0.rbody gives xfilter)."""
    for part in name.split("."):
        if part.startswith("x"):
            return part
    return name


def group(spectra, blocks):
    total = None
    for name, spectrum in spectra.items():
        if device_block(name) in blocks:
            total = spectrum if total is None else total + spectrum
    return total


def ring_phase_noise(frequency, stage_runs, kick_phases, kick_sensitivity, stage_phases):
    """Free-running phase noise of the ring (rad^2/Hz) from the stage noise at points of the cycle and the
    impulse sensitivity, summed over the three stages.

    White noise adds as the mean of h^2 S over the cycle. Flicker noise is slow, so only the mean of
    h sqrt(S) over the cycle converts it, and each device is treated on its own."""
    coefficients = fourier_fit(kick_phases, kick_sensitivity)
    grid = np.linspace(0.0, 1.0, 400, endpoint=False)
    sensitivity = fourier_value(coefficients, grid)
    devices = sorted(set().union(*[run.keys() for run in stage_runs]))
    low = np.argmin(abs(frequency - WHITE_LOW_HZ))
    high = np.argmin(abs(frequency - WHITE_HIGH_HZ))
    rate = np.zeros_like(frequency)
    closed = np.append(stage_phases, stage_phases[0] + 1.0)
    for device in devices:
        spectra = np.array([run.get(device, np.zeros_like(frequency)) for run in stage_runs])
        slope = (spectra[:, low] - spectra[:, high]) / (1 / frequency[low] - 1 / frequency[high])
        white = np.clip(spectra[:, high] - slope / frequency[high], 0.0, None)
        flicker = np.clip(spectra - white[:, None], 0.0, None)
        white_cycle = np.interp(grid, closed, np.append(white, white[0]))
        rate += np.mean(sensitivity ** 2 * white_cycle)
        for index in range(frequency.size):
            amplitude = np.sqrt(np.interp(grid, closed, np.append(flicker[:, index], flicker[0, index])))
            rate[index] += np.mean(sensitivity * amplitude) ** 2
    return len(STAGES) * rate / (2 * math.pi * frequency) ** 2


def edge_time_noise(temperature_k):
    """Time noise density (s^2/Hz, one-sided) at the phase detector from kT/C edge noise of the reference path,
    PFD and divider stages, sampled at the reference rate: a stated estimate, not a simulation."""
    sigma = math.sqrt(BOLTZMANN * temperature_k / EDGE_CAPACITANCE) / EDGE_SLEW
    return EDGE_STAGES * sigma ** 2


def write_sources(path, frequency, carrier_hz, columns, edge_variance):
    names = list(columns)
    with open(path, "w") as out:
        out.write("# noise sources: estimates from simulated sensitivities and device noise\n")
        out.write(f"carrier_hz = {carrier_hz:.9e}\n")
        out.write(f"edge_variance_s2 = {edge_variance:.6e}\n")
        out.write("frequency_hz " + " ".join(f"{name}:{kind}" for name, (kind, _) in columns.items()) + "\n")
        for index, f in enumerate(frequency):
            out.write(f"{f:.6e} " + " ".join(f"{columns[name][1][index]:.6e}" for name in names) + "\n")


def jitter(env, folder, loop_file):
    folder = Path(folder) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(env, header=str(Path(env["header"]).resolve()), netlist=str(Path(env["netlist"]).resolve()))
    loop_file = Path(loop_file).resolve()
    loop = read_loop(loop_file)
    if not JITTER.is_file():
        fail(f"{JITTER} not built")
    log(f"corner {env['corner']}, {env['vdd']} V")

    # take the locked codes, and the DAC's output there for the decks that leave its devices out
    codes = {key: int(loop[key]) for key in CODE_KEYS}
    log(f"locked at band {codes['band']}, kv {codes['kv_code']}, DAC code {codes['dac_code']}")
    slow = dac_output(folder.parent, codes["dac_code"])

    # kick the first stage
    period = 1.0 / (loop["n"] * loop["f_ref_hz"])
    text, kicks = kick_deck(env, folder, codes, slow, period)
    run_deck(folder, "ring_kicks", text)
    data = read_columns(folder / "kicks.txt", 2 + len(STAGES) + len(GATE_LINES))
    time, clock = data[:, 0], data[:, 1]
    edges = rising_edges(time, clock, env["vdd"] / 2)
    try:
        shifts, _ = phase_shifts(edges, kicks)
    except ValueError as error:
        fail(f"kick run: {error}")
    carrier = 1.0 / float(np.median(np.diff(edges[(edges > KICK_START / 2) & (edges < KICK_START)])))
    log(f"ring at {carrier / 1e6:.1f} MHz, {len(shifts)} kicks of {KICK_CHARGE * 1e15:g} fC, "
        f"shifts {shifts.min() * 1e3:.2f} to {shifts.max() * 1e3:.2f} mrad")

    # find the phase of each kick on the first stage's own cycle
    stage_edges = rising_edges(time, data[:, 2], env["vdd"] / 2)
    phases = []
    for kick in kicks:
        before = stage_edges[stage_edges < kick][-SETTLE_CYCLES:]
        period = np.mean(np.diff(before))
        phases.append(((kick - before[-1]) / period) % 1.0)
    phases = np.array(phases)
    sensitivity = shifts / KICK_CHARGE

    # sample one clean cycle for the points of the noise runs
    last = stage_edges[stage_edges < kicks[0]][-2:]
    points = last[0] + (last[1] - last[0]) * np.arange(PHASE_POINTS) / PHASE_POINTS
    waveform = np.stack([np.interp(points, time, data[:, 2 + index])
                         for index in range(len(STAGES) + len(GATE_LINES))], axis=1)
    stage_phases = np.arange(PHASE_POINTS) / PHASE_POINTS
    mean_lines = [float(np.mean(data[(time > last[0]) & (time < last[1]), 2 + len(STAGES) + index]))
                  for index in range(len(GATE_LINES))]
    waveform[:, len(STAGES):] = mean_lines

    # Find the ring's gain to each gate line against a probe run without injection at the same time step,
    # because the kick run's finer step alone moved the gains by 2 %
    carriers, moves = [], []
    for name in ("inject_none", "inject_p", "inject_n"):
        run = read_columns(folder / f"{name}.txt", 2 + len(GATE_LINES))
        run_edges = rising_edges(run[:, 0], run[:, 1], env["vdd"] / 2)
        run_edges = run_edges[run_edges > PROBE_NS * 1e-9 / 2]
        if run_edges.size < 3:
            fail(f"{name}: the ring does not oscillate")
        carriers.append(1.0 / float(np.mean(np.diff(run_edges))))
        moves.append(run[0, 2:])

    # The first sample of each run is its operating point.
    probe_carrier = carriers.pop(0)
    rest = moves.pop(0)
    for name, value in zip(("pbias", "nbias"), carriers):
        if not 1e-4 < abs(value / probe_carrier - 1) < 0.3:
            fail(f"a {INJECTION * 1e6:g} uA injection on {name} moves the ring by "
                 f"{(value / probe_carrier - 1) * 100:.3f} %")
    try:
        gains = line_gains(rest, moves, probe_carrier, carriers)
    except ValueError as error:
        fail(str(error))
    log(f"gate lines at {rest[0]:.4f} and {rest[1]:.4f} V, ring gain {gains[0] * 1e-1:.3f} and "
        f"{gains[1] * 1e-1:.3f} %/mV")

    # run the noise analyses
    noise_deck(env, folder, codes, slow, gains, waveform)
    frequency, fast, _ = read_noise(folder / "noise_fast.txt")
    frequency_current, current, _ = read_noise(folder / "noise_current.txt")
    stage_runs = []
    for point in range(PHASE_POINTS):
        frequency_stage, spectra, _ = read_noise(folder / f"noise_stage_{point}.txt")
        stage_runs.append({name: spectrum for name, spectrum in spectra.items() if device_block(name) == "xring"})
    if not (np.allclose(frequency, frequency_current) and np.allclose(frequency, frequency_stage)):
        fail("noise runs disagree on the frequency grid")

    # collect the sources
    zero = np.zeros_like(frequency)
    ring = ring_phase_noise(frequency, stage_runs, phases, sensitivity, stage_phases)
    columns = {"ring_stages": ("phase", ring)}
    for name, blocks, kind in (("ring_mirror", {"xring"}, "fractional"), ("bias_current", {"xbias"}, "fractional"),
                               ("dac_current", {"xdac"}, "fractional")):
        spectrum = group(current, blocks)
        columns[name] = (kind, zero if spectrum is None else spectrum)
    for name, blocks in (("fast_resistor", {"xfilter"}), ("fast_midrail", {"xmidrail"}),
                         ("fast_bandgap", {"xbias"}), ("fast_pump", {"xpump"})):
        spectrum = group(fast, blocks)
        columns[name] = ("control", zero if spectrum is None else spectrum)
    temperature = float(re.search(r"^\.temp\s+(\S+)", Path(env["header"]).read_text(), re.MULTILINE)[1]) + 273.15
    edge = edge_time_noise(temperature)
    sources = folder / "noise_sources.txt"
    write_sources(sources, frequency, carrier, columns, edge)

    index = np.argmin(abs(frequency - 1e6))
    mirror = (carrier / frequency[index]) ** 2 * columns["ring_mirror"][1][index]
    log(f"free-running ring at 1 MHz offset: stages {10 * math.log10(ring[index] / 2):.1f} dBc/Hz, "
        f"with its own mirrors {10 * math.log10((ring[index] + mirror) / 2):.1f} dBc/Hz")
    log(f"fast node at 1 MHz: resistor {math.sqrt(columns['fast_resistor'][1][index]) * 1e9:.2f}, "
        f"mid-rail {math.sqrt(columns['fast_midrail'][1][index]) * 1e9:.2f}, "
        f"bias {math.sqrt(columns['fast_bandgap'][1][index]) * 1e9:.2f}, "
        f"pump {math.sqrt(columns['fast_pump'][1][index]) * 1e9:.2f} nV/rtHz")

    # name the largest devices of each share at 1 MHz
    with open(folder / "contributors.txt", "w") as out:
        out.write("# largest device contributions at 1 MHz offset\n")
        for title, spectra, blocks, unit, scale in (
                ("ring current", current, {"xring", "xbias", "xdac"}, "ppb/rtHz", 1e9),
                ("fast node", fast, {"xfilter", "xmidrail", "xbias", "xpump"}, "nV/rtHz", 1e9)):
            ranked = sorted((name for name in spectra if device_block(name) in blocks),
                            key=lambda name: -spectra[name][index])
            for name in ranked[:8]:
                out.write(f"{title:12s} {name:60s} {math.sqrt(spectra[name][index]) * scale:10.3f} {unit}\n")
            log(f"{title} at 1 MHz, largest: " + ", ".join(
                f"{name} {math.sqrt(spectra[name][index]) * scale:.2f} {unit}" for name in ranked[:3]))

    # integrate in the loop
    result = subprocess.run([str(JITTER), str(sources), str(loop_file), str(folder / "phase_noise.txt")],
                            capture_output=True, text=True)
    (folder / "jitter.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"recoda_jitter failed: {result.stderr.strip() or result.stdout.strip()}")
    print(result.stdout, end="", flush=True)
    if not re.search(r"^jitter_ps = \S+$", result.stdout, re.MULTILINE):
        fail("recoda_jitter printed no jitter_ps")


# Check the measurement code on known answers
def self_test(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    failures = []

    def check(what, good):
        print(f"{'pass' if good else 'FAIL'} {what}", flush=True)
        if not good:
            failures.append(what)

    # edges of a sine, and the shift of synthetic kicks, both signs
    period = 1.0e-9
    t = np.linspace(0, 20 * period, 20001)
    edges = rising_edges(t, np.sin(2 * np.pi * t / period - 0.3), 0.0)
    check("rising edges of a sine", np.allclose(np.diff(edges), period, rtol=1e-6)
          and abs(edges[0] - 0.3 / (2 * np.pi) * period) < 1e-14)
    kicks = 10.25e-9 + 7.3e-9 * np.arange(6)
    jumps = np.array([0.02, -0.01, 0.005, -0.03, 0.0, 0.015])
    times = np.arange(200) * period
    for kick, jump in zip(kicks, jumps):
        times[times > kick] -= jump / (2 * np.pi) * period
    shifts, phases = phase_shifts(times, kicks)
    check("phase shifts of synthetic kicks", np.allclose(shifts, jumps, atol=1e-9))
    check("phase of synthetic kicks in the cycle", np.allclose(phases[0], 0.25, atol=1e-6))
    startup = times.copy()
    startup[:3] -= np.array([300e-12, 200e-12, 100e-12])
    check("start-up edges kept out of the first kick", np.allclose(phase_shifts(startup, kicks)[0], jumps, atol=1e-9))
    check("doubled shifts are read doubled", np.allclose(phase_shifts(
        np.arange(200) * period - np.where(np.arange(200) * period > kicks[0], 2 * 0.02 / (2 * np.pi) * period, 0),
        kicks[:1])[0], [0.04], atol=1e-9))

    # gate-line gains from two moves, in either order, and a degenerate pair refused
    rest = np.array([1.10, 0.60])
    moves = [rest + [-0.010, 0.004], rest + [0.0, 0.005]]
    gains = np.array([-2.0, 3.0])
    carriers = [1e9 * math.exp(float(np.dot(move - rest, gains))) for move in moves]
    check("gate-line gains", np.allclose(line_gains(rest, moves, 1e9, carriers), gains))
    check("gate-line gains in the other order", np.allclose(line_gains(rest, moves[::-1], 1e9, carriers[::-1]), gains))
    try:
        line_gains(rest, [moves[0], moves[0]], 1e9, [carriers[0]] * 2)
        check("refuses runs that move the lines alike", False)
    except ValueError:
        check("refuses runs that move the lines alike", True)

    # Fourier fit of a known sensitivity
    phases = (np.arange(30) * 0.618) % 1.0
    values = 1.0 + 2.0 * np.cos(2 * np.pi * phases) - 0.5 * np.sin(6 * np.pi * phases)
    coefficients = fourier_fit(phases, values, 4)
    check("Fourier fit", np.allclose(fourier_value(coefficients, [0.0, 0.25]), [3.0, 1.5], atol=1e-9))

    # white noise with a flat sensitivity: S_phi = 3 h^2 S / (2 pi f)^2, flicker with a zero-mean one adds nothing
    frequency = np.logspace(3, 8, 51)
    flat = [{"m.xring.a": np.full(51, 1e-22)} for _ in range(4)]
    ring = ring_phase_noise(frequency, flat, phases, np.full(30, 1e12), np.arange(4) / 4)
    check("white stage noise through a flat sensitivity",
          np.allclose(ring, 3 * 1e24 * 1e-22 / (2 * np.pi * frequency) ** 2, rtol=1e-6))
    flicker = [{"m.xring.a": 1e-22 * 1e6 / frequency} for _ in range(4)]
    odd = 1e12 * np.cos(2 * np.pi * phases)
    ring = ring_phase_noise(frequency, flicker, phases, odd, np.arange(4) / 4)
    bound = 1e-3 * 3 * np.mean(odd ** 2) * 1e-22 * 1e3 / (2 * np.pi * frequency[:10]) ** 2
    check("flicker through a zero-mean sensitivity stays small", np.all(ring[:10] < bound))

    # garbled and missing inputs
    loop = folder / "loop_test.txt"
    loop.write_text("".join(f"{key} = 1\n" for key in LOOP_KEYS + list(CODE_KEYS)))
    check("complete loop file read", read_loop(loop)["n"] == 1.0)
    for text, what in (("n = 16\n", "loop file without its keys"), ("n = sixteen\n", "loop value not a number"),
                       ("n 16\n", "loop line without equals")):
        loop.write_text(text)
        try:
            read_loop(loop)
            check(f"refuses a {what}", False)
        except SystemExit:
            check(f"refuses a {what}", True)
    spectrum = folder / "noise_test.txt"
    spectrum.write_text("frequency frequency onoise_spectrum onoise_r.x1.r\n1e3 1e3 2e-9 x\n1e4 1e4 2e-9 2e-9\n")
    try:
        read_noise(spectrum)
        check("refuses a garbled noise table", False)
    except SystemExit:
        check("refuses a garbled noise table", True)
    spectrum.write_text("frequency frequency onoise_spectrum onoise.m.x1.m onoise.m.x1.m.id onoise_r.x2.r "
                        "onoise_r.x2.r_thermal\n1e3 1e3 5e-9 3e-9 3e-9 4e-9 4e-9\n1e4 1e4 5e-9 3e-9 3e-9 4e-9 4e-9\n")
    _, devices, total = read_noise(spectrum)
    check("noise table keeps device totals only", sorted(devices) == ["m.x1.m", "r.x2.r"]
          and np.allclose(devices["r.x2.r"], 16e-18) and device_block("r.x2.r") == "x2")
    spectrum.write_text("frequency frequency onoise_spectrum onoise.m.x1.m onoise.m.x1.m.id\n"
                        "1e3 1e3 3e-9 3e-9 nan\n1e4 1e4 3e-9 3e-9 nan\n")
    check("NaN generator under a finite total accepted", np.allclose(read_noise(spectrum)[1]["m.x1.m"], 9e-18))
    spectrum.write_text("frequency frequency onoise_spectrum onoise.m.x1.m onoise.m.x1.m.id\n"
                        "1e3 1e3 3e-9 nan 3e-9\n1e4 1e4 3e-9 3e-9 3e-9\n")
    check("NaN device total refused", _refused(lambda: read_noise(spectrum)))
    check("missing noise table refused", _refused(lambda: read_noise(folder / "absent.txt")))
    print("self-test " + ("FAILED: " + ", ".join(failures) if failures else "passed"), flush=True)
    return 1 if failures else 0


def _refused(action):
    try:
        action()
    except SystemExit:
        return True
    return False


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"missing environment {', '.join(missing)}")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "dir": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ["SIGNOFF_CORNER"]}


if __name__ == "__main__":
    if len(sys.argv) == 3 and sys.argv[1] == "--test":
        sys.exit(self_test(sys.argv[2]))
    if len(sys.argv) != 2:
        fail("usage: noise.py LOOP_FILE | --test FOLDER, with the signoff environment set")
    settings = environment()
    jitter(settings, settings["dir"], Path(sys.argv[1]))
