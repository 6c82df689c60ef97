#!/usr/bin/env python3
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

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
VCO_SPAN = 40e-9            # fit runs; the varactor bias settles for 32 ns
VCO_SHORT = 16e-9           # band search runs
VCO_WINDOW = 8e-9           # measured at the end of each run
VCO_FROM = VCO_SPAN - VCO_WINDOW
SETTLE_SPAN = 3e-6
INITIAL_ERROR = 1e-9
TEN_ERROR = 30e-12
WORKERS = 5


class BenchError(Exception):
    pass


def note(text):
    print("note: " + text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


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


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def controls(band, trim, en_cp, sel=(0, 0, 0)):
    names = ["b3", "b2", "b1", "b0", "t3", "t2", "t1", "t0", "en_cp", "sel_lo", "sel_mid", "sel_hi"]
    levels = bits(band) + bits(trim) + [en_cp, *sel]
    lines = []
    for net, level in zip(names, levels):
        if isinstance(level, str):
            lines.append(f"V{net} {net} 0 {level}")
        else:
            lines.append(f"V{net} {net} 0 {level * VDD:.4f}")
    return "\n".join(lines)


# CORE DECK
# The whole transistor macro with a reference source behind 200 ohm and the logic's loads.
# The tank starts from a 0.1 V kick; 0.25 V stopped ngspice at ff_n40C_1v89 with a time step too small.
def core_deck(band, trim, en_cp, reference, vctrl, kick=0.1, sel=(0, 0, 0)):
    return f"""
Vdd vdd 0 {VDD}
Vref refsrc 0 {reference}
Rref refsrc refin 200
Xcore refin clkout clk_logic clk_count lk vctrl b3 b2 b1 b0 t3 t2 t1 t0
+ vdd vdd en_cp vdd sel_lo sel_mid sel_hi vdd 0 mica_lock_core
{controls(band, trim, en_cp, sel)}
Cclkout clkout 0 50f
Clogic clk_logic 0 10f
Ccount clk_count 0 10f
Clk lk 0 5f
.ic v(vctrl)={vctrl:.5f} v(xcore.outp)={0.9 + kick:.4f} v(xcore.outn)={0.9 - kick:.4f}
"""


# OSCILLATOR MEASUREMENTS
def vco_run(band, vctrl, span=None):
    span = span or VCO_SPAN
    name = f"vco_b{band}_v{int(round(vctrl * 1000))}_{int(span * 1e9)}ns"
    body = core_deck(band, 8, 0, "0", vctrl) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p {span} 0 4p
let tank_fall = v(xcore.outn) - v(xcore.outp)
let div2_out = v(xcore.div2p) - v(xcore.div2n)
let q1_fall = {VDD} - v(xcore.xdiv8.q1)
let q2_fall = {VDD} - v(xcore.xdiv8.q2)
wrdata {name}.txt v(xcore.outp) v(xcore.outn) tank_fall div2_out v(xcore.clk2g) q1_fall q2_fall v(xcore.fb)
.endc
"""
    spice(name, body, [CORE])
    data = WORK / f"{name}.txt"
    values, _ = measure("freq", data, "--col", "v(xcore.outp)", "--col2", "v(xcore.outn)",
                        "--vth", "0", "--from", span - VCO_WINDOW)
    return values["freq_hz"], data


def edges(data, column, threshold):
    _, text = measure("edges", data, "--col", column, "--vth", threshold)
    return [float(t) for t in text.split()]


# Each stage is timed from the edge of its own clock that made its output edge, the latest one
# before it, which holds while every stage is faster than its clock's period.
def divider_delay(data):
    chain = [("v(xcore.fb)", VDD / 2), ("q2_fall", VDD / 2), ("q1_fall", VDD / 2),
             ("v(xcore.clk2g)", VDD / 2), ("div2_out", 0), ("tank_fall", 0)]
    stages = [edges(data, column, threshold) for column, threshold in chain]
    late = [t for t in stages[0] if t > VCO_FROM]
    if not late:
        raise BenchError("no feedback edge after the oscillator settled")
    edge = late[0]
    for (column, _), times in zip(chain[1:], stages[1:]):
        before = [t for t in times if t < edge]
        if not before:
            raise BenchError(f"no {column} edge ahead of the divider's output edge")
        edge = before[-1]
    return late[0] - edge


# Band whose frequency at VDD/2 is nearest the target, found in rounds of three parallel short runs.
def choose_band(vmid):
    seen = {}
    low, high = -1, 16          # f(low) > target >= f(high); -1 and 16 stand for the ends
    while high - low > 1:
        probes = sorted({low + (high - low) * k // 4 for k in (1, 2, 3)} - {low, high})
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            runs = {code: pool.submit(vco_run, code, vmid, VCO_SHORT) for code in probes}
            for code in probes:
                seen[code] = runs[code].result()[0]
        for code in probes:
            if seen[code] > FTARGET:
                low = max(low, code)
            else:
                high = min(high, code)
    for code in sorted(seen):
        note(f"band {code}: {seen[code] / 1e9:.4f} GHz at vctrl {vmid:.3f} V, short run")
    candidates = [code for code in (low, high) if code in seen]
    return min(candidates, key=lambda code: abs(seen[code] - FTARGET))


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


# TEN-CYCLE RUN
def pump_probes():
    probes = []
    for line in (ROOT / "netlist/cp.spice").read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x") or len(fields) < 6:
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
        raise BenchError("no pump device found on vctrl in netlist/cp.spice")
    return probes


def ten_cycles(band, trim, vlock):
    warm = 40e-9
    pre = core_deck(band, trim, 0, f"pulse(0 {VDD} 1n 40p 40p {TREF / 2 - 40e-12:.4e} {TREF:.4e})", vlock)
    spice("tencycle_pre", pre + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
tran 1p {warm + 6e-9} 0 4p
wrdata tencycle_pre.txt v(refin) v(xcore.ref) v(xcore.fb)
.endc
""", [CORE])
    _, fb_text = measure("edges", WORK / "tencycle_pre.txt", "--col", "v(xcore.fb)", "--vth", VDD / 2)
    _, refin_text = measure("edges", WORK / "tencycle_pre.txt", "--col", "v(refin)", "--vth", VDD / 2)
    _, ref_text = measure("edges", WORK / "tencycle_pre.txt", "--col", "v(xcore.ref)", "--vth", VDD / 2)
    fb = [float(t) for t in fb_text.split()]
    refin = [float(t) for t in refin_text.split()]
    ref = [float(t) for t in ref_text.split()]
    buffer_delay = ref[0] - refin[0]
    start = [t for t in fb if t > warm]
    if not start or len(fb) < 3:
        raise BenchError("the divider gave too few feedback edges in the warm-up run")
    t_start = start[0]
    note(f"warm-up feedback edges at {', '.join(f'{t * 1e9:.3f}' for t in fb)} ns")

    # Reference edges sit TEN_ERROR ahead of the feedback edges of the warm-up run. The pump is on
    # from the operating point, because enabling it late dumped 90 to 180 fC into the first cycles
    # while its reference settled; the loop then runs through the warm-up with the small errors
    # that the warm-up edges leave.
    t_refin = t_start - TEN_ERROR - buffer_delay
    delay = t_refin - 20e-12
    while delay > TREF:
        delay -= TREF
    reference = f"pulse(0 {VDD} {delay:.5e} 40p 40p {TREF / 2 - 40e-12:.4e} {TREF:.4e})"
    last_edge = t_start - TEN_ERROR + 10 * TREF
    span = last_edge + 2.5e-9
    probes = pump_probes()
    pump = " + ".join(f"({sign})*{vector}" for vector, sign in probes)
    saves = " ".join(vector for vector, _ in probes)
    body = core_deck(band, trim, 1, reference, vlock) + f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=trap
