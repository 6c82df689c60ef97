import os
import re
import struct
import subprocess
from pathlib import Path
from typing import NamedTuple

import machine

ROOT = Path(__file__).resolve().parent.parent
PLLMEAS = ROOT / "build/bin/pllmeas"

MAX_STEP = 5e-12            # about 50 steps a cycle at 4 GHz
SETTLED_BAND = 8
SETTLED_SPAN = 120e-9       # kick to the saved instant; the settling is shown in the vco note
SETTLED_CHECK = 10e-9       # two windows of this length end the settled run and must agree
SETTLE = 10e-9              # after the initial conditions, before counting; see the vco note
WINDOW = 10e-9              # counting window
KICK = 0.05                 # V either side of the tank common mode

# Nodes held by a source get no initial condition, nor do the bank's control nodes, which follow the
# band code. Nor does the coil's inner node, because the operating point shorts the inductor and two
# held ends across it would drive an unbounded current.
FREE_NODES = re.compile(r"0|vdd|vddcore|vtune|band\d|en|.*\.rb|xcoil\..*|xvco\.(bandb\d|switch\d)")
PLATE = re.compile(r"xvco\.plate_([pn])(\d)")


class OscillatorError(Exception):
    pass


class BandRun(NamedTuple):
    freq_hz: float
    swing_v: float
    data: Path
    divider_delay_s: float


class Settled(NamedTuple):
    conditions: dict
    instant_s: float
    drift: dict


def environment(work=None, header=None, netlist=None, vdd=None):
    work = Path(work or os.environ["SIGNOFF_DIR"])
    header = header or os.environ["SIGNOFF_HEADER"]
    netlist = netlist or os.environ["SIGNOFF_NETLIST"]
    vdd = float(vdd if vdd is not None else os.environ["SIGNOFF_VDD"])
    return work, header, netlist, vdd


# DECK

def band_sources(band, vdd):
    return "\n".join(f"Vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.4f}" for bit in (3, 2, 1, 0))


# A bank plate rests at vdd while its switch is open and at vss while it is closed, and carries the
# tank's waveform on top. Each plate takes the offset from its rest level that a plate in the same
# state had in the settled run, the same bit where it can.
def band_conditions(initial, band, vdd):
    conditions = {node: value for node, value in initial.items() if not PLATE.fullmatch(node)}
    plates = {}
    for node, value in initial.items():
        match = PLATE.fullmatch(node)
        if match:
            closed = value < vdd / 2
            plates[match.group(1), int(match.group(2))] = (closed, value - (0.0 if closed else vdd))
    for (side, bit), _ in sorted(plates.items()):
        closed = bool((band >> bit) & 1)
        sources = [key for key, (state, _) in sorted(plates.items(), key=lambda item: item[0][1] != bit)
                   if key[0] == side and state == closed]
        if sources:
            conditions[f"xvco.plate_{side}{bit}"] = (0.0 if closed else vdd) + plates[sources[0]][1]
    return conditions


def deck_text(name, band, vctrl, initial, span, start, header, netlist, vdd, control):
    if initial:
        held = band_conditions(initial, band, vdd)
        conditions = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(held.items()))
    else:
        middle = vdd * 0.6
        conditions = f".ic v(outp)={middle + KICK:.4f} v(outn)={middle - KICK:.4f}"
    return f"""{name}
.include {header}
.include {netlist}

* SUPPLIES AND CONTROLS
Vdd vdd 0 {vdd}
Vcore vddcore 0 {vdd}
Vtune vtune 0 {vctrl:.4f}
{band_sources(band, vdd)}
Ven en 0 {vdd}

* BIAS
* ibias_c2c stays open as in the macro, because cml2cmos biases itself.
Xbias en ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias

* TANK
Xvco outp outn vtune band3 band2 band1 band0 en ibias_vco vddcore 0 vco
Xcoil outp outn 0 coil

* DIVIDER AND OUTPUT
Xdiv2 outp outn div2p div2n ibias_div en vdd 0 div2_cml
Xc2c div2p div2n clk2g vdd 0 cml2cmos
Xdiv8 clk2g fb vdd 0 div8_tspc
Xcount fb clk_count vdd 0 div4_tspc
Cfb fb 0 10f ; detector fb input, two inverters and the predictor gates, with its route
Ccount clk_count 0 10f
Xbuf outp outn en ibias_out clkout vdd 0 outbuf
Cclkout clkout 0 50f

{conditions}
.options method=trap

.control
set num_threads=1
{control.strip()}
.endc
.end
"""


