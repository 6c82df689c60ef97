import os
import re
from pathlib import Path
from typing import NamedTuple

import machine

CORE = Path(__file__).resolve().parent.parent / "netlist/mica_lock_core.spice"  # the route to the pump
PERIOD = 4e-9
START = 1e-9                # first source edge
EDGE = 40e-12
WARM_CYCLES = 2             # cycles before the charge is read
READ_CYCLES = 1
STEP = 1e-12
MAX_STEP = 4e-12
# Lead of the fb source: the fb stage's delay less refbuf's, set so that fb trails ref at the pins by
# 9 to 17 ps at equal source delays, where the model bench's curve points were chosen (hand runs of
# the skew deck)
FB_LEADS = {"tt": 206e-12, "ss": 264e-12, "ff": 158e-12}
TRIMS = {"tt": 6, "ss": 4, "ff": 7}   # the first loop's calibrated codes
VARACTOR = 442e-15          # varactor on vtune at the lock point, tt, loop bench fit

# The pump's own vctrl switches, whose channel currents split the net charge into its two directions.
# Over a whole cycle in periodic steady state their capacitive currents integrate to zero.
UP_SWITCH = "@m.xcp.xsuo.msky130_fd_pr__pfet_01v8[id]"     # out of its drain into vctrl
DN_SWITCH = "@m.xcp.xsdo.msky130_fd_pr__nfet_01v8[id]"     # into its drain from vctrl
PROBES = ("xcp.sup", "xcp.sdn", "xcp.dummy")   # source nodes and the dummy node, reported as notes


class BenchError(Exception):
    pass


class Point(NamedTuple):
    phase: float        # t_fb - t_ref at the detector pins (s)
    charge: float       # net charge into vctrl in the read cycle (C)
    width: float        # up width less dn width at the detector outputs (s)
    up_width: float
    dn_width: float
    up_charge: float    # through the up vctrl switch into vctrl (C)
    dn_charge: float    # through the down vctrl switch out of vctrl (C)
    levels: tuple       # (start, lowest, highest) of each probe in the read cycle (V)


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


def corner_process(table, what):
    process = os.environ.get("SIGNOFF_PROCESS", "").lower()
    if process not in table:
        corner = os.environ.get("SIGNOFF_CORNER", "")
        process = corner[:2].lower()
    if process not in table:
        raise BenchError(f"no {what} for process '{process}'")
    return table[process]


def corner_trim():
    return corner_process(TRIMS, "trim")


class Setup:
    def __init__(self, work, header, netlist, vdd, trim, vctrl, max_step=MAX_STEP):
        self.work = Path(work)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.trim = trim
        self.vctrl = vctrl
        self.max_step = max_step
        self.state = None
        self.runs = 0
        self.split = False      # read each direction's switch current and the node probes too
        self.edges = None       # a dict takes the 20-80 % times of fb and q3

    @property
    def label(self):
        return f"v{self.vctrl * 1000:.0f}_t{self.trim}"


# CIRCUIT

def trim_levels(trim, vdd):
    return [vdd if trim >> bit & 1 else 0 for bit in (3, 2, 1, 0)]


def mim_side(capacitance):
    # cap_mim_m3_1 is about 2.0 fF/um2 plus 0.38 fF/um of edge at tt, so 2 s^2 + 1.52 s = C in fF
    return max((-1.52 + (1.52 ** 2 + 8 * capacitance * 1e15) ** 0.5) / 4, 1.0)


