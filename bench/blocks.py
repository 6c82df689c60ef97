import concurrent.futures
import math
import os
import re
import subprocess
import threading
from pathlib import Path

import machine

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "netlist/mica_lock_core.spice"  # the route between the detector and the pump
MEASURE = ROOT / "build/bin/pllmeas"
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
FAILURE = re.compile(r"\berror\b|aborted|singular matrix|timestep too small|fatal", re.I)


class BenchError(Exception):
    pass


def note(text):
    print("note: " + text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


class Corner:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.work = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set")
        self.name = os.environ.get("SIGNOFF_CORNER", "")
        self.work.mkdir(parents=True, exist_ok=True)
        self.runs = 0
        self.cpu = {}
        self.lock = threading.Lock()

    # SIMULATION

    def spice(self, name, body, title=None, part=None):
        deck = self.work / f"{name}.sp"
        lines = [title or name, f".include {self.header}", f".include {self.netlist}", f".include {CORE}", body.strip(), ".end", ""]
        deck.write_text("\n".join(lines))
        # Standard error goes to its own file, because its notes (gmin stepping) otherwise land in
        # the middle of echoed result lines.
        log = self.work / f"{name}.log"
        errors = self.work / f"{name}.err"
        status, seconds = machine.ngspice(deck, log, errors)
        with self.lock:
            self.runs += 1
            self.cpu[part or name] = self.cpu.get(part or name, 0.0) + seconds
        text = log.read_text(errors="replace")
        bad = [line for line in (text + errors.read_text(errors="replace")).splitlines() if FAILURE.search(line)]
        if status != 0 or bad:
            raise BenchError(f"{name}: ngspice exit {status}; {bad[:3]}; see {log}")
        return text

    def deck(self, path, replace=(), need=(), part=None):
        """Runs a bench deck of the tree behind this corner's header and cells; returns its figures."""
        source = (ROOT / path).read_text().splitlines()
        body = "\n".join(source[1:])
        for old, new in replace:
            if old not in body:
                raise BenchError(f"{path}: '{old}' not found")
            body = body.replace(old, new)
        body = re.sub(r"^\s*\.end\s*$", "", body, flags=re.M | re.I)
        name = Path(path).stem
        text = self.spice(name, body, title=source[0], part=part)
        values = figures_in(text)
        missing = [key for key in need if key not in values]
        if missing:
            raise BenchError(f"{path}: no {', '.join(missing)} in {self.work / (name + '.log')}")
        return values


def figures_in(text):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match.group(2))
            if math.isfinite(value):
                values[match.group(1)] = value
    return values