def write_deck(name, band, vctrl, initial=None, span=None, work=None, header=None, netlist=None,
               vdd=None):
    """Deck of the oscillator with its loads, from a kick or from initial conditions."""
    work, header, netlist, vdd = environment(work, header, netlist, vdd)
    span = span or (SETTLE + WINDOW)
    start = span - WINDOW
    control = f"""
set wr_singlescale
set wr_vecnames
tran 1p {span:.4e} 0 {MAX_STEP:.4e}
let tank = v(outp) - v(outn)
let tank_fall = v(outn) - v(outp)
let div2_out = v(div2p) - v(div2n)
let q1_fall = {vdd} - v(xdiv8.q1)
let q2_fall = {vdd} - v(xdiv8.q2)
meas tran outp_max max v(outp) from={start:.4e} to={span:.4e}
meas tran outp_min min v(outp) from={start:.4e} to={span:.4e}
meas tran outn_max max v(outn) from={start:.4e} to={span:.4e}
meas tran outn_min min v(outn) from={start:.4e} to={span:.4e}
meas tran tank_cm avg v(outp) from={start:.4e} to={span:.4e}
meas tran tank_cmn avg v(outn) from={start:.4e} to={span:.4e}
meas tran core_current avg i(Vcore) from={start:.4e} to={span:.4e}
wrdata {name}.txt tank tank_fall div2_out v(clk2g) q1_fall q2_fall v(fb)
"""
    work.mkdir(parents=True, exist_ok=True)
    path = work / f"{name}.sp"
    path.write_text(deck_text(name, band, vctrl, initial, span, start, header, netlist, vdd, control))
    return path


# SIMULATION