def circuit(setup):
    vdd = setup.vdd
    width = PERIOD / 2 - EDGE
    t3, t2, t1, t0 = trim_levels(setup.trim, vdd)
    side = mim_side(VARACTOR)
    return f"""
* FEEDBACK DIVIDER'S LAST STAGE
* Copied from div8_tspc from the stage 3 clock buffer on, so that fb has the divider's own edge.
.subckt fbstage q2 out vdd vss
XMB2P c3 q2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as div8_tspc
XMB2N c3 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3P1 a3 q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as div8_tspc
XM3P2 x3 c3 a3 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3N3 x3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3P4 y3 c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3N5 y3 x3 e3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3N6 e3 c3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3P7 q3 y3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3N8 q3 c3 h3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3N9 h3 y3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMO1P ob q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; as div8_tspc
XMO1N ob q3 vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMO2P out ob vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMO2N out ob vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwq2 q2 vss 1f
Cwc3 c3 vss 1f
Cwq3 q3 vss 1f
Cwob ob vss 1f
Cwout out vss 5f
.ends fbstage

* CLOCKS
Vsup vdd 0 {vdd}
Vrefsrc refsrc 0 pulse(0 {vdd} {START} {EDGE} {EDGE} {width} {PERIOD})
Rrefsrc refsrc refin 200
Xrefbuf refin ref vdd 0 refbuf
Vfbsrc fbsrc 0 {fb_pulse(START, vdd)}
Rfbsrc fbsrc fbclk 200
Xfbstage fbclk fb vdd 0 fbstage
* clock input of the logic divider on ref, and the count divider on fb as in the core
Cdivref ref 0 3f
Xdivcount fb count vdd 0 div4_tspc
Ccount count 0 10f

* DETECTOR AND LOCK SAMPLER
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd
Xlockdet up dn lk vdd 0 lockdet
Xroute up upb dn dnb 0 pfd_cp_route
Clogic lk 0 5f

* PUMP AND ITS LOAD
Vt3 t3 0 {t3}
Vt2 t2 0 {t2}
Vt1 t1 0 {t1}
Vt0 t0 0 {t0}
Xcp up upb dn dnb t3 t2 t1 t0 vdd vctrl vdd 0 cp
* The filter is left out: Vhold holds vctrl, and the filter's nodes start at vctrl, so it draws no
* current (one spe charge deck at tt read -4.16947e-17 C with it and -4.1695e-17 C without), and a
* planted filter fault then reuses these runs. vpreset stays for its leakage into vctrl.
Xvpreset vctrl 0 0 0 vdd 0 vpreset
* varactor channel on vtune at the lock point
XCvar vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.3f} l={side:.3f}

* HOLDING SOURCE
Vhold vctrl 0 {setup.vctrl}

.options method=trap
"""


def spice(setup, name, lines):
    deck = setup.work / f"{name}.sp"
    text = [f"pump {name}", f".include {setup.header}", f".include {setup.netlist}", f".include {CORE}", *lines, ".end", ""]
    deck.write_text("\n".join(text))
    log = setup.work / f"{name}.log"
    status, _ = machine.ngspice(deck, log)
    setup.runs += 1
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small|fatal", line, re.I)]
    if status != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text


def fb_pulse(delay, vdd):
    # The copied stage divides by two, so its source runs at twice the reference rate. It starts high
    # and falls ahead of delay by the corner's lead, where c3 rises and takes q3 up from its start state.
    start = delay - corner_process(FB_LEADS, "fb lead")
    return f"pulse({vdd} 0 {start:.6e} {EDGE} {EDGE} {PERIOD / 4 - EDGE:.6e} {PERIOD / 2:.6e})"


def pulse(source, delay, vdd):
    if source == "vfbsrc":
        values = fb_pulse(delay, vdd).removeprefix("pulse(").removesuffix(")")
    else:
        values = f"0 {vdd} {delay:.6e} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6e} {PERIOD:.6e}"
    return f"alter @{source}[pulse] = [ {values} ]"


# START STATE

def initial_values(raw):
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


def start_state(setup):
    # The pump's bias loop needs about a thousand iterations for its operating point, so it is solved
    # once and every point starts from it with uic. The flip-flop output nodes float with both clocks
    # low and start at their cleared level. q3 of the copied divider stage floats too and starts low,
    # so that the first fall of its source makes the first fb edge.
    vdd = setup.vdd
    raw = f"state_{setup.label}.raw"
    lines = [circuit(setup),
             f".ic v(xpfd.xref.x)={vdd} v(xpfd.xfb.x)={vdd} v(xfbstage.q3)=0",
             ".control", "set num_threads=1", "set filetype=ascii",
             "tran 1p 2p", f"write {raw}", ".endc"]
    spice(setup, f"state_{setup.label}", lines)
    values = initial_values(setup.work / raw)
    for port in ("up", "dn", "fb"):
        if values.get(port, vdd) > 0.1 * vdd:
            raise BenchError(f"{port} does not start low ({values.get(port)} V)")
    values.pop("vctrl", None)
    setup.state = [f".ic v({name})={value:.9g}" for name, value in values.items()]


# STATIC CHARGE

