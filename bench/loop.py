#!/usr/bin/env python3
import concurrent.futures
import contextlib
import heapq
import itertools
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import machine  # noqa: E402
import oscillator  # noqa: E402
import pump  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "rtl"))
from trim_table import DETECTOR_PUMP_GAIN, LOOP_GAIN_TARGET  # noqa: E402

ROOT = Path.cwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
CORE = ROOT / "netlist/mica_lock_core.spice"
BEHAVIOURAL = ROOT / "bench/behav/vcodiv_behav.spice"
PLLMEAS = ROOT / "build/bin/pllmeas"
MODEL = ROOT / "build/bin/mica_model"

FREF = 250e6
TREF = 1 / FREF
RATIO = 16
FTARGET = RATIO * FREF
# The CI decks of f0f107a, cut at 1.8 us, were settled at every corner (ss_125C_1v71 by 1.137 us, its
# feedback within 0.8 ppm). The longer run is made only where the first has not settled.
SETTLE_SPANS = (1.8e-6, 3e-6)
SETTLE_STEP = 50e-12        # edges of the behavioural divider within about 10 ps of a 10 ps limit
INITIAL_ERROR = 1e-9
FIRST_REFERENCE = 0.5e-9    # first reference edge at its source in the settling run
MODEL_FIRST_REFERENCE = 1e-9  # first reference edge of the model's phase step
COMPARED = 1.7e-6           # within the shorter settling run, with 24 reference edges to spare
# Points left out of the earlier 22 (-40, -30, 40, 60, 70, 350 and 750 ps) lay within 0.1 fC of the
# straight line between their neighbours near zero and within 1 % of their charge beyond (tt_27C_1v80,
# tree of 50f4104).
CURVE_PHASES = (-500, -200, -100, -50, -20, -10, 0, 10, 20, 30, 50, 100, 200, 500, 1000)
TEN_ERRORS = (30e-12, -30e-12)  # about the zero-charge phase
ZERO_PROBES = (5e-12, 35e-12)   # either side of the rest phase at tt, near +19 ps
ZERO_CYCLES = 2                 # judged cycles of each zero-charge probe
START_PPM = 20.0
FIRST_FB = 1.3e-9           # first feedback edge of a core run after its start
REFERENCE = 0.5e-9          # first reference edge at its source in the pump-off runs
TANK_SPAN = 60e-9           # from the band search's settled state with its gates moved onto their bias
RESETTLE_SPANS = (30e-9, 20e-9)  # from the previous tank state; the steps after the first are small
DRIFT_WINDOW = 15e-9        # between the two windows that give the tank's drift in tank0
DRIFT_AVERAGE = 5e-9
PROBE_FROM = 64             # tank crossing, after the varactor gates settle from the oscillator's state
PROBE_PERIODS = 8
PREDICT_PPM = 10.0
TANK_RUNS = 2               # settled tank runs a round, ahead of its check
START_ROUNDS = 3
CHECK_PERIODS = 4           # see the loop note on the tank's drift
MACRO_SETTLE = 24e-9        # on the macro, about three time constants of the varactor gates
OPERATING_ITERATIONS = 500  # with the pump off the macro's operating point converges without gmin stepping
CORE_STEP = 4e-12           # step limit of the whole-macro runs
WORKERS = max(1, int(os.environ.get("LOOP_WORKERS", "4")))

# lanes of work, in the order they get a free ngspice slot
CRITICAL, TRANSISTOR, INPUTS = 0, 1, 2


class BenchError(Exception):
    pass


def note(text):
    print("note: " + text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# SLOTS
# Every ngspice process of the bench waits for one of WORKERS slots. A free slot goes to the lane of
# lowest number first, so the band search, the fit and the settling run are never queued behind
# the model's block measurements.
class Slots:
    def __init__(self, count):
        self.free = count
        self.queue = []
        self.order = itertools.count()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def held(self):
        ticket = (getattr(LANE, "priority", CRITICAL), next(self.order))
        with self.condition:
            heapq.heappush(self.queue, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.queue[0] == ticket)
            heapq.heappop(self.queue)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


SLOTS = Slots(WORKERS)
LANE = threading.local()
CPU = {}
FINISHED = {}
CPU_LOCK = threading.Lock()


def in_lane(priority, label, action, *args):
    LANE.priority = priority
    LANE.label = label
    try:
        return action(*args)
    finally:
        with CPU_LOCK:
            FINISHED[label] = max(FINISHED.get(label, 0.0), time.time())


def charge_cpu(seconds):
    with CPU_LOCK:
        label = getattr(LANE, "label", "other")
        CPU[label] = CPU.get(label, 0.0) + seconds


def ngspice(deck, log):
    with SLOTS.held():
        status, seconds = machine.ngspice(deck, log, urgent=getattr(LANE, "priority", CRITICAL) == CRITICAL, first=True)
    charge_cpu(seconds)
    return status


# SIMULATION

def spice(name, body, extra=()):
    deck = WORK / f"{name}.sp"
    includes = [HEADER, NETLIST, str(CORE), *map(str, extra)]
    text = [f"{name}"] + [f".include {path}" for path in includes] + [body.strip(), ".end", ""]
    deck.write_text("\n".join(text))
    log = WORK / f"{name}.log"
    status = ngspice(deck, log)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)]
    if status != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text


def measure(*args):
    result = subprocess.run([str(PLLMEAS), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"pllmeas {args[0]} failed: {result.stderr.strip()[:300]}")
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key.strip()] = float(value)
    return values, result.stderr


def edges(data, column, threshold=None):
    _, text = measure("edges", data, "--col", column, "--vth", VDD / 2 if threshold is None else threshold)
    return [float(t) for t in text.split()]


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def controls(band, trim, en_cp, sel=(0, 0, 0)):
    names = ["b3", "b2", "b1", "b0", "t3", "t2", "t1", "t0", "en_cp", "sel_lo", "sel_mid", "sel_hi"]
    levels = bits(band) + bits(trim) + [en_cp, *sel]
    return "\n".join(f"V{net} {net} 0 {level * VDD:.4f}" for net, level in zip(names, levels))


def clock(delay):
    return f"pulse(0 {VDD} {delay:.5e} 40p 40p {TREF / 2 - 40e-12:.4e} {TREF:.4e})"


