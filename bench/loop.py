#!/usr/bin/env python3
import concurrent.futures
import contextlib
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscillator  # noqa: E402

ROOT = Path.cwd()
HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
WORK = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
CORE = ROOT / "netlist/mica_lock_core.spice"
BEHAVIOURAL = ROOT / "bench/behav/vcodiv_behav.spice"
PLLMEAS = ROOT / "build/bin/pllmeas"

FREF = 250e6
TREF = 1 / FREF
RATIO = 16
FTARGET = RATIO * FREF
ICP_KVCO = 13500.0          # uA MHz/V, the trim target
SETTLE_SPAN = 3e-6
INITIAL_ERROR = 1e-9
TEN_ERRORS = (30e-12, -30e-12)
START_PPM = 20.0
CORRECTION_RUNS = 5
CORRECTION_SPAN = 14e-9     # four feedback edges
FIRST_FB = 1.3e-9           # first feedback edge of a core run after its start
REFERENCE = 0.5e-9          # first reference edge at its source in the correction runs
CORE_STEP = 4e-12           # step limit of the whole-macro runs
WORKERS = max(1, int(os.environ.get("LOOP_WORKERS", "4")))


class BenchError(Exception):
    pass


def note(text):
    print("note: " + text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextlib.contextmanager
def stage(name, cpu):
    print(f"stage: {name}", flush=True)
    before = child_cpu()
    yield
    cpu[name] = child_cpu() - before
    note(f"{name} took {cpu[name] / 60:.2f} CPU minutes")


# SIMULATION

def spice(name, body, extra=()):
    deck = WORK / f"{name}.sp"
    includes = [HEADER, NETLIST, *map(str, extra)]
    text = [f"{name}"] + [f".include {path}" for path in includes] + [body.strip(), ".end", ""]
    deck.write_text("\n".join(text))
    log = WORK / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, stdout=out,
                                stderr=subprocess.STDOUT).returncode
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
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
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
            runs = {code: pool.submit(oscillator_run, code, vmid, initial) for code in probes}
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


