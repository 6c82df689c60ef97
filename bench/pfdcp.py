#!/usr/bin/python3
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

import machine

CORE = Path(__file__).resolve().parent.parent / "netlist/mica_lock_core.spice"  # the route to the pump
PERIOD = 4e-9
START = 1e-9                # leading clock's first edge at its source
EDGE = 40e-12
PHASES = [phase for phase in range(-350, 351, 5) if phase != 0]
# Cycles 2 and 3 are judged. Against cycles 3 to 5 every one of the 140 phases kept its sign at
# tt_27C_1v80 and ss_125C_1v71, with the least charge a cycle 5.5 fC at +5 deg against 5.1 (hand runs of
# the CI decks of 867ee04), and a phase deck takes 13.2 ns instead of 21.2.
JUDGED_FROM = 1
JUDGED_TO = 3
REF_MHZ = 250
FB_MHZ = [mhz for mhz in range(125, 501, 25) if mhz != REF_MHZ]
FREQ_SETTLE = 4e-9
STEP = 5e-12
# Near zero phase the net charge is a few fC a cycle, and a 40 ps step limit moved it at +-5 deg by a
# fifth of its size (20 ps by a tenth). Elsewhere it is ten times larger and the coarse limit is kept.
# 100 ps against 50 ps moved it by 1 to 5 % at -345, -180, -90, 90 and 345 deg (tt_27C_1v80, hand runs
# of the CI decks of f0f107a) and took 13 % less CPU, because the edges set most of the steps.
FINE_STEP = 20e-12
COARSE_STEP = 100e-12
FREQ_STEP = 50e-12          # the frequency points' mean charge nets large pulses of both signs
FINE_PHASE = 20
PHASE_DECKS = 4


class BenchError(Exception):
    pass


