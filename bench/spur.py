#!/usr/bin/python3
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import machine  # noqa: E402
import oscillator  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SPURMEAS = ROOT / "build/bin/spurmeas"

FREF = 250e6
TREF = 1 / FREF
FTARGET = 16 * FREF
EDGE = 40e-12
START = 1e-9                # first reference edge at its source

# Band and trim that calibration chose in the loop bench's settling run at each corner
CALIBRATION = {"tt_27C_1v80": (6, 6), "ss_125C_1v71": (3, 4), "ff_n40C_1v89": (9, 7)}
KVCO_STEP = 0.1             # V either side of the pair's centre
LOCK_RANGE = (0.55, 1.25)   # where calibration puts the lock point
BAND_MOVES = 2

CAP_SINE = 10e-3            # V at fref on vtune
CAP_PERIODS = 4

MAX_STEP = 5e-12
SEARCH_FROM = 2             # cycles 3 to 6 carry the drift
SEARCH_TO = 6
SEARCH_RUNS = 6
CHARGE_TOLERANCE = 0.05e-15  # C a cycle, 2.4 uV a cycle on the 21 pF of the filter
SETTLE_CYCLES = 20           # R C2 is 16 ns, so 80 ns leaves under 1e-2 of the start transient
RIPPLE_PERIODS = 8
TRANSIENT_TOLERANCE = 0.05


class BenchError(Exception):
    pass


def note(text):
    print("note: " + text, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# SIMULATION

def spice(work, name, text):
    deck = work / f"{name}.sp"
    deck.write_text(text)
    log = work / f"{name}.log"
    status, _ = machine.ngspice(deck, log)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if re.search(r"\berror\b|aborted|singular matrix|timestep too small", line, re.I)]
    if status != 0 or bad:
        raise BenchError(f"{name}: ngspice exit {status}; {bad[:3]}; see {log}")
    return text


def measured(text, name):
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
    if not match:
        raise BenchError(f"{name} not measured")
    return float(match.group(1))