def vtune_capacitance():
    name = "vco_vtune"
    body = f"""
Vdd vdd 0 {VDD}
Vib ibsrc 0 {VDD}
Rib ibsrc ibias {(VDD - 0.7) / 100e-6:.0f}
Xvco outp outn vt 0 0 0 0 vdd ibias vdd 0 vco
Xcoil outp outn 0 coil
Vt vt 0 dc {VDD / 2} ac 1
.control
set num_threads=1
ac lin 3 1meg 3meg
let cin = -imag(i(vt))/(2*pi*frequency)
print cin[1]
.endc
"""
    text = spice(name, body)
    match = re.search(r"cin\[1\]\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError("vtune capacitance not printed")
    return float(match.group(1))


# SETTLING RUN

def settling_run(band_table, trim, cin, tdiv):
    vmid = VDD / 2
    first_ref = 1e-9
    t_fb = first_ref + INITIAL_ERROR
    phase0 = -((FREF * (t_fb - tdiv)) % 1.0)
    points = " ".join(f"v{i + 1}={v:.4f} f{i + 1}={f:.6e}" for i, (v, f) in enumerate(band_table))
    body = f"""
Vdd vdd 0 {VDD}
Vref refsrc 0 pulse(0 {VDD} {first_ref - 20e-12:.4e} 40p 40p {TREF / 2 - 40e-12:.4e} {TREF:.4e})
Rref refsrc refin 200
Xrefbuf refin ref vdd 0 refbuf
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xlockdet up dn lk vdd 0 lockdet
Xcp up upb dn dnb t3 t2 t1 t0 en_cp vctrl vdd 0 cp
Xlpf vctrl 0 lpf
Xvpreset vctrl sel_lo sel_mid sel_hi vdd 0 vpreset
Xbias vdd ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias
{controls(0, trim, 1)}
Clk lk 0 5f
* bias loads, the consumers' input diodes
XLvco ibias_vco ibias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdiv ibias_div ibias_div 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLout ibias_out ibias_out 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xosc vctrl fb vdd 0 vcodiv_behav fref={FREF} ratio={RATIO} phase0={phase0:.6f} cin={cin:.4e} tdiv={tdiv:.4e}
+ {points}
.ic v(vctrl)={vmid:.4f}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p {SETTLE_SPAN} 0 100p
wrdata settle.txt v(ref) v(fb) v(vctrl)
.endc
"""
    spice("settle", body, [BEHAVIOURAL])
    values, _ = measure("settle", WORK / "settle.txt", "--ref", "v(ref)", "--fb", "v(fb)",
                        "--vth", VDD / 2, "--fref", FREF)
    vlock = final_value(WORK / "settle.txt", "v(vctrl)", 0.5e-6)
    return values, vlock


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


# SETTLED TANK
# The oscillator with its loads is settled at the lock band and voltage, and its state is taken at
# the peak of the coil current that puts the next feedback edge FIRST_FB after the start. The
# detector then gets its first reference edge well clear of time zero, and the first judged edge
# lies a whole reference period later.
INSTANCES = {"xbuf": "xoutbuf", "xcount": "xdivcount"}
PORTS = {"clkout", "clk_count"}


def tank_start(band, vctrl):
    oscillator.settled_run(band=band, vctrl=vctrl, work=WORK, header=HEADER, netlist=NETLIST, vdd=VDD,
                           name="tank")
    record = oscillator.read_raw(WORK / "tank.raw")
    times = record["time"]
    coil = next((values for key, values in record.items() if key.lower().startswith("l.xcoil.")
                 or key.lower() == "i(l.xcoil.lcoil)"), None)
    if coil is None or "v(fb)" not in record:
        raise BenchError("coil current or feedback missing from the settled record")
    fb = rising(times, record["v(fb)"], VDD / 2)
    usable = [t for t in fb if t + TREF - FIRST_FB + 1e-9 < times[-1]]
    if not usable:
        raise BenchError("no feedback edge in the settled record to start from")
    instant = oscillator.coil_peak(times, coil, usable[-1] + TREF - FIRST_FB)

    conditions = {}
    for key, values in record.items():
        if not key.startswith("v(") or "#" in key:
            continue
        node = oscillator.node_name(key)
        if oscillator.FREE_NODES.fullmatch(node):
            continue
        conditions[core_node(node)] = oscillator.interpolate(times, values, instant)
    return conditions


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
# from the settled tank with the detector cleared.
def core_deck(band, trim, en_cp, reference, vctrl, initial):
    conditions = "\n".join(f".ic v({node})={value:.6f}" for node, value in sorted(initial.items()))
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
.ic v(vctrl)={vctrl:.5f} v(xcore.xpfd.xref.x)={VDD} v(xcore.xpfd.xfb.x)={VDD}
{conditions}
"""


# START IN LOCK
# vctrl is corrected by Newton steps with the fitted Kvco until the feedback period of the core
# lies within START_PPM of the reference period. The pump is off in these runs.
def correction_run(index, band, trim, vctrl, initial):
    name = f"correct{index}"
    spice(name, core_deck(band, trim, 0, clock(REFERENCE), vctrl, initial) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(xcore.outp) v(xcore.outn) v(xcore.ref) v(xcore.fb)
tran 1p {CORRECTION_SPAN:.4e} 0 {CORE_STEP:.1e}
wrdata {name}.txt v(xcore.outp) v(xcore.outn) v(xcore.ref) v(xcore.fb)
.endc
""", [CORE])
    data = WORK / f"{name}.txt"
    fb = edges(data, "v(xcore.fb)")
    ref = edges(data, "v(xcore.ref)")
    if len(fb) < 3 or not ref:
        raise BenchError(f"{name}: {len(fb)} feedback and {len(ref)} reference edges")
    values, _ = measure("freq", data, "--col", "v(xcore.outp)", "--col2", "v(xcore.outn)", "--vth", 0,
                        "--from", fb[0])
    return fb, RATIO / values["freq_hz"], ref[0] - REFERENCE


# The period is taken as RATIO tank periods over the run, because single feedback edges carry a few
# tenths of a picosecond of interpolation noise, which is 100 ppm of one period.
def start_in_lock(band, trim, vctrl, kvco, initial):
    for index in range(1, CORRECTION_RUNS + 1):
        fb, period, latency = correction_run(index, band, trim, vctrl, initial)
        ppm = (period / TREF - 1) * 1e6
        note(f"correction run {index}: vctrl {vctrl:.5f} V, feedback period {period * 1e12:.3f} ps "
             f"({ppm:+.1f} ppm) from the tank, feedback edges at {', '.join(f'{t * 1e9:.4f}' for t in fb)} ns")
        if abs(ppm) <= START_PPM:
            return vctrl, fb, period, ppm, latency, index
        vctrl += (FTARGET - RATIO / period) / kvco
    raise BenchError(f"the feedback period is not within {START_PPM:g} ppm after {CORRECTION_RUNS} runs")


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
def ten_cycles(error, band, trim, start):
    vctrl, fb, period, latency, initial = start
    label = "late" if error > 0 else "early"
    first = fb[0] - error
    delay = first - latency
    if delay < 0:
        raise BenchError(f"the first reference edge would be needed {-delay * 1e12:.0f} ps before the start")
    judged = first + TREF
    last = first + 11 * TREF
    name = f"tencycle_{label}"
    probes = pump_probes()
    pump = " + ".join(f"({sign})*{vector}" for vector, sign in probes)
    saves = " ".join(vector for vector, _ in probes)
    text = spice(name, core_deck(band, trim, 1, clock(delay), vctrl, initial) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) v(vctrl) i(vdd) {saves}