def note(text):
    print("note: " + text, flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def supply_voltage(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([0-9.eE+-]+)", Path(header).read_text(), re.M | re.I)
    if not match:
        raise BenchError(f"no vdd in {header}")
    return float(match.group(1))


# CIRCUIT

def circuit(vdd):
    width = PERIOD / 2 - EDGE
    return f"""
* DIVIDER OUTPUT STAGE
* Sized as the output buffer of div8_tspc, which drives fb on the chip.
.subckt fbdriver in out vdd vss
XM1P mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM2P out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwmid mid vss 1f
.ends fbdriver

* CLOCKS
Vsup vdd 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {width} {PERIOD})
Rrefsrc refsrc refin 200
Xrefbuf refin ref vdd 0 refbuf
Vfbsrc fbsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {width} {PERIOD})
Rfbsrc fbsrc fbin 200
Xfbdriver fbin fb vdd 0 fbdriver
Cwfb fb 0 10f
* Clock inputs of the two div4_tspc, estimated
Cdivref ref 0 3f
Cdivfb fb 0 3f

* DETECTOR, PUMP AND FILTER
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd
Xlockdet up dn lk vdd 0 lockdet
Xroute up upb dn dnb 0 pfd_cp_route
Clogic lk 0 5f
* Trim 7 (0111) sets the pump to 8 uA x 19.
Xcp up upb dn dnb 0 vdd vdd vdd vdd pump vdd 0 cp
Vsense pump vctrl 0
Xlpf vctrl 0 lpf

.options method=trap
"""


def spice(work, name, lines, header, netlist):
    deck = work / f"{name}.sp"
    text = [f"pfdcp {name}", f".include {header}", f".include {netlist}", f".include {CORE}", *lines, ".end", ""]
    deck.write_text("\n".join(text))
    log = work / f"{name}.log"
    status, _ = machine.ngspice(deck, log)
    text = log.read_text(errors="replace")
    # A failed measurement is left to the judge as a missing point; anything else stops the bench.
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small|fatal", line, re.I)
           and not re.search(r"measure|meas |no such variable", line, re.I)]
    if status != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text


def pulse(source, delay, period, vdd):
    width = period / 2 - EDGE
    return f"alter @{source}[pulse] = [ 0 {vdd} {delay:.6e} {EDGE} {EDGE} {width:.6e} {period:.6e} ]"


# START STATE AND PIN SKEW

def start_state(work, header, netlist, vdd):
    # The pump's bias loop takes about a thousand iterations to find its operating point, so it
    # is solved once here and every sweep point starts from it (uic). With both clocks low the
    # flip-flop output nodes of the pfd float, and a plain operating point can leave them half way
    # with the reset half on, so they are set to their cleared level and vctrl to VDD/2.
    lines = [circuit(vdd),
             f".ic v(vctrl)={vdd / 2} v(xpfd.xref.x)={vdd} v(xpfd.xfb.x)={vdd}",
             ".control", "set num_threads=1", "set filetype=ascii",
             "tran 1p 2p", "write start_state.raw", "destroy all",
             f"tran {STEP} {START + 3 * PERIOD} 0 {FINE_STEP}",
             f"meas tran tref when v(ref)={vdd / 2} rise=2",
             f"meas tran tfb when v(fb)={vdd / 2} rise=2",
             'echo "skew $&tref $&tfb"', ".endc"]
    text = spice(work, "pfdcp_start", lines, header, netlist)
    values = initial_values(work / "start_state.raw")
    for port in ("up", "dn"):
        if values.get(port, vdd) > 0.1 * vdd:
            raise BenchError(f"the detector does not start cleared ({port} at {values.get(port)} V)")
    state = [f".ic v({name})={value:.9g}" for name, value in values.items()]
    match = re.search(r"^skew (\S+) (\S+)$", text, re.M)
    if not match:
        raise BenchError("pin skew not measured")
    return state, float(match.group(1)) - float(match.group(2))


def initial_values(raw):
    # First point of an ASCII rawfile, node voltages only
    lines = raw.read_text().splitlines()
    try:
        names = []
        start = lines.index("Variables:") + 1
        while not lines[start].startswith("Values:"):
            fields = lines[start].split()
            names.append((fields[1], fields[2]))
            start += 1
        numbers = []
        for line in lines[start + 1:]:
            fields = line.split()
            numbers.append(float(fields[-1]))
            if len(numbers) == len(names):
                break
    except (ValueError, IndexError) as error:
        raise BenchError(f"unreadable {raw}: {error}")
    values = {}
    for (name, kind), number in zip(names, numbers):
        name = re.sub(r"^v\((.*)\)$", r"\1", name)
        if kind == "voltage" and "#" not in name:
            values[name] = number
    if len(numbers) != len(names) or not values:
        raise BenchError(f"no start state in {raw}")
    return values


# SWEEPS

def sweep_deck(state, vdd, points):
    lines = [circuit(vdd), *state, ".save i(vsense)", ".control", "set num_threads=1"]
    for index, (label, ref_delay, fb_delay, fb_period, stop, window, max_step) in enumerate(points):
        lines += [pulse("vrefsrc", ref_delay, PERIOD, vdd),
                  pulse("vfbsrc", fb_delay, fb_period, vdd),
                  f"tran {STEP} {stop:.6e} 0 {max_step} uic",
                  f"meas tran q{index} integ i(vsense) from={window[0]:.6e} to={window[1]:.6e}",
                  f'echo "point {label} $&q{index}"',
                  "destroy all"]
    lines.append(".endc")
    return lines


def results(text, labels):
    found = {}
    for match in re.finditer(r"^point (\S+) (\S+)\s*$", text, re.M):
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    return {label: found.get(label) for label in labels}


def phase_points(skew):
    points = []
    for phase in PHASES:
        lag = abs(phase) / 360 * PERIOD
        # skew moves the fb source so that the detector pins, not the sources, carry the phase
        if phase > 0:
            ref_delay, fb_delay = START, START + lag + skew
        else:
            ref_delay, fb_delay = START + lag, START + skew
        stop = START + JUDGED_TO * PERIOD + 0.2e-9
        window = (START + JUDGED_FROM * PERIOD, START + JUDGED_TO * PERIOD)
        max_step = FINE_STEP if abs(phase) <= FINE_PHASE else COARSE_STEP
        points.append((str(phase), ref_delay, fb_delay, PERIOD, stop, window, max_step))
    return points


def frequency_span(mhz):
    # Both clocks repeat together after 1/gcd, which holds a whole number of beats.
    pattern = 1e-6 / math.gcd(REF_MHZ, mhz)
    beat = 1e-6 / abs(REF_MHZ - mhz)
    return pattern * math.ceil(2 * beat / pattern - 1e-9)


def frequency_points(skew):
    points = []
    for mhz in FB_MHZ:
        window = (START + FREQ_SETTLE, START + FREQ_SETTLE + frequency_span(mhz))
        points.append((str(mhz), START, START + skew, 1e-6 / mhz, window[1] + 0.1e-9, window, FREQ_STEP))
    return points


def judge(values, expected_sign, unit):
    wrong = []
    missing = []
    for label, value in values.items():
        if value is None:
            missing.append(label)
        elif value == 0 or (value > 0) != (expected_sign(label) > 0):
            wrong.append(f"{label} {unit} ({value:.3e} C)")
    return wrong, missing


def main():
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    work = Path(setting("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = supply_voltage(header)

    state, skew = start_state(work, header, netlist, vdd)
    note(f"fb source moved by {skew * 1e12:.1f} ps so that both edges reach the detector together")

    # Every point starts from the same state, so the phases run as PHASE_DECKS decks beside the
    # frequency deck, each in a simulation slot of its own.
    phases = phase_points(skew)
    decks = {f"pfdcp_phase{index}": phases[index::PHASE_DECKS] for index in range(PHASE_DECKS)}
    decks["pfdcp_freq"] = frequency_points(skew)
    with concurrent.futures.ThreadPoolExecutor(len(decks)) as pool:
        jobs = {name: pool.submit(spice, work, name, sweep_deck(state, vdd, points), header, netlist)
                for name, points in decks.items()}
        texts = {name: job.result() for name, job in jobs.items()}

    failed = False
    figures = []
    for name, points, sign, unit in (
            ("phase", phases, lambda label: int(label), "deg"),
            ("freq", decks["pfdcp_freq"], lambda label: REF_MHZ - int(label), "MHz")):
        labels = [point[0] for point in points]
        text = "\n".join(texts[deck] for deck in texts if deck.startswith(f"pfdcp_{name}"))
        wrong, missing = judge(results(text, labels), sign, unit)
        for item in wrong:
            note(f"wrong sign at {name} {item}")
        for label in missing:
            note(f"no measurement at {name} {label} {unit}")
        failed = failed or bool(missing)
        figures += [(f"{name}_sign_errors", len(wrong) + len(missing)),
                    (f"{name}_points", len(labels) - len(missing))]

    for name, value in figures:
        print(f"{name} = {value}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"note: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