def simulate(deck):
    log = deck.with_suffix(".log")
    status, _ = machine.ngspice(deck, log)
    text = log.read_text(errors="replace")
    # A gmin stepping that fails is followed by another method, so only its outcome counts.
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small|fail", line, re.I)
           and not re.match(r"\s*warning: .*gmin stepping failed", line, re.I)]
    if status != 0 or bad:
        raise OscillatorError(f"{deck.name}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise OscillatorError(f"{name} not measured")
    return float(match.group(1))


def pllmeas(*args):
    if not PLLMEAS.exists():
        raise OscillatorError(f"{PLLMEAS} is missing: run make first")
    result = subprocess.run([str(PLLMEAS), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise OscillatorError(f"pllmeas {args[0]} failed: {result.stderr.strip()[:300]}")
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key.strip()] = float(value)
    return values, result.stderr


def edges(data, column, threshold):
    _, text = pllmeas("edges", data, "--col", column, "--vth", threshold)
    return [float(t) for t in text.split()]


# RAW FILES

def read_raw(path):
    """Variables and columns of a binary ngspice raw file with one real plot."""
    blob = Path(path).read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise OscillatorError(f"{path}: no binary section")
    header = blob[:marker].decode(errors="replace").splitlines()
    count = points = None
    names = []
    listing = False
    for line in header:
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            listing = True
        elif listing and line.strip():
            names.append(line.split()[1])
    if count is None or points is None or len(names) != count:
        raise OscillatorError(f"{path}: unreadable header")
    body = blob[marker + len(b"Binary:\n"):]
    if len(body) < 8 * count * points:
        raise OscillatorError(f"{path}: {points} points announced, fewer stored")
    values = struct.unpack_from(f"<{count * points}d", body)
    return {name: values[index::count] for index, name in enumerate(names)}


def node_name(vector):
    match = re.fullmatch(r"v\((.+)\)", vector)
    return (match.group(1) if match else vector).lower()


def interpolate(times, values, instant):
    for index in range(1, len(times)):
        if times[index] >= instant:
            left, right = times[index - 1], times[index]
            share = (instant - left) / (right - left)
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise OscillatorError("instant past the end of the record")


# The tank state is taken at a peak of the coil current. There the coil's voltage is exactly its
# series resistance times its current, so the operating point that .ic computes, in which the coil
# is a short, carries the coil current of the running oscillator.
def coil_peak(times, current, after):
    best = None
    for index in range(1, len(times) - 1):
        if times[index] < after:
            continue
        if current[index] >= current[index - 1] and current[index] > current[index + 1]:
            best = index
            break
    if best is None:
        raise OscillatorError("no peak of the coil current in the saved record")
    t0, t1, t2 = times[best - 1:best + 2]
    y0, y1, y2 = current[best - 1:best + 2]
    # vertex of the parabola through three unequally spaced samples
    d1 = (y1 - y0) / (t1 - t0)
    d2 = (y2 - y1) / (t2 - t1)
    if d2 >= d1:
        return t1
    return (t0 + t1) / 2 - d1 * (t2 - t0) / 2 / (d2 - d1)


def window_figures(times, tank, watched, start, stop):
    crossings = []
    for index in range(1, len(times)):
        if times[index - 1] < start or times[index] > stop:
            continue
        if tank[index - 1] < 0 <= tank[index]:
            share = -tank[index - 1] / (tank[index] - tank[index - 1])
            crossings.append(times[index - 1] + share * (times[index] - times[index - 1]))
    if len(crossings) < 3:
        raise OscillatorError("fewer than three tank crossings in a settling window")
    first, last = crossings[0], crossings[-1]
    frequency = (len(crossings) - 1) / (last - first)
    return frequency, {node: cycle_average(times, values, first, last) for node, values in watched.items()}


# SETTLED RUN

def settled_run(band=SETTLED_BAND, vctrl=None, span=SETTLED_SPAN, work=None, header=None,
                netlist=None, vdd=None, name="settled"):
    """Runs the oscillator from a kick and returns the node voltages at one instant near its end."""
    work, header, netlist, vdd = environment(work, header, netlist, vdd)
    vctrl = vdd / 2 if vctrl is None else vctrl
    start = span - 2 * SETTLED_CHECK - 1e-9
    control = f"""
set filetype=binary
tran 1p {span:.4e} {start:.4e} {MAX_STEP:.4e}
write {name}.raw
"""
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(name, band, vctrl, None, span, start, header, netlist, vdd, control))
    simulate(deck)
    record = read_raw(work / f"{name}.raw")

    times = record["time"]
    coil = next((values for key, values in record.items() if key.lower().startswith("l.xcoil.")
                 or key.lower() == "i(l.xcoil.lcoil)"), None)
    if coil is None:
        raise OscillatorError("coil current not in the settled record")
    tank = [p - n for p, n in zip(record["v(outp)"], record["v(outn)"])]
    watched = {key: record[f"v({key})"] for key in ("xvco.gate_p0", "xvco.gate_p1", "xvco.tail")}

    # settled check
    middle = span - SETTLED_CHECK
    early_f, early = window_figures(times, tank, watched, middle - SETTLED_CHECK, middle)
    late_f, late = window_figures(times, tank, watched, middle, span)
    drift = {"freq_ppm": (late_f - early_f) / late_f * 1e6, "freq_hz": late_f}
    for node in watched:
        drift[f"{node}_mv"] = (late[node] - early[node]) * 1e3

    # instant
    instant = coil_peak(times, coil, span - 2e-9)
    conditions = {}
    for key, values in record.items():
        if not key.startswith("v(") or "#" in key:
            continue
        node = node_name(key)
        if FREE_NODES.fullmatch(node):
            continue
        conditions[node] = interpolate(times, values, instant)
    return Settled(conditions, instant, drift)


def initial_conditions(**settings):
    """Initial-condition dictionary, node name to volts, from one settled run."""
    return settled_run(**settings).conditions


# GATE CORRECTION
# The cycle average of a varactor gate must equal the node its resistor returns to, but the gate's
# value at the saved instant, measured from that average, depends on the swing and on vctrl. A gate
# copied from the settled run into another band or vctrl therefore starts off its bias and relaxes
# through its resistor for tens of ns. A short probe run from the copied conditions measures each
# gate's average over its first cycles, and the offset is taken off the gate's initial condition.
GATE_BIAS = {"xvco.gate_p0": "vdd", "xvco.gate_n0": "vdd",
             "xvco.gate_p1": "ibias_vco", "xvco.gate_n1": "ibias_vco", "xvco.tailgate": "ibias_vco",
             **{f"xvco.plate_{side}{bit}": f"xvco.bandb{bit}" for side in "pn" for bit in range(4)}}
PROBE_FROM = 0.5e-9
PROBE_SPAN = 2.5e-9
PROBE_PASSES = 2       # a shifted gate moves its average by only about two thirds of the shift


def read_table(path):
    with open(path) as table:
        names = table.readline().split()
        rows = [[float(field) for field in line.split()] for line in table if line.strip()]
    if not rows:
        raise OscillatorError(f"{path}: no data")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


def cycle_average(times, values, first, last):
    total = weight = 0.0
    for index in range(1, len(times)):
        if times[index - 1] >= first and times[index] <= last:
            step = times[index] - times[index - 1]
            total += (values[index] + values[index - 1]) / 2 * step
            weight += step
    if weight <= 0:
        raise OscillatorError("no samples between two tank crossings")
    return total / weight


def gate_offsets(band, vctrl, initial, name, work, header, netlist, vdd):
    columns = " ".join(f"v({node})" for node in sorted(set(GATE_BIAS) | set(GATE_BIAS.values())))
    control = f"""
set wr_singlescale
set wr_vecnames
tran 1p {PROBE_SPAN:.4e} 0 {MAX_STEP:.4e}
let tank = v(outp) - v(outn)
wrdata {name}.txt tank {columns}
"""
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(name, band, vctrl, initial, PROBE_SPAN, 0, header, netlist, vdd, control))
    simulate(deck)
    data = work / f"{name}.txt"
    crossings = [t for t in edges(data, "tank", 0) if t >= PROBE_FROM]
    if len(crossings) < 2:
        raise OscillatorError(f"{name}: the tank did not run from the initial conditions")
    table = read_table(data)
    times = table["time"]
    first, last = crossings[0], crossings[-1]
    return {gate: cycle_average(times, table[f"v({gate})"], first, last)
            - cycle_average(times, table[f"v({bias})"], first, last)
            for gate, bias in GATE_BIAS.items()}