def measure(*args):
    result = subprocess.run([str(MEASURE), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"pllmeas {args[0]} failed: {result.stderr.strip()[:300]}")
    return figures_in(result.stdout), result.stderr


def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


# TANK AND VCTRL CAPACITANCE

def bank_capacitance(corner, vctrl):
    """Differential tank capacitance of the vco for every band code, small-signal at 4 GHz."""
    vdd = corner.vdd
    body = f"""
Vdd vdd 0 {vdd}
Vtune vtune 0 {vctrl:.4f}
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Xbias vdd ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias
Xvco outp outn vtune b3 b2 b1 b0 vdd ibias_vco vdd 0 vco
Xdiv2 outp outn div2p div2n ibias_div vdd vdd 0 div2_cml
Xc2c div2p div2n clk2g vdd 0 cml2cmos
Xout outp outn vdd ibias_out clkout vdd 0 outbuf
Cclkout clkout 0 50f
Iac outn outp dc 0 ac 1
.control
set num_threads=1
let code = 0
while code < 16
  alter vb3 dc = {vdd} * floor(code / 8)
  alter vb2 dc = {vdd} * (floor(code / 4) - 2 * floor(code / 8))
  alter vb1 dc = {vdd} * (floor(code / 2) - 2 * floor(code / 4))
  alter vb0 dc = {vdd} * (code - 2 * floor(code / 2))
  ac lin 1 4e9 4e9
  let admittance = 1 / (v(outp) - v(outn))
  let cdiff = imag(admittance) / (2 * pi * 4e9)
  echo "bank $&code $&cdiff"
  destroy all
  let code = code + 1
end
.endc
"""
    text = corner.spice("tank_bank", body)
    found = {int(float(a)): float(b) for a, b in re.findall(r"^bank (\S+) (\S+)\s*$", text, re.M)}
    if sorted(found) != list(range(16)):
        raise BenchError("tank_bank: not every band code was measured")
    return [found[code] for code in range(16)]


def vctrl_capacitance(corner, voltages):
    """Capacitance on vctrl from the varactor (vco on, band 8) and the idle pump (trim 8), at 2 MHz."""
    vdd = corner.vdd
    body = f"""
Vdd vdd 0 {vdd}
Vb3 b3 0 {vdd}
Vlo lo 0 0
Vhi hi 0 {vdd}
Xbias vdd ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias
Xvco outp outn vvar b3 lo lo lo vdd ibias_vco vdd 0 vco
Xcoil outp outn 0 coil
Xdiv2 outp outn div2p div2n ibias_div vdd vdd 0 div2_cml
Xc2c div2p div2n clk2g vdd 0 cml2cmos
Xout outp outn vdd ibias_out clkout vdd 0 outbuf
Cclkout clkout 0 50f
Xcp lo hi lo hi hi lo lo lo vdd vcp vdd 0 cp
Vvar vvar 0 dc 0.9 ac 1
Vcp vcp 0 dc 0.9 ac 1
.control
set num_threads=1
foreach v {' '.join(f'{v:.4f}' for v in voltages)}
  alter vvar dc = $v
  alter vcp dc = $v
  ac lin 1 2e6 2e6
  let cvar = -imag(i(vvar)) / (2 * pi * 2e6)
  let cpump = -imag(i(vcp)) / (2 * pi * 2e6)
  echo "cap $v $&cvar $&cpump"
  destroy all
end
.endc
"""
    text = corner.spice("vctrl_cap", body)
    found = [(float(v), float(a), float(b)) for v, a, b in re.findall(r"^cap (\S+) (\S+) (\S+)\s*$", text, re.M)]
    if len(found) != len(voltages):
        raise BenchError("vctrl_cap: not every voltage was measured")
    return found


# PUMP CURRENTS
# One pump held up and one held down on a swept vctrl, each behind a 0 V sense source, and one enabled
# idle pump for the leakage into vctrl between pulses. The trim is stepped in the control section,
# because 33 pumps in one circuit took ten minutes and 6 GB for a sweep. Each point needs gmin
# stepping, so the sweep is coarse. The codes are split over decks that run side by side.

PUMP_STEP = 0.2
PUMP_SWEEP = [round(0.3 + PUMP_STEP * k, 3) for k in range(7)]
PUMP_DECKS = 4


def pump_currents(corner, sweep=PUMP_SWEEP, codes=tuple(range(16)), name="pump_dc", decks=PUMP_DECKS):
    codes = sorted(codes)
    decks = max(1, min(decks, len(codes)))
    groups = [codes[k::decks] for k in range(decks)]
    with concurrent.futures.ThreadPoolExecutor(decks) as pool:
        parts = [pool.submit(pump_code_currents, corner, sweep, group, f"{name}{k}") for k, group in enumerate(groups)]
        texts = [part.result() for part in parts]
    up = {code: [None] * len(sweep) for code in codes}
    down = {code: [None] * len(sweep) for code in codes}
    idle = {code: [None] * len(sweep) for code in codes}
    index = {f"{v:.3f}": i for i, v in enumerate(sweep)}
    for text in texts:
        for code, v, iu, id_, ii in re.findall(r"^pump (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
            code, i = int(float(code)), index[f"{float(v):.3f}"]
            # A sense source reads the current from the pump's output into vctrl, so pump-down current reads negative.
            up[code][i], down[code][i], idle[code][i] = float(iu), -float(id_), float(ii)
    for table in (up, down, idle):
        if any(value is None for row in table.values() for value in row):
            raise BenchError(f"{name}: not every trim and voltage was measured")
    return sweep, up, down, idle


def pump_code_currents(corner, sweep, codes, name):
    vdd = corner.vdd
    # A sweep of one point leaves scalars, which ngspice refuses to index.
    if len(sweep) == 1:
        readout = "\n".join(["let volts = v(vctrl)", "let up = i(vsu)", "let down = i(vsd)", "let idle = i(vsi)",
                             'echo "pump $&code $&volts $&up $&down $&idle"'])
    else:
        readout = """let k = 0
while k < length(v(vctrl))
  let volts = v(vctrl)[k]
  let up = i(vsu)[k]
  let down = i(vsd)[k]
  let idle = i(vsi)[k]
  echo "pump $&code $&volts $&up $&down $&idle"
  let k = k + 1
end"""
    codes_text = "\n".join(f"""let code = {code}
alter vt3 dc = {vdd * (code >> 3 & 1)}
alter vt2 dc = {vdd * (code >> 2 & 1)}
alter vt1 dc = {vdd * (code >> 1 & 1)}
alter vt0 dc = {vdd * (code & 1)}
dc vvc {sweep[0]:.3f} {sweep[-1] + 0.001:.3f} {PUMP_STEP:.3f}
{readout}
destroy all""" for code in codes)
    body = f"""
Vdd vdd 0 {vdd}
.subckt drive_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drive_inv
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd1 lo on vdd 0 drive_inv
Xd2 hi off vdd 0 drive_inv
Vt3 t3 0 0
Vt2 t2 0 0
Vt1 t1 0 0
Vt0 t0 0 0
Vvc vctrl 0 {vdd / 2}
Vsu vu vctrl 0
Vsd vd vctrl 0
Vsi vi vctrl 0
Xu on off off on t3 t2 t1 t0 on vu vdd 0 cp
Xd off on on off t3 t2 t1 t0 on vd vdd 0 cp
Xi off on off on t3 t2 t1 t0 on vi vdd 0 cp
.control
set num_threads=1
* Every point of the sweep falls back to gmin stepping, so it is entered at once.
option noopiter itl2=10
{codes_text}
.endc
"""
    return corner.spice(name, body, part="pump_dc")


def read_table(path):
    with open(path) as handle:
        names = handle.readline().split()
        columns = {name: [] for name in names}
        for line in handle:
            fields = line.split()
            if len(fields) != len(names):
                continue
            for name, field in zip(names, fields):
                columns[name].append(float(field))
    if not names or not columns[names[0]]:
        raise BenchError(f"empty table {path}")
    return columns


def interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    for i in range(1, len(xs)):
        if x <= xs[i]:
            share = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
            return ys[i - 1] + share * (ys[i] - ys[i - 1])
    return ys[-1]


# PUMP NOISE
# Output noise current into a held vctrl, read through a current-controlled probe that adds no noise.
# The default sparse solver runs the noise analysis, because KLU breaks it.

NOISE_STATES = {"idle": "off on off on", "both": "on off on off"}


def pump_noise(corner, trim, vctrl):
    vdd = corner.vdd
    levels = " ".join("hi" if bit else "lo" for bit in bits(trim))
    spectra = {}
    for state, inputs in NOISE_STATES.items():
        body = f"""
Vdd vdd 0 {vdd}
.subckt drive_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends drive_inv
Vhi hi 0 {vdd}
Vlo lo 0 0
Xd1 lo on vdd 0 drive_inv
Xd2 hi off vdd 0 drive_inv
Vhold vc 0 dc {vctrl:.4f} ac 1
Hsense sense 0 Vhold 1
Xcp {inputs} {levels} on vc vdd 0 cp
.options sparse
.control
set num_threads=1
noise v(sense) vhold dec 5 1e3 1e9
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo "noise $&f $&s"
  let k = k + 1
end
.endc
"""
        text = corner.spice(f"pump_noise_{state}", body, part="noise")
        rows = [(float(f), float(s) ** 2) for f, s in re.findall(r"^noise (\S+) (\S+)\s*$", text, re.M)]
        if len(rows) < 20 or rows[0][0] > 1e3 or rows[-1][0] < 1e9:
            raise BenchError(f"pump_noise_{state}: no spectrum from 1 kHz to 1 GHz")
        spectra[state] = rows
    return spectra


# OSCILLATOR PHASE NOISE
# The impulse sensitivity comes from one run with small differential charge kicks spread over the
# cycle, each a few cycles after the last, against the same run without kicks. The noise currents
# come from .noise at points of the cycle, with the tank held at the run's voltages there.

KICKS = 24
KICK_SPACING = 8            # cycles from one kick to the next; the amplitude settles in about three
KICK_CHARGE = 10e-15
KICK_WIDTH = 4e-12
ISF_START = 3e-9
ISF_STEP = 2e-12
NOISE_PHASES = 16


def kicked_run(corner, oscillator, band, vctrl, conditions, name, span, kicks=""):
    control = f"""
set wr_singlescale
set wr_vecnames
tran 1p {span:.4e} 0 {ISF_STEP:.4e}
let tank = v(outp) - v(outn)
wrdata {name}.txt tank v(outp) v(outn) v(xvco.tail)
"""
    text = oscillator.deck_text(name, band, vctrl, conditions, span, 0, corner.header, corner.netlist, corner.vdd,
                                control)
    if kicks:
        text = text.replace(".options method=trap", kicks + "\n.options method=trap")
    deck = corner.work / f"{name}.sp"
    deck.write_text(text)
    oscillator.simulate(deck)
    return corner.work / f"{name}.txt"


def impulse_sensitivity(corner, oscillator, band, vctrl, conditions, frequency, corrected=False):
    """Phase shift per unit charge (rad/C) at KICKS points of the cycle, with the tank waveform."""
    if not corrected:
        conditions = oscillator.corrected_conditions(band, vctrl, conditions, name="isf_probe", work=corner.work)
    span = ISF_START + (KICKS + 2) * KICK_SPACING / frequency
    quiet = kicked_run(corner, oscillator, band, vctrl, conditions, "isf_quiet", span)
    crossings = oscillator.edges(quiet, "tank", 0)
    first = next(index for index, t in enumerate(crossings) if t >= ISF_START)
    if len(crossings) < first + (KICKS + 1) * KICK_SPACING + 1:
        raise BenchError("isf_quiet: too few tank crossings for the kicks")
    period = (crossings[first + KICK_SPACING * KICKS] - crossings[first]) / (KICK_SPACING * KICKS)

    # A triangle of KICK_WIDTH carries KICK_CHARGE from outn into outp.
    points = ["0 0"]
    times = []
    for kick in range(KICKS):
        at = crossings[first + kick * KICK_SPACING] + kick / KICKS * period
        times.append(at)
        peak = 2 * KICK_CHARGE / KICK_WIDTH
        points += [f"{at - KICK_WIDTH / 2:.6e} 0", f"{at:.6e} {peak:.6e}", f"{at + KICK_WIDTH / 2:.6e} 0"]
    kicked = kicked_run(corner, oscillator, band, vctrl, conditions, "isf_kicked", span,
                        "Ikick outn outp pwl(" + " ".join(points) + ")")
    shifted = oscillator.edges(kicked, "tank", 0)
    if len(shifted) < len(crossings) - 2:
        raise BenchError("isf_kicked: the kicked run lost tank crossings")

    def offset(index):
        return shifted[index] - crossings[index]

    sensitivity = []
    before = offset(first)
    for kick in range(KICKS):
        after = offset(first + (kick + 1) * KICK_SPACING)
        sensitivity.append((2 * math.pi * kick / KICKS, -2 * math.pi * (after - before) / period / KICK_CHARGE))
        before = after
    return sensitivity, period, quiet, crossings[first]


def mean_after(data, column, start):
    table = read_table(data)
    pairs = [(t, v) for t, v in zip(table["time"], table[column]) if t >= start]
    total = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(pairs, pairs[1:]))
    return total / (pairs[-1][0] - pairs[0][0])


def tank_points(data, start, period, phases):
    table = read_table(data)
    times, outp, outn = table["time"], table["v(outp)"], table["v(outn)"]
    return [(phase, interpolate(times, outp, start + phase / (2 * math.pi) * period),
             interpolate(times, outn, start + phase / (2 * math.pi) * period)) for phase in phases]


def held_noise(corner, band, vctrl, points, f0):
    """Differential noise current into the held tank at each point: spectrum, and its value at f0."""
    vdd = corner.vdd
    sources = "\n".join(f"Vb{3 - i} b{3 - i} 0 {bit * vdd:.4f}" for i, bit in enumerate(bits(band)))
    mean_p = sum(p for _, p, _ in points) / len(points)
    mean_n = sum(n for _, _, n in points) / len(points)
    body = f"""
Vdd vdd 0 {vdd}
Vtune vtune 0 {vctrl:.4f}
{sources}
Xbias vdd ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias
Xvco outp outn vtune b3 b2 b1 b0 vdd ibias_vco vdd 0 vco
Xdiv2 outp outn div2p div2n ibias_div vdd vdd 0 div2_cml
Xc2c div2p div2n clk2g vdd 0 cml2cmos
Xdiv8 clk2g fb vdd 0 div8_tspc
Cfb fb 0 10f
Xout outp outn vdd ibias_out clkout vdd 0 outbuf
Cclkout clkout 0 50f
Vp outp 0 dc {mean_p:.4f} ac 1
Vn outn 0 dc {mean_n:.4f}
Hp half 0 Vp 0.5
Hd diff half Vn -0.5
.options sparse
.control
set num_threads=1
"""
    for index, (_, p, n) in enumerate(points):
        body += f"""alter vp dc = {p:.5f}
alter vn dc = {n:.5f}
noise v(diff) vp dec 5 1e3 1e8
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo "diff {index} $&f $&s"
  let k = k + 1
end
destroy all
noise v(diff) vp lin 2 {f0:.6e} {f0 * 1.001:.6e}
setplot noise1
let s = onoise_spectrum[0]
echo "white {index} $&s"
destroy all
"""
    body += ".endc\n"
    text = corner.spice("vco_noise_held", body, part="noise")
    diff = {}
    for index, f, s in re.findall(r"^diff (\d+) (\S+) (\S+)\s*$", text, re.M):
        diff.setdefault(int(index), []).append((float(f), float(s) ** 2))
    white = {int(index): float(s) ** 2 for index, s in re.findall(r"^white (\d+) (\S+)\s*$", text, re.M)}
    if len(diff) != len(points) or len(white) != len(points):
        raise BenchError("vco_noise_held: not every point gave a spectrum")
    return diff, white


def tail_noise(corner, band, vctrl, vtail):
    """Noise of the tail current with the tail held at its running average and the core pair cut off."""
    vdd = corner.vdd
    sources = "\n".join(f"Vb{3 - i} b{3 - i} 0 {bit * vdd:.4f}" for i, bit in enumerate(bits(band)))
    body = f"""
Vdd vdd 0 {vdd}
Vtune vtune 0 {vctrl:.4f}
{sources}
Xbias vdd ibias_vco ibias_div ibias_c2c ibias_out vdd 0 bias
Xvco outp outn vtune b3 b2 b1 b0 vdd ibias_vco vdd 0 vco
Vp outp 0 0
Vn outn 0 0
Vt xvco.tail 0 dc {vtail:.4f} ac 1
Hs sense 0 Vt 1
.options sparse
.control
set num_threads=1
noise v(sense) vt dec 5 1e3 1e9
setplot noise1
let k = 0
while k < length(frequency)
  let f = frequency[k]
  let s = onoise_spectrum[k]
  echo "tail $&f $&s"
  let k = k + 1
end
.endc
"""
    text = corner.spice("tail_noise", body, part="noise")
    rows = [(float(f), float(s) ** 2) for f, s in re.findall(r"^tail (\S+) (\S+)\s*$", text, re.M)]
    if len(rows) < 20:
        raise BenchError("tail_noise: no spectrum")
    return rows


def coil_noise(corner, f0):
    body = f"""
Va a 0 dc 0 ac 1
Xcoil a 0 0 coil
Hs sense 0 Va 1
.options sparse
.control
set num_threads=1
noise v(sense) va lin 2 {f0:.6e} {f0 * 1.001:.6e}
setplot noise1
let s = onoise_spectrum[0]
echo "coil $&s"
.endc
"""
    text = corner.spice("coil_noise", body, part="noise")
    match = re.search(r"^coil (\S+)\s*$", text, re.M)
    if not match:
        raise BenchError("coil_noise: no value")
    return float(match.group(1)) ** 2


def phase_noise(sensitivity, diff, white, coil, offsets):
    """Single-sideband phase noise (dBc/Hz) at each offset from the sensitivity and the noise at each point."""
    count = len(white)
    gains = [interpolate([p for p, _ in sensitivity] + [2 * math.pi],
                         [h for _, h in sensitivity] + [sensitivity[0][1]], 2 * math.pi * k / count)
             for k in range(count)]
    thermal = sum(h * h * (white[k] + coil) for k, h in enumerate(gains)) / count
    table = []
    for offset in offsets:
        slow = 0.0
        for k, h in enumerate(gains):
            spectrum = diff[k]
            level = 10 ** interpolate([math.log10(f) for f, _ in spectrum],
                                      [math.log10(s) for _, s in spectrum], math.log10(offset))
            slow += h * math.sqrt(max(level - white[k], 0.0))
        slow = (slow / count) ** 2
        phase = (thermal + slow) / (2 * math.pi * offset) ** 2
        table.append((offset, 10 * math.log10(phase / 2)))
    return table


def bias_sensitivity(corner, oscillator, band, vctrl, conditions, frequency, delta=30e-6, corrected=False):
    """Frequency change per ampere of core current, from a current drawn out of the tail node."""
    if not corrected:
        conditions = oscillator.corrected_conditions(band, vctrl, conditions, name="bias_probe", work=corner.work)
    span = ISF_START + 40 / frequency
    found = {}
    for name, extra in (("bias_plain", ""), ("bias_less", f"Iextra 0 xvco.tail dc {delta:.3e}")):
        data = kicked_run(corner, oscillator, band, vctrl, conditions, name, span, extra)
        values, _ = measure("freq", data, "--col", "tank", "--vth", 0, "--from", ISF_START)
        found[name] = values["freq_hz"]
    # Current driven into the tail node is current the core no longer carries.
    return (found["bias_less"] - found["bias_plain"]) / -delta, found


# PUMP CHARGE CURVE
# The pump bench's circuit and start state, with the run stopped half a nanosecond after the read
# cycle. A stop on the source edges that end that cycle left ngspice with a time step too small.

CHARGE_WARM = 2             # cycles before the read cycle
CHARGE_TAIL = 0.5e-9


def charge_points(corner, pump, trim, vctrl, delays, max_step, folder, steps=None):
    steps = steps or [max_step] * len(delays)
    work = corner.work / folder
    work.mkdir(exist_ok=True)
    setup = pump.Setup(work, corner.header, corner.netlist, corner.vdd, trim, vctrl, max_step)
    pump.start_state(setup)
    period, vdd = pump.PERIOD, corner.vdd
    begin = pump.START + CHARGE_WARM * period - period / 2
    stop = begin + period + CHARGE_TAIL
    lines = [pump.circuit(setup), *setup.state, ".save i(vhold) v(ref) v(fb)", ".control", "set num_threads=1"]
    for index, delay in enumerate(delays):
        lines += [pump.pulse("vrefsrc", pump.START + max(0.0, -delay), vdd),
                  pump.pulse("vfbsrc", pump.START + max(0.0, delay), vdd),
                  f"tran {pump.STEP} {stop:.6e} 0 {steps[index]:.3e} uic",
                  f"meas tran charge integ i(vhold) from={begin:.6e} to={begin + period:.6e}",
                  f"meas tran tr when v(ref)={vdd / 2} rise={CHARGE_WARM + 1}",
                  f"meas tran tf when v(fb)={vdd / 2} rise={CHARGE_WARM + 1}",
                  f'echo "point {index} $&tr $&tf $&charge"', "destroy all"]
    lines.append(".endc")
    name = f"charge_t{trim}_v{round(vctrl * 1000)}_{folder}"
    text = corner.spice(name, "\n".join(lines), part="pump curves")
    found = {int(i): (float(tr), float(tf), float(q))
             for i, tr, tf, q in re.findall(r"^point (\d+) (\S+) (\S+) (\S+)\s*$", text, re.M)}
    if sorted(found) != list(range(len(delays))):
        raise BenchError(f"{name}: not every point was measured")
    # The holding source carries the pump's net current into vctrl to ground.
    return [(found[i][1] - found[i][0], found[i][2]) for i in range(len(delays))]


def charge_curve(corner, pump, trim, vctrl, phases, icp, near=10.5e-12):
    """Net charge per cycle against the phase error at the detector pins, and its slope near zero over Icp."""
    curve = sorted(charge_points(corner, pump, trim, vctrl, phases, pump.MAX_STEP, f"curve{trim}"))
    return curve, near_slope(curve, icp, trim, near)


def near_slope(curve, icp, trim, near=10.5e-12):
    inner = [(p, q) for p, q in curve if abs(p) <= near + 10e-12]
    inner = sorted(inner, key=lambda point: abs(point[0]))[:3]
    if len(inner) < 3:
        raise BenchError(f"fewer than three curve points near zero phase (trim {trim})")
    mean_p = sum(p for p, _ in inner) / 3
    mean_q = sum(q for _, q in inner) / 3
    slope = (sum((p - mean_p) * (q - mean_q) for p, q in inner) / sum((p - mean_p) ** 2 for p, _ in inner))
    return slope / icp