def spurmeas(*args):
    if not SPURMEAS.exists():
        raise BenchError(f"{SPURMEAS} is missing: run make first")
    result = subprocess.run([str(SPURMEAS), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"spurmeas {args[0]} failed: {result.stderr.strip()[:300]}")
    values = {}
    for line in result.stdout.splitlines():
        key, _, value = line.partition(" = ")
        values[key.strip()] = float(value)
    return values


def tone(data, column, periods, to=None):
    args = ["tone", data, "--col", column, "--freq", FREF, "--periods", periods, "--taper", "hann"]
    if to is not None:
        args += ["--to", f"{to:.9e}"]
    return spurmeas(*args)


# Net charge a cycle from the pump's sense current, integrated from the table. At ff_n40C_1v89 the
# .meas integral of the same current read 0.05 fC a cycle where the table and the drift of vctrl
# both gave 0.32 fC.
def cycle_charge(data, periods, to=None):
    return tone(data, "i(vsense)", periods, to)["mean"] * TREF


# OSCILLATOR GAIN AND LOCK VOLTAGE

def gain_pair(band, centre, conditions, label):
    low, high = centre - KVCO_STEP, centre + KVCO_STEP
    f_low = oscillator.run_band(band, low, conditions, name=f"kvco_b{band}_{label}_low").freq_hz
    f_high = oscillator.run_band(band, high, conditions, name=f"kvco_b{band}_{label}_high").freq_hz
    note(f"band {band}: {f_low / 1e9:.5f} GHz at {low:.3f} V, {f_high / 1e9:.5f} GHz at {high:.3f} V")
    kvco = (f_high - f_low) / (high - low)
    if not kvco > 0:
        raise BenchError(f"band {band}: frequency does not rise with vctrl ({kvco / 1e6:.1f} MHz/V)")
    return kvco, low + (FTARGET - f_low) / kvco


# The pair is taken again around the lock voltage when that lies outside the first pair.
def oscillator_gain(band, vdd):
    middle = vdd / 2
    settled = oscillator.settled_run(band=band, vctrl=middle, name=f"settled_b{band}")
    note(f"band {band} settled at vctrl {middle:.3f} V, drift {settled.drift['freq_ppm']:.1f} ppm "
         f"over the last 10 ns")
    kvco, vlock = gain_pair(band, middle, settled.conditions, "mid")
    if abs(vlock - middle) > KVCO_STEP and LOCK_RANGE[0] <= vlock <= LOCK_RANGE[1]:
        kvco, vlock = gain_pair(band, vlock, settled.conditions, "lock")
    return kvco, vlock, settled.conditions


def lock_point(band, vdd):
    for _ in range(BAND_MOVES + 1):
        kvco, vlock, conditions = oscillator_gain(band, vdd)
        if LOCK_RANGE[0] <= vlock <= LOCK_RANGE[1]:
            return band, kvco, vlock, conditions
        # Band 0 is the fastest, so a lock point below the range calls for a higher code.
        step = 1 if vlock < LOCK_RANGE[0] else -1
        note(f"band {band} would lock at {vlock:.3f} V, outside {LOCK_RANGE[0]} to {LOCK_RANGE[1]} V; "
             f"trying band {band + step}")
        band += step
        if not 0 <= band <= 15:
            break
    raise BenchError("no band near the calibrated one locks inside the control range")


# VARACTOR LOAD
# A small sine at fref on vtune, with the tank running, gives the varactor's capacitance at the
# spur frequency, averaged over the swing as the loop sees it.
def vtune_load(work, band, vlock, conditions, header, netlist, vdd):
    name = "vtune_load"
    span = oscillator.SETTLE + CAP_PERIODS * TREF
    control = f"""
set wr_singlescale
set wr_vecnames
tran 1p {span:.4e} 0 {oscillator.MAX_STEP:.4e}
wrdata {name}.txt v(vtune) i(vtune)
"""
    text = oscillator.deck_text(name, band, vlock, conditions, span, oscillator.SETTLE, header, netlist,
                                vdd, control)
    plain = f"Vtune vtune 0 {vlock:.4f}"
    if text.count(plain) != 1:
        raise BenchError("the oscillator deck has no single vtune source to modulate")
    text = text.replace(plain, f"Vtune vtune 0 dc {vlock:.4f} sin({vlock:.4f} {CAP_SINE} {FREF:.6e} 0 0 0)")
    spice(work, name, text)
    data = work / f"{name}.txt"
    voltage = tone(data, "v(vtune)", CAP_PERIODS)
    current = tone(data, "i(vtune)", CAP_PERIODS)
    if abs(current["early_amplitude"] - current["late_amplitude"]) > 0.1 * current["amplitude"]:
        raise BenchError(f"vtune current at fref not steady: {current['early_amplitude']:.3e} A then "
                         f"{current['late_amplitude']:.3e} A")
    # The source current flows into its positive node, so the varactor takes the negative of it.
    admittance = -complex(current["real"], current["imag"]) / complex(voltage["real"], voltage["imag"])
    capacitance = admittance.imag / (2 * math.pi * FREF)
    if not capacitance > 0:
        raise BenchError(f"vtune load reads {capacitance:.3e} F")
    return capacitance, admittance.real, -current["mean"]


# Both coefficients of the kit MIM at this corner, from two plates, then the square plate that
# matches the varactor
def mim_side(work, capacitance, header, netlist, vdd):
    text = f"""mim_size
.include {header}
.include {netlist}
Vsmall small 0 dc 0 ac 1
Vlarge large 0 dc 0 ac 1
XCsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XClarge large 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.control
set num_threads=1
ac lin 1 {FREF:.6e} {FREF:.6e}
let small_c = imag(i(vsmall))/(2*pi*frequency)
let large_c = imag(i(vlarge))/(2*pi*frequency)
echo "small_c = $&small_c"
echo "large_c = $&large_c"
.endc
.end
"""
    log = spice(work, "mim_size", text)
    small, large = abs(measured(log, "small_c")), abs(measured(log, "large_c"))
    area = (large - 2 * small) / 200          # F per um2
    edge = (small - 100 * area) / 40          # F per um
    if not (area > 0 and edge >= 0):
        raise BenchError(f"MIM coefficients unreadable ({small:.3e} F, {large:.3e} F)")
    side = (-4 * edge + math.sqrt(16 * edge * edge + 4 * area * capacitance)) / (2 * area)
    return round(side, 2), area * side * side + 4 * edge * side


# LOCK DECK

def bits(code):
    return [(code >> bit) & 1 for bit in (3, 2, 1, 0)]


def lock_deck(name, header, netlist, vdd, trim, vlock, side, delay, span, control):
    width = TREF / 2 - EDGE
    trims = "\n".join(f"Vt{bit} t{bit} 0 {vdd * level:.4f}" for bit, level in zip((3, 2, 1, 0), bits(trim)))
    return f"""{name}
.include {header}
.include {netlist}
.include {ROOT / "netlist/mica_lock_core.spice"}

* FEEDBACK DRIVER
* The output stage of div8_tspc, which drives fb in the macro
.subckt fbdriver in out vdd vss
XM1P mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XM1N mid in vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XM2P out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM2N out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwmid mid vss 1f
Cwout out vss 5f
.ends fbdriver

Vdd vdd 0 {vdd}

* CLOCKS
Vrefsrc refsrc 0 pulse(0 {vdd} {START:.6e} {EDGE} {EDGE} {width:.6e} {TREF:.6e})
Rrefsrc refsrc refin 200
Xrefbuf refin ref vdd 0 refbuf
Vfbsrc fbsrc 0 pulse(0 {vdd} {START + delay:.6e} {EDGE} {EDGE} {width:.6e} {TREF:.6e})
Rfbsrc fbsrc fbin 200
Xfbdriver fbin fb vdd 0 fbdriver
Cwfb fb 0 10f ; route from the divider to the detector

* LOGIC CLOCK DIVIDERS
Xdivlogic ref clk_logic vdd 0 div4_tspc
Xdivcount fb clk_count vdd 0 div4_tspc
Clogic clk_logic 0 10f
Ccount clk_count 0 10f

* DETECTOR
Xpfd ref fb vdd up upb dn dnb vdd 0 pfd
Xlockdet up dn lk vdd 0 lockdet
Xroute up upb dn dnb 0 pfd_cp_route
Clk lk 0 5f

* PUMP, FILTER AND PRESETS
{trims}
Ven en_cp 0 {vdd}
Xcp up upb dn dnb t3 t2 t1 t0 en_cp pump vdd 0 cp
Vsense pump vctrl 0
Xlpf vctrl 0 lpf
Xvpreset vctrl 0 0 0 vdd 0 vpreset

* OSCILLATOR LOAD
* The varactor's capacitance at fref with the tank running, as a kit MIM
XCvtune vctrl 0 sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}

* The detector's flip-flops start cleared, because with both clocks low the operating point can
* leave them half way.
.ic v(vctrl)={vlock:.5f} v(xlpf.zero)={vlock:.5f} v(xpfd.xref.x)={vdd} v(xpfd.xfb.x)={vdd}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p {span:.6e} 0 {MAX_STEP:.4e}
{control.strip()}
.endc
.end
"""


def drift_run(work, index, setup, delay):
    header, netlist, vdd, trim, vlock, side = setup
    window = (START + (SEARCH_FROM + 0.5) * TREF, START + (SEARCH_TO + 0.5) * TREF)
    name = f"drift_{index}"
    control = f"""
meas tran tref when v(ref)={vdd / 2} rise={SEARCH_FROM + 1}
meas tran tfb when v(fb)={vdd / 2} rise={SEARCH_FROM + 1}
wrdata {name}.txt i(vsense)
"""
    text = spice(work, name, lock_deck(name, *setup, delay, window[1] + 0.1e-9, control))
    charge = cycle_charge(work / f"{name}.txt", SEARCH_TO - SEARCH_FROM, window[1])
    offset = measured(text, "tfb") - measured(text, "tref")
    note(f"fb source {delay * 1e12:+.2f} ps: {charge * 1e15:+.4f} fC a cycle, fb pin "
         f"{offset * 1e12:+.2f} ps after ref")
    return charge, offset


# The feedback phase at which vctrl holds still, by secant steps on the net charge a cycle
def no_drift_delay(work, setup, icp):
    delays, charges = [0.0], []
    for index in range(SEARCH_RUNS):
        charge, offset = drift_run(work, index, setup, delays[-1])
        charges.append(charge)
        if abs(charge) <= CHARGE_TOLERANCE:
            return delays[-1], charge, offset
        if len(charges) == 1:
            slope = icp
        else:
            slope = (charges[-1] - charges[-2]) / (delays[-1] - delays[-2])
            if not slope > 0:
                slope = icp
        delays.append(delays[-1] - charge / slope)
    raise BenchError(f"no drift-free phase within {SEARCH_RUNS} runs; last {charges[-1] * 1e15:.3f} fC a cycle")


def ripple_run(work, setup, delay):
    vdd = setup[2]
    span = START + (SETTLE_CYCLES + RIPPLE_PERIODS) * TREF + TREF / 2
    window = (span - RIPPLE_PERIODS * TREF, span)
    control = f"""
meas tran vmax max v(vctrl) from={window[0]:.6e} to={window[1]:.6e}
meas tran vmin min v(vctrl) from={window[0]:.6e} to={window[1]:.6e}
wrdata ripple.txt v(vctrl) i(vsense) v(ref) v(fb)
"""
    text = spice(work, "ripple", lock_deck("ripple", *setup, delay, span, control))
    data = work / "ripple.txt"
    fundamental = tone(data, "v(vctrl)", RIPPLE_PERIODS)
    second = spurmeas("tone", data, "--col", "v(vctrl)", "--freq", 2 * FREF, "--periods",
                      2 * RIPPLE_PERIODS, "--taper", "hann")
    early, late = fundamental["early_amplitude"], fundamental["late_amplitude"]
    if abs(early - late) > TRANSIENT_TOLERANCE * fundamental["amplitude"]:
        raise BenchError(f"the start transient has not died: {early * 1e6:.2f} uV then {late * 1e6:.2f} uV "
                         f"at fref")
    charge = cycle_charge(data, RIPPLE_PERIODS)
    swing = measured(text, "vmax") - measured(text, "vmin")
    return fundamental, second["amplitude"], charge, swing


def main():
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    work = Path(setting("SIGNOFF_DIR")).resolve()
    vdd = float(setting("SIGNOFF_VDD"))
    corner = setting("SIGNOFF_CORNER")
    work.mkdir(parents=True, exist_ok=True)
    if corner not in CALIBRATION:
        raise BenchError(f"no calibrated band and trim for corner {corner}")
    band, trim = CALIBRATION[corner]

    band, kvco, vlock, conditions = lock_point(band, vdd)
    figure("band", band)
    figure("trim", trim)
    figure("kvco_mhz_per_v", kvco / 1e6)
    figure("vlock_v", vlock)

    capacitance, conductance, leakage = vtune_load(work, band, vlock, conditions, header, netlist, vdd)
    side, mim = mim_side(work, capacitance, header, netlist, vdd)
    figure("vtune_cap_ff", capacitance * 1e15)
    note(f"vtune load: conductance {conductance * 1e6:.2f} uS at fref, mean current {leakage * 1e9:.2f} nA "
         f"in the last {CAP_PERIODS} periods; MIM {side:.2f} x {side:.2f} um, {mim * 1e15:.1f} fF")

    setup = (header, netlist, vdd, trim, vlock, side)
    icp = 8e-6 * (12 + trim)                # net charge a cycle rises by Icp for each second of fb delay
    delay, _, offset = no_drift_delay(work, setup, icp)
    figure("fb_offset_ps", offset * 1e12)

    fundamental, second, window_charge, swing = ripple_run(work, setup, delay)
    ripple = fundamental["amplitude"]
    note(f"ripple window: {window_charge * 1e15:+.4f} fC a cycle, vctrl drift "
         f"{fundamental['drift_per_period'] * 1e6:+.3f} uV a period, peak to peak {swing * 1e6:.1f} uV, "
         f"second harmonic {second * 1e6:.2f} uV, halves {fundamental['early_amplitude'] * 1e6:.2f} and "
         f"{fundamental['late_amplitude'] * 1e6:.2f} uV")
    figure("ripple_uv", ripple * 1e6)
    figure("ref_spur_dbc", 20 * math.log10(kvco * ripple / (2 * FREF)))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    note(f"simulation CPU {(usage.ru_utime + usage.ru_stime) / 60:.2f} min")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, oscillator.OscillatorError, OSError, KeyError, ValueError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