save v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) v(vctrl) i(vdd) {saves}
tran 1p {span:.5e} 0 4p
let icp = {pump}
wrdata tencycle.txt v(xcore.ref) v(xcore.fb) v(xcore.outp) v(xcore.outn) icp
meas tran ivdd avg i(vdd) from={last_edge - 8 * TREF:.5e} to={last_edge:.5e}
.endc
"""
    text = spice("tencycle", body, [CORE])
    match = re.search(r"ivdd\s*=\s*([-+0-9.eE]+)", text)
    if not match:
        raise BenchError("supply current not measured")
    power_mw = -float(match.group(1)) * VDD * 1e3
    values, detail = measure("cycles", WORK / "tencycle.txt", "--ref", "v(xcore.ref)",
                             "--fb", "v(xcore.fb)", "--oscp", "v(xcore.outp)",
                             "--oscn", "v(xcore.outn)", "--icp", "icp", "--vth", VDD / 2,
                             "--from", t_start - TEN_ERROR - 0.5e-9)
    for line in detail.splitlines():
        note(line)
    return values, power_mw


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    if not PLLMEAS.exists():
        raise BenchError(f"{PLLMEAS} is missing: run make first")
    vmid = VDD / 2

    band = choose_band(vmid)
    grid = [0.4, (0.4 + vmid) / 2, vmid, (vmid + 1.3) / 2, 1.3]
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        runs = {v: pool.submit(vco_run, band, v) for v in grid}
        table = {v: runs[v].result()[0] for v in grid}
    mid_data = runs[vmid].result()[1]
    fmid = table[vmid]
    band_table = sorted(table.items())
    for v, f in band_table:
        note(f"band {band}: {f / 1e9:.5f} GHz at vctrl {v:.3f} V")
    kvco = (table[grid[3]] - table[grid[1]]) / (grid[3] - grid[1])
    kvco_mhz = abs(kvco) / 1e6
    trim = min(max(round(ICP_KVCO / kvco_mhz / 8 - 12), 0), 15)
    tdiv = divider_delay(mid_data)
    cin = vtune_capacitance()
    figure("band", band)
    figure("fmid_ghz", fmid / 1e9)
    figure("kvco_mhz_per_v", kvco_mhz)
    figure("trim", trim)
    figure("div_delay_ps", tdiv * 1e12)
    figure("vtune_cap_ff", cin * 1e15)

    settle, vlock = settling_run(band_table, trim, cin, tdiv)
    figure("settled", settle["settled"])
    figure("settle_us", settle["settle_us"])
    figure("final_error_ps", settle["final_error_ps"])
    figure("fb_ppm", settle["fb_ppm"])
    figure("vlock_v", vlock)

    cycles, power_mw = ten_cycles(band, trim, vlock)
    figure("count_errors", cycles["count_errors"])
    figure("wrong_sign", cycles["wrong_sign"])
    figure("corrections", cycles["corrections"])
    figure("power_mw", power_mw)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