def charge_deck(setup, delays, tag):
    # Charge is read over whole cycles that start half a period before an edge, where both
    # outputs are quiet.
    vdd = setup.vdd
    stop = START + (WARM_CYCLES + READ_CYCLES) * PERIOD - PERIOD / 2
    # The switch and node names are the schematic's, so only bench spe asks for them.
    probes = PROBES if setup.split else ()
    saved = f" {UP_SWITCH} {DN_SWITCH} " + " ".join(f"v({node})" for node in probes) if setup.split else ""
    if setup.edges is not None:
        saved += " v(xfbstage.q3)"
    lines = [circuit(setup), *setup.state, f".save i(vhold) v(ref) v(fb) v(up) v(dn){saved}",
             ".control", "set num_threads=1"]
    for index, delay in enumerate(delays):
        lines += [pulse("vrefsrc", START + max(0.0, -delay), vdd), pulse("vfbsrc", START + max(0.0, delay), vdd),
                  f"tran {STEP} {stop:.6e} 0 {setup.max_step} uic"]
        if setup.split:
            lines += [f"let iupsw = {UP_SWITCH}", f"let idnsw = {DN_SWITCH}"]
        for cycle in range(READ_CYCLES):
            begin = START + (WARM_CYCLES + cycle) * PERIOD - PERIOD / 2
            lines.append(f"meas tran q{cycle} integ i(vhold) from={begin:.6e} to={begin + PERIOD:.6e}")
            if setup.split:
                lines.append(f"meas tran qu{cycle} integ iupsw from={begin:.6e} to={begin + PERIOD:.6e}")
                lines.append(f"meas tran qd{cycle} integ idnsw from={begin:.6e} to={begin + PERIOD:.6e}")
            else:
                lines.append(f"let qu{cycle} = 0")
                lines.append(f"let qd{cycle} = 0")
        begin = START + WARM_CYCLES * PERIOD - PERIOD / 2
        end = begin + READ_CYCLES * PERIOD
        lines += [f"meas tran tr when v(ref)={vdd / 2} rise={WARM_CYCLES + 1}",
                  f"meas tran tf when v(fb)={vdd / 2} rise={WARM_CYCLES + 1}"]
        for port in ("up", "dn"):
            lines += [f"meas tran {port}r when v({port})={vdd / 2} rise=1 from={begin:.6e}",
                      f"meas tran {port}f when v({port})={vdd / 2} fall=1 from={begin:.6e}"]
        levels = []
        for number, node in enumerate(probes):
            lines += [f"meas tran n{number}s find v({node}) at={begin:.6e}",
                      f"meas tran n{number}l min v({node}) from={begin:.6e} to={end:.6e}",
                      f"meas tran n{number}h max v({node}) from={begin:.6e} to={end:.6e}"]
            levels += [f"$&n{number}s", f"$&n{number}l", f"$&n{number}h"]
        if setup.edges is not None:
            lines += edge_lines("fb", "fb", vdd) + edge_lines("q3", "xfbstage.q3", vdd)
            lines.append(f'echo "edges {tag}{index} $&fbrise $&fbfall $&q3rise $&q3fall"')
        lines += ["let upw = upf - upr", "let dnw = dnf - dnr",
                  f'echo "point {tag}{index} $&tr $&tf $&upw $&dnw '
                  + " ".join(f"$&q{c} $&qu{c} $&qd{c}" for c in range(READ_CYCLES)) + " " + " ".join(levels) + '"',
                  "destroy all"]
    lines.append(".endc")
    return lines


def edge_lines(name, node, vdd):
    # 20-80 % times of the read cycle's rising edge and of the falling edge ahead of it
    low, high = 0.2 * vdd, 0.8 * vdd
    return [f"meas tran {name}rise trig v({node}) val={low} rise={WARM_CYCLES + 1} "
            f"targ v({node}) val={high} rise={WARM_CYCLES + 1}",
            f"meas tran {name}fall trig v({node}) val={high} fall={WARM_CYCLES} "
            f"targ v({node}) val={low} fall={WARM_CYCLES}"]