# OSCILLATOR WITH ITS LOADS
# The oscillator decks are run with this bench's own check, which passes warnings and refuses
# errors and failed measures. At ff_n40C_1v89 the kicked start warns "Dynamic gmin stepping failed"
# before true gmin stepping finds the operating point.
def oscillator_simulate(deck):
    log = deck.with_suffix(".log")
    status = ngspice(deck, log)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small|measure.*fail", line, re.I)]
    if status != 0 or bad:
        raise BenchError(f"{deck.name}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text


oscillator.simulate = oscillator_simulate


def oscillator_run(band, vctrl, initial):
    return oscillator.run_band(band, vctrl, initial, work=WORK, header=HEADER, netlist=NETLIST, vdd=VDD)


# Band whose frequency at VDD/2 is nearest the target, found in rounds of three parallel runs.
def choose_band(vmid, initial):
    seen = {}
    low, high = -1, 16          # f(low) > target >= f(high); -1 and 16 stand for the ends
    while high - low > 1:
        probes = sorted({low + (high - low) * k // 4 for k in (1, 2, 3)} - {low, high})
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = {code: pool.submit(in_lane, CRITICAL, "band search", oscillator_run, code, vmid, initial)
                    for code in probes}
            for code in probes:
                seen[code] = runs[code].result()
        for code in probes:
            if seen[code].freq_hz > FTARGET:
                low = max(low, code)
            else:
                high = min(high, code)
    for code in sorted(seen):
        note(f"band {code}: {seen[code].freq_hz / 1e9:.5f} GHz at vctrl {vmid:.3f} V")
    candidates = [code for code in (low, high) if code in seen]
    band = min(candidates, key=lambda code: abs(seen[code].freq_hz - FTARGET))
    return band, seen[band]


# BLOCKS FOR THE MODEL
# The model's decks run through blocks.Corner and the pump curve through bench/pump.py, both inside
# this bench's slots.
class Corner(blocks.Corner):
    def spice(self, name, body, title=None, part=None):
        key = part or name
        before = self.cpu.get(key, 0.0)
        try:
            return super().spice(name, body, title, part)
        finally:
            charge_cpu(self.cpu.get(key, 0.0) - before)

    def deck(self, path, replace=(), need=(), part=None):
        with SLOTS.held():
            return super().deck(path, replace, need, part)


def pump_simulate(setup, name, lines):
    deck = setup.work / f"{name}.sp"
    text = [f"pump {name}", f".include {setup.header}", f".include {setup.netlist}", f".include {CORE}", *lines, ".end", ""]
    deck.write_text("\n".join(text))
    log = setup.work / f"{name}.log"
    status = ngspice(deck, log)
    setup.runs += 1
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small|fatal", line, re.I)]
    if status != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text


pump.spice = pump_simulate


def vctrl_capacitance(corner, voltages):
    with SLOTS.held():
        return blocks.vctrl_capacitance(corner, voltages)


def model_inputs(corner, trim, vlock, capacitance):
    # The deck's own estimate of the varactor and pump on vctrl is replaced by this corner's measurement.
    found = dict(corner.deck("bench/vpreset_dc.sp", [("Cvco vctrl 0 0.3p", f"Cvco vctrl 0 {capacitance:.4e}")],
                             ["vpreset_tau_us"], "vpreset_dc"))
    # The step run reads the pump at its own trim only, so that code alone is measured, at two points
    # because the deck indexes the sweep as a vector.
    with SLOTS.held():
        text = blocks.pump_code_currents(corner, [round(vlock, 3), round(vlock + blocks.PUMP_STEP, 3)], [trim],
                                         "pump_dc")
    idle = re.findall(r"^pump \S+ (\S+) \S+ \S+ (\S+)\s*$", text, re.M)
    if not idle or abs(float(idle[0][0]) - round(vlock, 3)) > 1e-6:
        raise BenchError(f"pump_dc: no idle current at {vlock:.3f} V")
    work = WORK / "pump"
    work.mkdir(exist_ok=True)
    edges = {}
    curve, ratio, iup, idn = pump.charge_curve(work, HEADER, NETLIST, VDD, trim, vlock, CURVE_PHASES, edges=edges)
    return found, float(idle[0][1]), curve, ratio, (iup, idn), edges


# Charge of the pump curve at a phase, interpolated linearly between its points
def curve_charge(curve, phase):
    points = sorted(curve)
    for (p1, q1), (p2, q2) in zip(points, points[1:]):
        if p1 <= phase <= p2:
            return q1 + (phase - p1) * (q2 - q1) / (p2 - p1)
    raise BenchError(f"{phase * 1e12:.1f} ps lies outside the pump curve")


def curve_zero(curve):
    points = sorted(curve)
    for (p1, q1), (p2, q2) in zip(points, points[1:]):
        if q1 <= 0 < q2:
            return p1 - q1 * (p2 - p1) / (q2 - q1)
    raise BenchError("the pump curve does not cross zero")


# SETTLING RUN
# A phase step from the lock point: vctrl starts where the fitted band reaches the target, the
# detector starts cleared, and the first feedback edge comes INITIAL_ERROR after the first reference
# edge at the detector's pins. A short probe of the same deck with the pump off gives the delays of
# the reference buffer and of the behavioural divider's output stage, and the divided phase is set
# from them. The first reference edge comes early enough that the divided clock is low at the
# operating point: a feedback edge close to time zero sets the cleared detector.
def lock_voltage(band_table):
    for (v1, f1), (v2, f2) in zip(band_table, band_table[1:]):
        if min(f1, f2) <= FTARGET <= max(f1, f2) and f1 != f2:
            return v1 + (FTARGET - f1) * (v2 - v1) / (f2 - f1)
    raise BenchError(f"the fitted band does not reach {FTARGET / 1e9:.3f} GHz between "
                     f"{band_table[0][0]:.2f} and {band_table[-1][0]:.2f} V")


def settle_deck(name, band_table, trim, cin, tdiv, vstart, phase0, span, en_cp=1):
    points = " ".join(f"v{i + 1}={v:.4f} f{i + 1}={f:.6e}" for i, (v, f) in enumerate(band_table))
    body = f"""
Vdd vdd 0 {VDD}
Vref refsrc 0 pulse(0 {VDD} {FIRST_REFERENCE - 20e-12:.4e} 40p 40p {TREF / 2 - 40e-12:.4e} {TREF:.4e})
Rref refsrc refin 200
Xrefbuf refin ref vdd 0 refbuf
Xpfd ref fb en_cp up upb dn dnb vdd 0 pfd
Xlockdet up dn lk vdd 0 lockdet
Xroute up upb dn dnb 0 pfd_cp_route
Xcp up upb dn dnb t3 t2 t1 t0 en_cp vctrl vdd 0 cp
Xlpf vctrl 0 lpf
Xvpreset vctrl sel_lo sel_mid sel_hi vdd 0 vpreset
Xbias vdd ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias
{controls(0, trim, en_cp)}
Clk lk 0 5f
* bias loads, the consumers' input diodes
XLvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdiv ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLout ibias_out ibias_out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xosc vctrl fb vdd 0 vcodiv_behav fref={FREF} ratio={RATIO} phase0={phase0:.6f} cin={cin:.4e} tdiv={tdiv:.4e}
+ {points}
.ic v(vctrl)={vstart:.5f} v(xpfd.xref.x)={VDD} v(xpfd.xfb.x)={VDD}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p {span:.4e} 0 {SETTLE_STEP:.1e}
wrdata {name}.txt v(ref) v(fb) v(vctrl)
.endc
"""
    spice(name, body, [BEHAVIOURAL])
    return WORK / f"{name}.txt"


def first_error(data):
    ref = edges(data, "v(ref)")
    fb = edges(data, "v(fb)")
    if not ref or not fb:
        raise BenchError(f"{data.name}: no reference or feedback edge")
    return ref[0], min((t - ref[0] for t in fb), key=abs)


def settling_run(band_table, trim, cin, tdiv, vstart):
    target = FIRST_REFERENCE + INITIAL_ERROR
    phase0 = -((FREF * (target - tdiv)) % 1.0)
    probe = settle_deck("settle_probe", band_table, trim, cin, tdiv, vstart, phase0, target + 1e-9, en_cp=0)
    _, error = first_error(probe)
    phase0 -= (INITIAL_ERROR - error) * FREF
    note(f"settling probe: first error {error * 1e12:.2f} ps with the divided phase set for "
         f"{INITIAL_ERROR * 1e12:.0f} ps at its source, phase0 moved to {phase0:.6f}")

    # The settling window is the run's last 0.5 us, so a run that has not settled in the shorter span
    # is made again over the longer one.
    for index, span in enumerate(SETTLE_SPANS):
        name = "settle" if index == 0 else f"settle{index}"
        data = settle_deck(name, band_table, trim, cin, tdiv, vstart, phase0, span)
        values, detail = measure("settle", data, "--ref", "v(ref)", "--fb", "v(fb)", "--vth", VDD / 2, "--fref", FREF)
        note(f"settling run over {span * 1e6:.1f} us: settled {values['settled']:g}, "
             f"settle time {values['settle_us']:.3f} us")
        if values["settled"]:
            break
    vlock = final_value(data, "v(vctrl)", 0.5e-6)
    first, error = first_error(data)
    trajectory = {0: error}
    for time_ns, error_ps in re.findall(r"^ref (\S+) ns error (\S+) ps$", detail, re.M):
        trajectory[round((float(time_ns) * 1e-9 - first) * FREF)] = float(error_ps) * 1e-12
    return values, vlock, trajectory


def final_value(path, column, span):
    with open(path) as table:
        names = table.readline().split()
        index = names.index(column)
        rows = [line.split() for line in table if line.strip()]
    end = float(rows[-1][0])
    window = [float(row[index]) for row in rows if float(row[0]) >= end - span]
    if not window:
        raise BenchError(f"no samples of {column} in the last {span} s")
    return sum(window) / len(window)


# MODEL
# The parameter file holds this corner's measurements. Only the chosen band was fitted and only the
# chosen trim measured, so every band and every trim repeats them; the phase-step run never leaves
# either. The noise tables do not enter the step and hold the format's floor.
def parameter_text(scalars, pump_dc, curve, trim, band, band_table):
    lines = [f"{key} = {value:.9g}" for key, value in scalars.items()]
    lines += ["", f"# trim {trim} measured at this corner, repeated for every trim", "table pump_dc"]
    lines += [f"  {code} {iup:.6e} {idn:.6e}" for code, (iup, idn) in sorted(pump_dc.items())]
    lines += ["end", "", "table pump_charge"]
    lines += [f"  {trim} {phase:.6e} {charge:.6e}" for phase, charge in curve]
    lines += ["end", "", f"# band {band} fitted at this corner, repeated for every band", "table vco_freq"]
    lines += [f"  {code} {v:.4f} {f:.6e}" for code in range(16) for v, f in extended(band_table)]
    lines.append("end")
    for name, value in (("pump_noise", 0.0), ("bias_noise", 0.0), ("vco_noise", -250.0)):
        lines += ["", f"table {name}", f"  1e3 {value:g}", f"  1e9 {value:g}", "end"]
    return "\n".join(lines) + "\n"


# The behavioural oscillator's pwl carries its end segments on beyond the fit, and the model holds its
# end values. The table is extended to 0 V and VDD along those segments, so that the model follows the
# settling run's oscillator when vctrl swings past 1.3 V during the step.
def extended(band_table):
    (v1, f1), (v2, f2) = band_table[:2]
    (v3, f3), (v4, f4) = band_table[-2:]
    low = [(0.0, f1 - v1 * (f2 - f1) / (v2 - v1))] if v1 > 0 else []
    high = [(VDD, f4 + (VDD - v4) * (f4 - f3) / (v4 - v3))] if v4 < VDD else []
    return low + list(band_table) + high


def model_step(path, band, trim, vstart, error):
    result = subprocess.run([str(MODEL), str(path), "--step", "--band", str(band), "--trim", str(trim),
                             "--vctrl", f"{vstart:.5f}", "--error", f"{error:.6e}", "--span", f"{COMPARED:.3e}"],
                            capture_output=True, text=True)
    path.with_suffix(".out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"mica_model --step exit {result.returncode}: {(result.stderr or result.stdout).strip()[-300:]}")
    trajectory = {}
    for time_s, error_s in re.findall(r"^step (\S+) (\S+)$", result.stdout, re.M):
        trajectory[round((float(time_s) - MODEL_FIRST_REFERENCE) * FREF)] = float(error_s)
    for line in result.stdout.splitlines():
        if line.startswith("note:") or line.startswith("step_"):
            note("model: " + line.removeprefix("note: "))
    return trajectory


def compare(settled, modelled, step):
    cycles = [k for k in sorted(settled) if k in modelled and k <= round(COMPARED * FREF)]
    if len(cycles) < round(COMPARED * FREF):
        raise BenchError(f"only {len(cycles)} reference edges in both phase-step responses")
    difference = [settled[k] - modelled[k] for k in cycles]
    rms_difference = math.sqrt(sum(d * d for d in difference) / len(cycles))
    rms_response = math.sqrt(sum(settled[k] ** 2 for k in cycles) / len(cycles))
    worst = max(range(len(cycles)), key=lambda i: abs(difference[i]))
    for k in cycles[::25]:
        note(f"step response at {k * TREF * 1e9:.0f} ns: settling run {settled[k] * 1e12:.1f} ps, "
             f"model {modelled[k] * 1e12:.1f} ps")
    note(f"largest difference {difference[worst] * 1e12:+.1f} ps at {cycles[worst] * TREF * 1e9:.0f} ns")
    return 100 * rms_difference / rms_response, 100 * abs(difference[worst]) / step, len(cycles)


# SETTLED TANK
# The oscillator with its loads is settled at the lock band and a given vctrl, and its state is taken
# at the peak of the coil current that puts the next feedback edge FIRST_FB after the start. The
# detector then gets its first reference edge well clear of time zero, and the first judged edge
# lies a whole reference period later.
INSTANCES = {"xbuf": "xoutbuf", "xcount": "xdivcount"}
PORTS = {"clkout", "clk_count"}


def settle_tank(name, band, vctrl, initial, span):
    start = max(0.0, span - DRIFT_WINDOW - DRIFT_AVERAGE - 1e-9)
    control = f"""
set filetype=binary
tran 1p {span:.4e} {start:.4e} {oscillator.MAX_STEP:.4e}
write {name}.raw
"""
    deck = WORK / f"{name}.sp"
    deck.write_text(oscillator.deck_text(name, band, vctrl, initial, span, start, HEADER, NETLIST, VDD, control))
    oscillator.simulate(deck)
    record = oscillator.read_raw(WORK / f"{name}.raw")
    times = record["time"]
    coil = next((values for key, values in record.items() if key.lower().startswith("l.xcoil.")
                 or key.lower() == "i(l.xcoil.lcoil)"), None)
    if coil is None or "v(fb)" not in record:
        raise BenchError(f"{name}: coil current or feedback missing from the settled record")
    fb = rising(times, record["v(fb)"], VDD / 2)
    usable = [t for t in fb if t + TREF - FIRST_FB + 1e-9 < times[-1]]
    if not usable:
        raise BenchError(f"{name}: no feedback edge in the settled record to start from")
    instant = oscillator.coil_peak(times, coil, usable[-1] + TREF - FIRST_FB)
    crossings = rising(times, [p - n for p, n in zip(record["v(outp)"], record["v(outn)"])], 0.0)
    tank = [t for t in crossings if t >= span - TREF - 3e-9]
    if len(tank) < RATIO + 1:
        raise BenchError(f"{name}: {len(tank)} tank crossings in the settled record")
    frequency = (len(tank) - 1) / (tank[-1] - tank[0])

    # the tank's own drift, between two windows of whole tank periods
    rates = []
    for stop in (span - DRIFT_WINDOW, span):
        window = [t for t in crossings if stop - DRIFT_AVERAGE <= t <= stop]
        rates.append((len(window) - 1) / (window[-1] - window[0]))
    drift = (rates[1] - rates[0]) / DRIFT_WINDOW

    conditions = {}
    for key, values in record.items():
        if not key.startswith("v(") or "#" in key:
            continue
        node = oscillator.node_name(key)
        if oscillator.FREE_NODES.fullmatch(node):
            continue
        conditions[node] = oscillator.interpolate(times, values, instant)
    return conditions, frequency, drift


def core_node(node):
    if node in PORTS:
        return node
    head, dot, rest = node.partition(".")
    return f"xcore.{INSTANCES.get(head, head)}{dot}{rest}"


def rising(times, values, threshold):
    found = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            share = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


# CORE DECK
# The whole transistor macro with a reference source behind 200 ohm and the logic's loads, started
# from a settled state with the detector cleared.
def core_deck(band, trim, en_cp, reference, conditions):
    held = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(conditions.items()))
    return f"""
Vdd vdd 0 {VDD}
Vref refsrc 0 {reference}
Rref refsrc refin 200
Xcore refin clkout clk_logic clk_count lk vctrl b3 b2 b1 b0 t3 t2 t1 t0
+ vdd vdd en_cp vdd sel_lo sel_mid sel_hi vdd 0 mica_lock_core
{controls(band, trim, en_cp)}
Cclkout clkout 0 50f
Clogic clk_logic 0 10f
Ccount clk_count 0 10f
Clk lk 0 5f
.ic v(xcore.xpfd.xref.x)={VDD} v(xcore.xpfd.xfb.x)={VDD}
{held}
"""


# The oscillator's state on the macro. The filter's zero node starts at vctrl, and vctrl itself starts
# lower by the jump that the varactors give it in the first tank cycle, so that its cycle mean starts
# at vctrl and the filter carries no settling current.
def from_tank(tank, vctrl, offset):
    conditions = {core_node(node): value for node, value in tank.items()}
    conditions["vctrl"] = vctrl - offset
    conditions["xcore.xlpf.zero"] = vctrl
    return conditions


# START IN LOCK
# Pump-off runs of the whole macro measure the feedback period over each feedback cycle from the tank
# itself: RATIO tank periods from the tank crossing just ahead of each feedback edge. A single feedback
# edge carries a few tenths of a picosecond of interpolation noise, which is 100 ppm of one period.
def feedback_periods(name, times, tank_wave, control, fb):
    tank = rising(times, tank_wave, 0.0)
    periods = []
    for start, stop in zip(fb, fb[1:]):
        if not tank or tank[0] >= start:
            continue
        index = max(k for k, t in enumerate(tank) if t < start)
        if index + RATIO >= len(tank):
            break
        after = tank[index + RATIO + 1] if index + RATIO + 1 < len(tank) else math.inf
        if not tank[index + RATIO] < stop <= after:
            raise BenchError(f"{name}: the feedback cycle from {start * 1e9:.3f} ns does not hold {RATIO} tank periods")
        first, last = tank[index], tank[index + RATIO]
        periods.append((last - first, oscillator.cycle_average(times, control, first, last)))
    return periods


# A short pump-off run: the jump of vctrl's mean in the first tank cycle, and the tank period over
# PROBE_PERIODS tank periods from PROBE_FROM with vctrl's mean over them. At ff_n40C_1v89 the period
# read from the first nanoseconds was 21 ppm away from the settled macro's.
def probe_run(name, band, trim, vctrl, offset, tank, span):
    spice(name, core_deck(band, trim, 0, clock(REFERENCE), from_tank(tank, vctrl, offset)) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap itl1={OPERATING_ITERATIONS}
save v(xcore.outp) v(xcore.outn) v(vctrl)
tran 1p {span:.4e} 0 {CORE_STEP:.1e}
let tank = v(xcore.outp) - v(xcore.outn)
wrdata {name}.txt tank v(vctrl)
.endc
""", [CORE])
    data = WORK / f"{name}.txt"
    crossings = edges(data, "tank", 0.0)
    if len(crossings) < 2:
        raise BenchError(f"{name}: {len(crossings)} tank crossings")
    table = oscillator.read_table(data)
    times, control = table["time"], table["v(vctrl)"]
    jump = oscillator.cycle_average(times, control, crossings[0], crossings[1]) - (vctrl - offset)
    if len(crossings) < PROBE_FROM + PROBE_PERIODS + 1:
        return jump, None, None
    first, last = crossings[PROBE_FROM], crossings[PROBE_FROM + PROBE_PERIODS]
    return jump, (last - first) / PROBE_PERIODS, oscillator.cycle_average(times, control, first, last)


# The check runs the macro with the pump off from the oscillator's state, so that the varactor gates,
# vctrl and the filter settle together, and takes the macro's own state at the peak of the coil
# current that puts the next feedback edge FIRST_FB later. The ten cycles start from that state, and
# the check judges the same run's next CHECK_PERIODS feedback cycles. At ff_n40C_1v89 the jump is
# 26 mV, and a check started straight from the oscillator's state drifted 27 ppm over three feedback
# cycles while its gates settled to the new vctrl.
def macro_check(name, band, trim, vctrl, offset, tank):
    conditions = from_tank(tank, vctrl, offset)
    saves = " ".join(f"v({node})" for node in sorted(conditions))
    span = MACRO_SETTLE + 2 * TREF + CHECK_PERIODS * TREF
    spice(name, core_deck(band, trim, 0, clock(REFERENCE), conditions) + f"""
.control
set num_threads=1
set filetype=binary
option method=trap itl1={OPERATING_ITERATIONS}
save {saves} v(xcore.fb) v(xcore.ref) l.xcore.xcoil.lcoil#branch
tran 1p {span:.4e} {MACRO_SETTLE - TREF:.4e} {CORE_STEP:.1e}
write {name}.raw
.endc
""", [CORE])
    record = oscillator.read_raw(WORK / f"{name}.raw")
    times = record["time"]
    coil = next((values for key, values in record.items() if key.lower() in
                 ("i(l.xcore.xcoil.lcoil)", "l.xcore.xcoil.lcoil#branch")), None)
    missing = [node for node in conditions if f"v({node})" not in record]
    if coil is None or "v(xcore.fb)" not in record or "v(xcore.ref)" not in record or missing:
        raise BenchError(f"{name}: coil current, fb, ref or {', '.join(missing[:3])} missing from the record")
    fb = rising(times, record["v(xcore.fb)"], VDD / 2)
    ref = rising(times, record["v(xcore.ref)"], VDD / 2)
    edge = next((t for t in fb if t >= MACRO_SETTLE - TREF / 2), None)
    if edge is None or not ref:
        raise BenchError(f"{name}: no feedback or reference edge after the settling part")
    instant = oscillator.coil_peak(times, coil, edge + TREF - FIRST_FB)
    state = {node: oscillator.interpolate(times, record[f"v({node})"], instant) for node in conditions}

    tank_wave = [p - n for p, n in zip(record["v(xcore.outp)"], record["v(xcore.outn)"])]
    later = [t for t in fb if t > instant]
    periods = feedback_periods(name, times, tank_wave, record["v(vctrl)"], later)
    latency = (ref[-1] - REFERENCE) % TREF
    return state, [t - instant for t in later], periods, latency


def ppm(period):
    return (period / TREF - 1) * 1e6


def local_slope(band_table, vctrl):
    for (v1, f1), (v2, f2) in zip(band_table, band_table[1:]):
        if vctrl <= v2:
            break
    return (f2 - f1) / (v2 - v1)


# The tank is settled at the fit's vctrl, and short runs of the macro there give the jump of vctrl in
# the first tank cycle and the macro's frequency offset from the oscillator with its loads. The tank is
# then settled again at each new vctrl, from its last state, until that offset puts the middle of the
# check within PREDICT_PPM, and a pump-off run checks it. Both its first and its last feedback period
# must lie within START_PPM of the reference period. The tank still drifts by up to 1.5 ppm/ns at
# ss_125C_1v71, so the target is the check's middle, and each settled run is stepped ahead of the
# drift that its own span will add.
def start_in_lock(band, trim, vstart, band_table, initial):
    state = oscillator.corrected_conditions(band, vstart, initial, "tank_probe", work=WORK, header=HEADER,
                                            netlist=NETLIST, vdd=VDD)
    state, tank_frequency, drift = settle_tank("tank0", band, vstart, state, TANK_SPAN)
    centre = drift * (CHECK_PERIODS - 1) * TREF / 2

    offset, _, _ = probe_run("jump", band, trim, vstart, 0.0, state, 0.6e-9)
    span = (PROBE_FROM + PROBE_PERIODS + 1.5) / FTARGET
    jump, cycle, level = probe_run("probe", band, trim, vstart, offset, state, span)
    if cycle is None:
        raise BenchError(f"probe: fewer than {PROBE_FROM + PROBE_PERIODS + 1} tank crossings")
    slope = local_slope(band_table, level)
    difference = 1 / cycle - slope * (level - vstart) - tank_frequency
    note(f"tank at vctrl {vstart:.5f} V: {tank_frequency / 1e9:.6f} GHz, drifting {drift / FTARGET * 1e-3:+.3f} ppm/ns")
    note(f"start probe at vctrl {vstart:.5f} V: vctrl jumped {offset * 1e3:+.2f} mV in the first tank cycle, and "
         f"{(jump - offset) * 1e3:+.2f} mV from its target with that offset; the tank period is "
         f"{ppm(cycle * RATIO):+.1f} ppm at a mean vctrl of {level:.5f} V, {difference / FTARGET * 1e6:+.1f} ppm in "
         "frequency from the oscillator with its loads")
    offset = jump
    vctrl, frequency = vstart, tank_frequency
    runs, tanks = 2, 1

    for count in range(1, START_ROUNDS + 1):
        for attempt in range(TANK_RUNS + 1):
            error = frequency + difference + centre - FTARGET
            if attempt == TANK_RUNS or attempt and abs(error) <= PREDICT_PPM * 1e-6 * FTARGET:
                break
            span = RESETTLE_SPANS[min(attempt, len(RESETTLE_SPANS) - 1)]
            vctrl -= (error + drift * span) / slope
            state, frequency, _ = settle_tank(f"tank{tanks}", band, vctrl, state, span)
            note(f"tank settled at vctrl {vctrl:.5f} V: {frequency / 1e9:.6f} GHz, "
                 f"a feedback period of {ppm(RATIO / (frequency + difference)):+.1f} ppm expected on the macro, "
                 f"{ppm(RATIO / (frequency + difference + centre)):+.1f} ppm in its middle")
            tanks += 1
            # Neighbouring settled runs differ by the tank's own slow drift, so the slope spans the whole way.
            if abs(vctrl - vstart) > 1e-3:
                slope = (frequency - tank_frequency) / (vctrl - vstart)

        conditions, fb, periods, latency = macro_check(f"check{count}", band, trim, vctrl, offset, state)
        runs += 1
        if len(periods) < CHECK_PERIODS:
            raise BenchError(f"check{count}: {len(periods)} feedback cycles after the settled state")
        periods = periods[:CHECK_PERIODS]
        first, final = ppm(periods[0][0]), ppm(periods[-1][0])
        note(f"start check {count} at vctrl {vctrl:.5f} V (vctrl {conditions['vctrl']:.5f} V in the ten cycles' state): "
             "feedback periods " + " ".join(f"{ppm(p):+.1f}" for p, _ in periods) + " ppm, mean vctrl "
             + " ".join(f"{v:.5f}" for _, v in periods[:1] + periods[-1:]) + " V in the first and last")
        if abs(first) <= START_PPM and abs(final) <= START_PPM:
            return vctrl, fb, latency, conditions, first, final - first, runs, slope

        # the check's own mean period gives the macro's offset again
        mean = sum(p for p, _ in periods) / len(periods)
        level = sum(v for _, v in periods) / len(periods)
        difference = RATIO / mean - slope * (level - vctrl) - frequency
        centre = 0.0
    raise BenchError(f"the first and last feedback periods are not within {START_PPM:g} ppm after {START_ROUNDS} "
                     "checks")


# TEN-CYCLE RUNS
# The pump's devices on vctrl are read from the netlist that this run simulates.
def pump_probes():
    probes = []
    inside = False
    nested = 0
    for line in Path(NETLIST).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            if inside:
                nested += 1
            elif len(fields) > 1 and fields[1].lower() == "cp":
                inside = True
            continue
        if word == ".ends":
            if nested:
                nested -= 1
            elif inside:
                break
            continue
        if not inside or nested or not word.startswith("x") or len(fields) < 6:
            continue
        model = fields[5].lower()
        if not model.startswith("sky130_fd_pr__") or "fet" not in model:
            continue
        drain, source = fields[1].lower(), fields[3].lower()
        if "vctrl" not in (drain, source):
            continue
        # ngspice gives id into the drain of an nfet and out of the drain of a pfet.
        vector = f"@m.xcore.xcp.{fields[0].lower()}.m{model}[id]"
        sign = 1 if "pfet" in model else -1
        probes.append((vector, sign if drain == "vctrl" else -sign))
    if not probes:
        raise BenchError("no pump device found on vctrl in the cp of the simulated netlist")
    return probes


CYCLE = re.compile(r"cycle at ([-+0-9.eE]+) ns error ([-+0-9.eE]+) ps charge ([-+0-9.eE]+) fC "
                   r"fb count (\d+) ref count (\d+)(.*)")


# Reference edges are placed ERROR ahead of the feedback edges of the last correction run, from the
# first one on, because a feedback edge without its reference edge would pump down for a whole period.
# The full runs also read the 20-80 % times of fb and of div8_tspc's q3 at the fifth fb edge.
EDGES = (("fb", "v(xcore.fb)"), ("q3", "v(xcore.xdiv8.q3)"))


def ten_cycles(error, band, trim, start, label, cycles=10):
    fb, latency, conditions = start
    first = fb[0] - error
    delay = first - latency
    if delay < 0:
        raise BenchError(f"the first reference edge would be needed {-delay * 1e12:.0f} ps before the start")
    judged = first + TREF
    last = first + (cycles + 1) * TREF
    name = f"tencycle_{label}"
    probes = pump_probes()
    pump = " + ".join(f"({sign})*{vector}" for vector, sign in probes)
    saves = " ".join(vector for vector, _ in probes)
    low, high = 0.2 * VDD, 0.8 * VDD
    full = cycles >= 10
    edge_lines = "".join(f"meas tran {edge}rise trig {node} val={low} rise=5 targ {node} val={high} rise=5\n"
                         f"meas tran {edge}fall trig {node} val={high} fall=5 targ {node} val={low} fall=5\n"
                         for edge, node in EDGES) if full else ""
    text = spice(name, core_deck(band, trim, 1, clock(delay), conditions) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) v(vctrl) i(vdd) {saves}{" v(xcore.xdiv8.q3)" if full else ""}
tran 1p {last + 1e-9:.5e} 0 {CORE_STEP:.1e}
let icp = {pump}
wrdata {name}.txt v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) icp
meas tran ivdd avg i(vdd) from={last - min(cycles, 8) * TREF:.5e} to={last:.5e}
{edge_lines}.endc
""", [CORE])
    match = re.search(r"ivdd\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"{name}: supply current not measured")
    edge_times = {}
    if full:
        for edge, _ in EDGES:
            for way in ("rise", "fall"):
                found = re.search(rf"^{edge}{way}\s*=\s*([-+0-9.eE]+)", text, re.M)
                if not found:
                    raise BenchError(f"{name}: {edge} {way} time not measured")
                edge_times[f"{edge}_{way}"] = float(found.group(1))
    values, detail = measure("cycles", WORK / f"{name}.txt", "--ref", "v(xcore.ref)",
                             "--fb", "v(xcore.fb)", "--oscp", "v(xcore.outp)",
                             "--oscn", "v(xcore.outn)", "--icp", "icp", "--vth", VDD / 2,
                             "--from", judged - 0.5e-9)
    cycles = [CYCLE.match(line) for line in detail.splitlines()]
    if not cycles or not all(cycles):
        raise BenchError(f"{name}: unreadable cycle detail from pllmeas")
    values["power_mw"] = -float(match.group(1)) * VDD * 1e3
    values["first_error_ps"] = float(cycles[0].group(2))

    # charge of the unjudged first cycle, ahead of the first judged window
    table = oscillator.read_table(WORK / f"{name}.txt")
    times, current = table["time"], table["icp"]
    stop = judged - TREF / 2
    values["early_charge"] = sum((current[k] + current[k - 1]) / 2 * (times[k] - times[k - 1])
                                 for k in range(1, len(times)) if times[k] <= stop)
    values["first_reference"] = first
    values["edges"] = edge_times
    values["mean_error"] = sum(float(cycle.group(2)) for cycle in cycles) / len(cycles) * 1e-12
    values["mean_charge"] = sum(float(cycle.group(3)) for cycle in cycles) / len(cycles) * 1e-15
    return label, values, cycles


# The errors that the measured charges alone give. Each cycle's net charge, taken as a kick at its
# reference edge, goes into C2 with the capacitance on vctrl, beside R in series with C1. The tank
# frequency follows vctrl through the local Kvco, and each feedback edge moves by the integral of
# that frequency change over the tank frequency.
def charge_trajectory(values, cycles, kvco, resistance, c1, c2):
    total = c1 + c2
    tau = resistance * c1 * c2 / total
    kicks = [(values["first_reference"], values["early_charge"])]
    kicks += [(float(cycle.group(1)) * 1e-9, float(cycle.group(3)) * 1e-15) for cycle in cycles]

    def shift(instant):
        moved = 0.0
        for kick_time, charge in kicks:
            if kick_time < instant - 1e-12:
                elapsed = instant - kick_time
                moved += charge * (elapsed / total + c1 / (c2 * total) * tau * (1 - math.exp(-elapsed / tau)))
        return -kvco / FTARGET * moved

    start = float(cycles[0].group(1)) * 1e-9
    first = float(cycles[0].group(2)) * 1e-12
    return [first + shift(float(cycle.group(1)) * 1e-9) - shift(start) for cycle in cycles]


def report_cycles(label, error, values, cycles):
    note(f"{label} run ({error * 1e12:+.1f} ps placed): first judged error {values['first_error_ps']:.3f} ps, "
         f"count_errors {values['count_errors']:.0f}, wrong_sign {values['wrong_sign']:.0f}, "
         f"corrections {values['corrections']:.0f}, {values['power_mw']:.4g} mW")
    for cycle in cycles:
        note(f"{label}: {cycle.group(0)}")
    odd = [cycle for cycle in cycles if int(cycle.group(5)) != RATIO]
    note(f"{label}: {len(odd)} cycles with other than {RATIO} oscillator cycles between reference edges "
         "(not judged)")
    for cycle in cycles:
        if "wrong sign" in cycle.group(6):
            note(f"{label}: wrong sign at {cycle.group(1)} ns, error {cycle.group(2)} ps, "
                 f"charge {cycle.group(3)} fC")


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    for tool in (PLLMEAS, MODEL):
        if not tool.exists():
            raise BenchError(f"{tool} is missing: run make first")
    vmid = VDD / 2
    corner = Corner()
    started = time.time()
    grid = [0.4, (0.4 + vmid) / 2, vmid, (vmid + 1.3) / 2, 1.3]

    with concurrent.futures.ThreadPoolExecutor(8) as lanes:
        capacitance = lanes.submit(in_lane, INPUTS, "model inputs", vctrl_capacitance, corner, grid)

        LANE.label = "band search"
        print("stage: band search", flush=True)
        initial = oscillator.initial_conditions(work=WORK, header=HEADER, netlist=NETLIST, vdd=VDD)
        band, middle = choose_band(vmid, initial)

        LANE.label = "fit"
        print("stage: fit", flush=True)
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = {v: pool.submit(in_lane, CRITICAL, "fit", oscillator_run, band, v, initial)
                    for v in grid if v != vmid}
            table = {v: runs[v].result().freq_hz for v in runs}
        table[vmid] = middle.freq_hz
        band_table = sorted(table.items())
        for v, f in band_table:
            note(f"band {band}: {f / 1e9:.5f} GHz at vctrl {v:.3f} V")
        kvco = (table[grid[3]] - table[grid[1]]) / (grid[3] - grid[1])
        kvco_mhz = abs(kvco) / 1e6
        # the logic's rule, g Icp Kvco on its target, with g from the trim table's generator
        trim = min(max(round(LOOP_GAIN_TARGET / DETECTOR_PUMP_GAIN / kvco_mhz / 8 - 12), 0), 15)
        tdiv = middle.divider_delay_s
        vstart = lock_voltage(band_table)
        caps = capacitance.result()
        cin = blocks.interpolate([v for v, _, _ in caps], [cv for _, cv, _ in caps], vstart)
        c_vctrl = blocks.interpolate([v for v, _, _ in caps], [cv + cp for _, cv, cp in caps], vstart)
        figure("band", band)
        figure("fmid_ghz", middle.freq_hz / 1e9)
        figure("kvco_mhz_per_v", kvco_mhz)
        figure("trim", trim)
        figure("div_delay_ps", tdiv * 1e12)
        figure("vtune_cap_ff", cin * 1e15)
        figure("vfit_v", vstart)
        note(f"band search and fit: {(time.time() - started) / 60:.2f} min wall")

        # The settling run, the transistor runs and the model's inputs all start from the fit.
        print("stage: settling run, ten cycles and model inputs", flush=True)
        settling = lanes.submit(in_lane, CRITICAL, "settling run", settling_run, band_table, trim, cin, tdiv, vstart)
        transistor = lanes.submit(in_lane, TRANSISTOR, "ten cycles", transistor_runs, band, trim, vstart, band_table,
                                 initial)
        inputs = lanes.submit(in_lane, INPUTS, "model inputs", model_inputs, corner, trim, vstart, c_vctrl)
        decks = {"bench/pfd_timing.sp": ["pfd_overlap_ps", "pfd_recover_ps", "pfd_predict_ps"],
                 "bench/lockdet_window.sp": ["lockdet_window_ps"],
                 "bench/lpf_ac.sp": ["lpf_r_kohm", "lpf_c1_pf", "lpf_c2_pf"]}
        early = [lanes.submit(in_lane, INPUTS, "model inputs", corner.deck, path, (), names, Path(path).stem)
                 for path, names in decks.items()]

        settle, vlock, settled = settling.result()
        figure("settled", settle["settled"])
        figure("settle_us", settle["settle_us"])
        figure("final_error_ps", settle["final_error_ps"])
        figure("fb_ppm", settle["fb_ppm"])
        figure("vlock_v", vlock)
        note(f"settling run: first error {settled[0] * 1e12:.2f} ps at the detector's pins with the pump on")

        found, leakage, curve, ratio, (iup, idn), curve_edges = inputs.result()
        for job in early:
            found.update(job.result())
        note(f"pump at trim {trim}, {vstart:.3f} V: Iup {iup * 1e6:.2f} uA, Idn {idn * 1e6:.2f} uA, slope near zero "
             f"{ratio:.3f} of Icp; " + " ".join(f"{p * 1e12:+.1f}ps:{q * 1e15:+.2f}fC" for p, q in curve))
        pump_dc = {code: (iup, idn) for code in range(16)}
        scalars = {
            "vdd": VDD, "temperature": corner.temp, "fref": FREF, "ratio": RATIO,
            "reset_width": found["pfd_overlap_ps"] * 1e-12,
            "block_window": max(found["pfd_recover_ps"], 0.0) * 1e-12,
            "block_latency": max(found["pfd_predict_ps"], 0.0) * 1e-12,
            "sampling_delay": 1 / (2 * FREF), "div_delay": tdiv,
            "lock_window": found["lockdet_window_ps"] * 1e-12,
            "preset_tau": found["vpreset_tau_us"] * 1e-6,
            "r_filter": found["lpf_r_kohm"] * 1e3, "c1": found["lpf_c1_pf"] * 1e-12, "c2": found["lpf_c2_pf"] * 1e-12,
            "c_vctrl": c_vctrl, "pump_leakage": leakage, "vco_bias_sensitivity": 0.0,
        }
        parameters = WORK / "loop_model.par"
        parameters.write_text(parameter_text(scalars, pump_dc, curve, trim, band, band_table))
        modelled = model_step(parameters, band, trim, vstart, INITIAL_ERROR)
        rms_pct, peak_pct, count = compare(settled, modelled, INITIAL_ERROR)
        note(f"model against the settling run over {count} reference edges: rms difference {rms_pct:.2f} % "
             f"of the rms response, largest difference {peak_pct:.2f} % of the step")
        figure("model_rms_pct", rms_pct)
        figure("model_peak_pct", peak_pct)
        figure("model_error_pct", max(rms_pct, peak_pct))

        start_ppm, drift_ppm, runs, vctrl, slope, zero, placement, results = transistor.result()
    figure("start_ppm", start_ppm)
    figure("drift_ppm", drift_ppm)
    figure("correction_runs", runs)
    figure("start_vctrl_v", vctrl)
    worst = 0.0
    for error, (label, values, cycles) in zip(TEN_ERRORS, results):
        report_cycles(label, placement + error, values, cycles)
        figure("first_error_ps", values["first_error_ps"])
        expected = charge_trajectory(values, cycles, slope, found["lpf_r_kohm"] * 1e3, found["lpf_c1_pf"] * 1e-12,
                                     found["lpf_c2_pf"] * 1e-12 + c_vctrl)
        measured = [float(cycle.group(2)) * 1e-12 for cycle in cycles]
        note(f"{label}: errors {' '.join(f'{e * 1e12:.2f}' for e in measured)} ps, from the charges alone "
             f"{' '.join(f'{e * 1e12:.2f}' for e in expected)} ps (Kvco {slope / 1e6:.2f} MHz/V, "
             f"{values['early_charge'] * 1e15:+.3f} fC before the first judged cycle)")
        worst = max(worst, max(abs(m - e) for m, e in zip(measured, expected)))
    figure("charge_trajectory_ps", worst * 1e12)
    for name in ("count_errors", "wrong_sign", "corrections"):
        figure(name, sum(values[name] for _, values, _ in results))
    figure("power_mw", max(values["power_mw"] for _, values, _ in results))

    # PLACEMENT ABOUT THE ZERO-CHARGE PHASE
    figure("zero_charge_ps", zero * 1e12)
    note(f"ten-cycle runs placed at {placement * 1e12 + TEN_ERRORS[0] * 1e12:+.2f} and "
         f"{placement * 1e12 + TEN_ERRORS[1] * 1e12:+.2f} ps")
    for label, values, _ in results:
        figure(f"mean_error_{label}_ps", values["mean_error"] * 1e12)
        figure(f"mean_charge_{label}_fc", values["mean_charge"] * 1e15)
    figure("zero_crossing_ps", zero_crossing(results) * 1e12)
    note(f"the model's pump curve crosses zero at {curve_zero(curve) * 1e12:+.2f} ps")

    # SLOPE AGAINST THE MODEL'S
    (_, late, _), (_, early, _) = results
    span = late["mean_error"] - early["mean_error"]
    loop_slope = (late["mean_charge"] - early["mean_charge"]) / span
    model_slope = (curve_charge(curve, late["mean_error"]) - curve_charge(curve, early["mean_error"])) / span
    difference = 100 * (model_slope - loop_slope) / loop_slope
    note(f"slope over {early['mean_error'] * 1e12:+.2f} to {late['mean_error'] * 1e12:+.2f} ps: ten cycles "
         f"{loop_slope * 1e3:.4f} fC/ps, model's curve {model_slope * 1e3:.4f} fC/ps ({difference:+.1f} %)")
    figure("ten_cycle_slope_fc_per_ps", loop_slope * 1e3)
    figure("model_slope_fc_per_ps", model_slope * 1e3)
    figure("slope_error_pct", abs(difference))

    # FEEDBACK EDGE
    loop_edges = late["edges"]
    for edge in ("fb", "q3"):
        note(f"{edge} 20-80 % rise and fall: ten cycles {loop_edges[edge + '_rise'] * 1e12:.1f} and "
             f"{loop_edges[edge + '_fall'] * 1e12:.1f} ps, pump curve {curve_edges[edge + '_rise'] * 1e12:.1f} and "
             f"{curve_edges[edge + '_fall'] * 1e12:.1f} ps")
    for way in ("rise", "fall"):
        figure(f"fb_{way}_loop_ps", loop_edges["fb_" + way] * 1e12)
        figure(f"fb_{way}_curve_ps", curve_edges["fb_" + way] * 1e12)

    # Whatever no deck of the bench's own took (pllmeas, mica_model) is put with the model inputs.
    CPU["model inputs"] = CPU.get("model inputs", 0.0) + max(child_cpu() - sum(CPU.values()), 0.0)
    for name in ("band search", "fit", "settling run", "ten cycles", "model inputs"):
        figure("cpu_" + name.replace(" ", "_") + "_min", CPU.get(name, 0.0) / 60)
    figure("cpu_total_min", sum(CPU.values()) / 60)
    for label, finished in sorted(FINISHED.items(), key=lambda item: item[1]):
        note(f"{label} done {(finished - started) / 60:.2f} min after the start")
    figure("wall_min", (time.time() - started) / 60)


# ZERO-CHARGE PHASE
# Where the charges of two runs cross zero, from their mean phase errors and mean charges a cycle
def zero_crossing(runs):
    (e1, q1), (e2, q2) = [(values["mean_error"], values["mean_charge"]) for _, values, _ in runs]
    if q1 == q2:
        raise BenchError("the two runs carry the same mean charge")
    return e1 - q1 * (e2 - e1) / (q2 - q1)


# Two short runs of the ten-cycle deck on either side of the loop's rest phase give the phase at which
# this loop's net charge is zero. The ten-cycle runs are then placed about it, with the probes' own
# offset from their placement at the first judged edge taken out.
def zero_charge(band, trim, start):
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(in_lane, TRANSISTOR, "ten cycles", ten_cycles, error, band, trim, start,
                            f"zero{index}", ZERO_CYCLES) for index, error in enumerate(ZERO_PROBES)]
        probes = [job.result() for job in jobs]
    zero = zero_crossing(probes)
    offset = sum(error - values["first_error_ps"] * 1e-12
                 for error, (_, values, _) in zip(ZERO_PROBES, probes)) / len(probes)
    for error, (label, values, cycles) in zip(ZERO_PROBES, probes):
        note(f"zero-charge probe placed at {error * 1e12:+.0f} ps: "
             + ", ".join(f"{float(cycle.group(2)):.2f} ps {float(cycle.group(3)):+.3f} fC" for cycle in cycles))
    return zero, zero + offset, probes


# The settled tank, its pump-off checks and the ten cycles, which need the fit and not the settling run
def transistor_runs(band, trim, vstart, band_table, initial):
    vctrl, fb, latency, conditions, first, drift, runs, slope = start_in_lock(band, trim, vstart, band_table,
                                                                              initial)
    start = (fb, latency, conditions)
    zero, placement, _ = zero_charge(band, trim, start)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(in_lane, TRANSISTOR, "ten cycles", ten_cycles, placement + error, band, trim, start,
                            "late" if error > 0 else "early")
                for error in TEN_ERRORS]
        return first, drift, runs, vctrl, slope, zero, placement, [job.result() for job in jobs]


if __name__ == "__main__":
    try:
        main()
    except (BenchError, blocks.BenchError, pump.BenchError, oscillator.OscillatorError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