tran 1p {last + 1e-9:.5e} 0 {CORE_STEP:.1e}
let icp = {pump}
wrdata {name}.txt v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) icp
meas tran ivdd avg i(vdd) from={last - 8 * TREF:.5e} to={last:.5e}
.endc
""", [CORE])
    match = re.search(r"ivdd\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError(f"{name}: supply current not measured")
    values, detail = measure("cycles", WORK / f"{name}.txt", "--ref", "v(xcore.ref)",
                             "--fb", "v(xcore.fb)", "--oscp", "v(xcore.outp)",
                             "--oscn", "v(xcore.outn)", "--icp", "icp", "--vth", VDD / 2,
                             "--from", judged - 0.5e-9)
    cycles = [CYCLE.match(line) for line in detail.splitlines()]
    if not cycles or not all(cycles):
        raise BenchError(f"{name}: unreadable cycle detail from pllmeas")
    values["power_mw"] = -float(match.group(1)) * VDD * 1e3
    values["first_error_ps"] = float(cycles[0].group(2))
    return label, values, cycles


def report_cycles(label, error, values, cycles):
    note(f"{label} run ({error * 1e12:+.0f} ps placed): first judged error {values['first_error_ps']:.3f} ps, "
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
    if not PLLMEAS.exists():
        raise BenchError(f"{PLLMEAS} is missing: run make first")
    vmid = VDD / 2
    cpu = {}

    with stage("band search", cpu):
        before = child_cpu()
        initial = oscillator.initial_conditions(work=WORK, header=HEADER, netlist=NETLIST, vdd=VDD)
        note(f"settled oscillator took {(child_cpu() - before) / 60:.2f} CPU minutes")
        band, middle = choose_band(vmid, initial)

    with stage("fit", cpu):
        grid = [0.4, (0.4 + vmid) / 2, vmid, (vmid + 1.3) / 2, 1.3]
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = {v: pool.submit(oscillator_run, band, v, initial) for v in grid if v != vmid}
            table = {v: runs[v].result().freq_hz for v in runs}
        table[vmid] = middle.freq_hz
        band_table = sorted(table.items())
        for v, f in band_table:
            note(f"band {band}: {f / 1e9:.5f} GHz at vctrl {v:.3f} V")
        kvco = (table[grid[3]] - table[grid[1]]) / (grid[3] - grid[1])
        kvco_mhz = abs(kvco) / 1e6
        trim = min(max(round(ICP_KVCO / kvco_mhz / 8 - 12), 0), 15)
        tdiv = middle.divider_delay_s
        cin = vtune_capacitance()
    figure("band", band)
    figure("fmid_ghz", middle.freq_hz / 1e9)
    figure("kvco_mhz_per_v", kvco_mhz)
    figure("trim", trim)
    figure("div_delay_ps", tdiv * 1e12)
    figure("vtune_cap_ff", cin * 1e15)

    with stage("settling run", cpu):
        settle, vlock = settling_run(band_table, trim, cin, tdiv)
    figure("settled", settle["settled"])
    figure("settle_us", settle["settle_us"])
    figure("final_error_ps", settle["final_error_ps"])
    figure("fb_ppm", settle["fb_ppm"])
    figure("vlock_v", vlock)

    with stage("ten cycles", cpu):
        before = child_cpu()
        tank = tank_start(band, vlock)
        note(f"settled tank took {(child_cpu() - before) / 60:.2f} CPU minutes")
        before = child_cpu()
        vctrl, fb, period, ppm, latency, runs = start_in_lock(band, trim, vlock, kvco, tank)
        note(f"correction runs took {(child_cpu() - before) / 60:.2f} CPU minutes")
        figure("start_ppm", ppm)
        figure("correction_runs", runs)
        figure("start_vctrl_v", vctrl)
        start = (vctrl, fb, period, latency, tank)
        with concurrent.futures.ThreadPoolExecutor(min(WORKERS, 2)) as pool:
            jobs = [pool.submit(ten_cycles, error, band, trim, start) for error in TEN_ERRORS]
            results = [job.result() for job in jobs]
    for error, (label, values, cycles) in zip(TEN_ERRORS, results):
        report_cycles(label, error, values, cycles)
        figure("first_error_ps", values["first_error_ps"])
    for name in ("count_errors", "wrong_sign", "corrections"):
        figure(name, sum(values[name] for _, values, _ in results))
    figure("power_mw", max(values["power_mw"] for _, values, _ in results))

    for name, seconds in cpu.items():
        figure("cpu_" + name.replace(" ", "_") + "_min", seconds / 60)
    figure("cpu_total_min", sum(cpu.values()) / 60)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, oscillator.OscillatorError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