def charges(setup, delays, tag="p"):
    # One Point per delay of the fb source, averaged over the read cycles
    if setup.state is None:
        start_state(setup)
    text = spice(setup, f"charge_{setup.label}_{tag}{setup.runs}", charge_deck(setup, delays, tag))
    probes = len(PROBES) if setup.split else 0
    fields = 4 + 3 * READ_CYCLES + 3 * probes
    found = {}
    for match in re.finditer(rf"^point {tag}(\d+) (.*)$", text, re.M):
        try:
            numbers = [float(field) for field in match.group(2).split()]
        except ValueError:
            continue
        if len(numbers) == fields:
            found[int(match.group(1))] = numbers
    out = []
    for index in range(len(delays)):
        if index not in found:
            raise BenchError(f"no charge at point {index} ({setup.label})")
        tr, tf, up_width, dn_width, *rest = found[index]
        cycles = [rest[3 * c:3 * c + 3] for c in range(READ_CYCLES)]
        levels = tuple(tuple(rest[3 * READ_CYCLES + 3 * n:3 * READ_CYCLES + 3 * n + 3]) for n in range(probes))
        mean = [sum(cycle[k] for cycle in cycles) / READ_CYCLES for k in range(3)]
        out.append(Point(tf - tr, mean[0], up_width - dn_width, up_width, dn_width, mean[1], mean[2], levels))
    if setup.edges is not None:
        for match in re.finditer(rf"^edges {tag}\d+ (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
            try:
                setup.edges.update(zip(("fb_rise", "fb_fall", "q3_rise", "q3_fall"), map(float, match.groups())))
            except ValueError:
                raise BenchError(f"unreadable edge times ({setup.label}): {match.group(0)}")
        if len(setup.edges) != 4:
            raise BenchError(f"no edge times of fb and q3 ({setup.label})")
    return out


# HELD CURRENTS
# The deck of the charge points with the pump's inputs taken from sources, one direction held on at a time.
# Mismatch values are drawn in the order of the instances, so this deck keeps every device of the charge
# deck, in the same order, and a mismatch sample reads the currents of its own pump. The deck of two
# pumps below draws other values, and a long held pulse in the charge deck upsets the bias through
# the dummy node.

def held_currents(setup):
    vdd = setup.vdd
    text = circuit(setup)
    pump_line = re.compile(r"^(Xcp) up upb dn dnb ", re.M)
    if len(pump_line.findall(text)) != 1:
        raise BenchError("no single pump instance in the charge deck")
    text = pump_line.sub(r"\1 hup hupb hdn hdnb ", text)
    lines = [text, f"Vhup hup 0 {vdd}", "Vhupb hupb 0 0", "Vhdn hdn 0 0", f"Vhdnb hdnb 0 {vdd}",
             ".control", "set num_threads=1", "op", 'echo "held up $&i(vhold)"',
             "alter vhup dc=0", f"alter vhupb dc={vdd}", f"alter vhdn dc={vdd}", "alter vhdnb dc=0", "op",
             'echo "held dn $&i(vhold)"', ".endc"]
    text = spice(setup, f"held_{setup.label}", lines)
    values = {}
    for match in re.finditer(r"^held (up|dn) (\S+)\s*$", text, re.M):
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            pass
    if set(values) != {"up", "dn"}:
        raise BenchError(f"no held current ({setup.label})")
    iup, idn = values["up"], -values["dn"]
    if iup <= 0 or idn <= 0:
        raise BenchError(f"held current of the wrong sign: up {iup}, dn {idn}")
    return iup, idn


# DC CURRENT

def dc_currents(setup):
    # Up held on (dn off), then dn held on, each with vctrl held, read in the holding source
    vdd = setup.vdd
    t3, t2, t1, t0 = trim_levels(setup.trim, vdd)
    lines = [f"""
Vsup vdd 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xup hi lo lo hi t3 t2 t1 t0 vdd vup vdd 0 cp
Xdn lo hi hi lo t3 t2 t1 t0 vdd vdn vdd 0 cp
Vt3 t3 0 {t3}
Vt2 t2 0 {t2}
Vt1 t1 0 {t1}
Vt0 t0 0 {t0}
Vhup vup 0 {setup.vctrl}
Vhdn vdn 0 {setup.vctrl}
""", ".control", "set num_threads=1", "op",
             'echo "dc $&i(vhup) $&i(vhdn)"', ".endc"]
    text = spice(setup, f"dc_{setup.label}", lines)
    match = re.search(r"^dc (\S+) (\S+)\s*$", text, re.M)
    if not match:
        raise BenchError(f"no DC current ({setup.label})")
    iup = float(match.group(1))
    idn = -float(match.group(2))
    if iup <= 0 or idn <= 0:
        raise BenchError(f"pump DC current of the wrong sign: up {iup}, dn {idn}")
    return iup, idn


# OFFSET SEARCH

class Offset:
    def __init__(self, history, delay):
        (pa, qa, wa), (pb, qb, wb) = [point[:3] for point in history[-2:]]
        self.history = history
        self.slope = (qb - qa) / (pb - pa)          # C per s of pin phase
        self.phase = pb - qb / self.slope           # pin phase at zero net charge
        self.delay = delay + (self.phase - pb)      # fb source delay that gives it
        self.width_gain = (wb - wa) / (pb - pa)     # up less dn width per pin phase
        self.width_slope = (qb - qa) / (wb - wa)    # C per s of width difference


def offset(setup, guess=-25e-12, spacing=50e-12, tolerance=0.1e-15, rounds=6):
    # Secant on the fb source delay, ended when the net charge is below the tolerance. The first two
    # points lie about 25 ps either side of zero, so that near lock they also serve bench spe as its
    # side points and spare it a run of its own in each direction.
    a, b = guess, guess + spacing
    return secant(setup, charges(setup, [a, b], "s"), a, b, tolerance, rounds)


def offset_from(setup, delay, slope, tolerance=0.1e-15, rounds=6):
    # The same secant from one point at a guessed delay, its second point placed by a known slope
    # (C per s). A first point already within the tolerance still gets a second one 5 ps on, so
    # that the result has a slope of its own.
    history = charges(setup, [delay], "s")
    charge = history[-1][1]
    step = 5e-12 if abs(charge) < tolerance else max(min(-charge / slope, 100e-12), -100e-12)
    a, b = delay, delay + step
    history += charges(setup, [b], "s")
    if abs(charge) < tolerance:
        return Offset(history, b)
    return secant(setup, history, a, b, tolerance, rounds)


def secant(setup, history, a, b, tolerance, rounds):
    # a and b are the source delays of the last two points of history
    for _ in range(rounds):
        if abs(history[-1][1]) < tolerance:
            return Offset(history, b)
        (pa, qa), (pb, qb) = [point[:2] for point in history[-2:]]
        if qb == qa:
            raise BenchError(f"flat charge in the offset search ({setup.label})")
        c = b - qb * (b - a) / (qb - qa)
        c = max(min(c, b + 100e-12), b - 100e-12)
        history += charges(setup, [c], "s")
        a, b = b, c
    if abs(history[-1][1]) < tolerance:
        return Offset(history, b)
    raise BenchError(f"offset search did not converge ({setup.label}): {history}")


# CHARGE CURVE

CURVE_PHASES = (-200, -150, -100, -70, -50, -30, -20, -10, -5, 0, 5, 10, 20, 30, 50, 70, 100, 150, 200)


def charge_curve(work, header, netlist, vdd, trim, vctrl, phases=CURVE_PHASES, near=10e-12, edges=None):
    """Net charge per cycle against phase error at the detector pins, with vctrl held and the given trim.

    Returns (curve, ratio, iup, idn). curve holds (phase s, charge C) pairs, ratio is the slope of a line
    through the points within near of zero phase over the mean DC current of the two directions. A dict
    given as edges takes the 20-80 % rise and fall times of fb and q3 in the skew run.
    """
    setup = Setup(work, header, netlist, vdd, trim, vctrl)
    iup, idn = dc_currents(setup)
    setup.edges = edges
    # the fb stage and refbuf differ in delay, so the sources are moved to put the pins on the grid
    skew = charges(setup, [0.0], "k")[0][0]
    setup.edges = None
    points = charges(setup, [phase * 1e-12 - skew for phase in phases], "c")
    curve = [point[:2] for point in points]
    inner = [(phase, charge) for phase, charge in curve if abs(phase) <= near * 1.05]
    if len(inner) < 3:
        raise BenchError(f"fewer than three curve points within {near * 1e12:g} ps of zero")
    return curve, slope_fit(inner) / ((iup + idn) / 2), iup, idn


def slope_fit(points):
    count = len(points)
    mean_phase = sum(phase for phase, _ in points) / count
    mean_charge = sum(charge for _, charge in points) / count
    num = sum((phase - mean_phase) * (charge - mean_charge) for phase, charge in points)
    den = sum((phase - mean_phase) ** 2 for phase, _ in points)
    return num / den