def corrected_conditions(band, vctrl, initial, name=None, passes=PROBE_PASSES, work=None, header=None,
                         netlist=None, vdd=None):
    """Initial conditions with the varactor gates and bank plates moved onto their bias."""
    work, header, netlist, vdd = environment(work, header, netlist, vdd)
    name = name or f"probe_band{band}_v{round(vctrl * 1000)}"
    corrected = band_conditions(initial, band, vdd)
    for count in range(passes):
        offsets = gate_offsets(band, vctrl, corrected, f"{name}{count}", work, header, netlist, vdd)
        for node, offset in offsets.items():
            if node in corrected:
                corrected[node] -= offset
    return corrected


# BAND RUN

def run_band(band, vctrl, initial, name=None, settle=SETTLE, window=WINDOW, correct=True, work=None,
             header=None, netlist=None, vdd=None):
    """Frequency, least swing per side, data path and divider delay of one band at one vctrl."""
    work, header, netlist, vdd = environment(work, header, netlist, vdd)
    name = name or f"band{band}_v{round(vctrl * 1000)}"
    if initial and correct:
        initial = corrected_conditions(band, vctrl, initial, f"{name}_probe", work=work, header=header,
                                       netlist=netlist, vdd=vdd)
    span = settle + window
    deck = write_deck(name, band, vctrl, initial, span, work, header, netlist, vdd)
    text = simulate(deck)
    data = work / f"{name}.txt"

    values, _ = pllmeas("freq", data, "--col", "tank", "--vth", 0, "--from", settle)
    frequency = values["freq_hz"]
    common = (measured(text, "tank_cm") + measured(text, "tank_cmn")) / 2
    swing = min(measured(text, "outp_max") - common, common - measured(text, "outp_min"),
                measured(text, "outn_max") - common, common - measured(text, "outn_min"))
    return BandRun(frequency, swing, data, divider_delay(data, settle, vdd))


# Each stage is timed from the edge of its own clock that made its output edge, the latest one
# before it, which holds while every stage is faster than its clock's period.
def divider_delay(data, after, vdd):
    chain = [("v(fb)", vdd / 2), ("q2_fall", vdd / 2), ("q1_fall", vdd / 2),
             ("v(clk2g)", vdd / 2), ("div2_out", 0), ("tank_fall", 0)]
    stages = [edges(data, column, threshold) for column, threshold in chain]
    late = [t for t in stages[0] if t > after]
    if not late:
        raise OscillatorError("no divider output edge after the settling time")
    edge = late[0]
    for (column, _), times in zip(chain[1:], stages[1:]):
        before = [t for t in times if t < edge]
        if not before:
            raise OscillatorError(f"no {column} edge ahead of the divider's output edge")
        edge = before[-1]
    return late[0] - edge
