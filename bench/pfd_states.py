#!/usr/bin/python3
import concurrent.futures
import itertools
import math
import os
import re
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import machine
import pump
from pump import BenchError, note

PERIOD = pump.PERIOD
START = pump.START
PHASE = 30e-12              # the ten-cycle run's start error, each sign
VCTRL = 0.5                 # held vctrl as a share of vdd
RESET_CYCLES = 1            # reference cycles allowed for the first reset
JUDGED_CYCLES = 2
MAX_STEP = 25e-12
STATE_JOBS = 4
EN_EDGE = 100e-12           # en rise time, as the logic's flip-flop drives it
RELEASE_GAP = 100e-12       # en before and after a reference edge at the detector's pin
RELEASE_PHASE = 100e-12     # fb error in the release runs

# en_cp comes from a sky130_fd_sc_hd__dfrtp_1 clocked by clk_logic, which div4_tspc makes from ref.
# Clock to Q rising at 10 fF and 50 to 80 ps of clock slew, from the kit's liberty files
# tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95. The divider's own delay is measured at the corner.
FLOP_DELAY = {"tt": 0.36e-9, "ss": 0.72e-9, "ff": 0.24e-9}


# START STATES
# Each flip-flop is cleared (x high) or set (x low), and each clk node, which floats while its gate
# is open, starts low or high. q follows x through one inverter and starts at its settled level.
def start_states():
    found = []
    for ref_set, fb_set, ref_clk, fb_clk in itertools.product((0, 1), repeat=4):
        label = f"r{ref_set}f{fb_set}c{ref_clk}{fb_clk}"
        found.append((label, {"xpfd.xref.x": 1 - ref_set, "xpfd.qup": ref_set,
                              "xpfd.xfb.x": 1 - fb_set, "xpfd.qdn": fb_set,
                              "xpfd.xref.clk": ref_clk, "xpfd.xfb.clk": fb_clk}))
    return found


def overridden(state, levels, vdd):
    levels = {machine.flat_names(node): level for node, level in levels.items()}
    lines = []
    for line in state:
        match = re.match(r"\.ic v\((.*)\)=", line)
        if match and match.group(1) in levels:
            continue
        lines.append(line)
    lines += [f".ic v({node})={vdd * level:.4f}" for node, level in levels.items()]
    return lines


# CIRCUIT
# The bench's circuit with the detector's en on its own source. The pump stays enabled, so every
# judged cycle shows the detector's outputs at full current. In the macro the pump is off while en_cp
# is low, so only the cycles after the release count. en starts high, because the runs start with
# uic and a start state must not meet a clear that it has not asked for.
def circuit(setup):
    text = pump.circuit(setup)
    tied = "Xpfd ref fb vdd up upb dn dnb vdd 0 pfd"
    if text.count(tied) != 1:
        raise BenchError("no detector instance with en tied high in the pump bench's circuit")
    return text.replace(tied, "Xpfd ref fb en up upb dn dnb vdd 0 pfd") + f"""
Ven ensrc 0 pulse({setup.vdd} {setup.vdd} 0 {EN_EDGE} {EN_EDGE} 1 2)
Ren ensrc en 200
Cwen en 0 5f
.ic v(en)={setup.vdd}
"""


def en_pulse(setup, rise):
    # en low from the start, up at rise (mid-swing at the source); None keeps it high
    vdd = setup.vdd
    if rise is None:
        return f"alter @ven[pulse] = [ {vdd} {vdd} 0 {EN_EDGE} {EN_EDGE} 1 2 ]"
    return f"alter @ven[pulse] = [ 0 {vdd} {rise - EN_EDGE / 2:.6e} {EN_EDGE} {EN_EDGE} 1 2 ]"


def run_lines(setup, skew, tag, sign, judged_from, close=None, phase=PHASE):
    # The close's times count from the run's first reference edge at the pin.
    vdd = setup.vdd
    delay = sign * phase - skew
    shift = max(0.0, -delay)
    en_rise = None if close is None else close.reference + shift + close.en_after
    stop = judged_from + JUDGED_CYCLES * PERIOD
    lines = [pump.pulse("vrefsrc", START + shift, vdd),
             pump.pulse("vfbsrc", START + max(0.0, delay), vdd),
             en_pulse(setup, en_rise),
             f"tran {pump.STEP} {stop:.6e} 0 {MAX_STEP} uic"]
    for cycle in range(JUDGED_CYCLES):
        begin = judged_from + cycle * PERIOD
        lines.append(f"meas tran q{cycle} integ i(vhold) from={begin:.6e} to={begin + PERIOD:.6e}")
    lines += [f'echo "charge {tag} ' + " ".join(f"$&q{c}" for c in range(JUDGED_CYCLES)) + '"',
              f"wrdata states_{tag}.txt v(up) v(dn)",
              "destroy all"]
    return lines


class Close:
    """en rises en_after the run's first reference edge at the pin. The judged cycles begin half a
    period before the next reference edge, or where judged_after says."""

    def __init__(self, reference, en_after, judged_after=None):
        self.reference = reference       # first reference edge at the pin, with its source at START
        self.en_after = en_after
        if judged_after is None:
            judged_after = (math.floor(en_after / PERIOD) + 1) * PERIOD - PERIOD / 2
            if en_after >= judged_after:
                raise BenchError(f"en rises {en_after * 1e9:.2f} ns after the edge, inside the judged cycles")
        self.judged_after = judged_after

    def judged_from(self, skew, sign, phase=PHASE):
        return self.reference + max(0.0, skew - sign * phase) + self.judged_after


def state_deck(setup, state, skew, label, close):
    judged_from = START + RESET_CYCLES * PERIOD - PERIOD / 2
    lines = [circuit(setup), *state, ".save i(vhold) v(up) v(dn)", ".control",
             "set num_threads=1", "set wr_singlescale"]
    for sign in (1, -1):
        mark = "p" if sign > 0 else "m"
        lines += run_lines(setup, skew, f"{label}{mark}", sign, judged_from)
        lines += run_lines(setup, skew, f"close_{label}{mark}", sign, close.judged_from(skew, sign), close)
    lines.append(".endc")
    return lines


def release_runs(close):
    # en just before the second reference edge with fb late, so that this edge must be seen first, and
    # just after it with fb early, so that no edge may be made up at the release. An edge that comes
    # soon after the release reaches the flip-flop while pre is still charging and sets it late (29 ps
    # at ss for an edge 100 ps after en), so these runs take a larger error than the start states.
    return [("release_before", 1, Close(close.reference, PERIOD - RELEASE_GAP, PERIOD / 2)),
            ("release_after", -1, Close(close.reference, PERIOD + RELEASE_GAP))]


def release_deck(setup, skew, close):
    lines = [circuit(setup), *setup.state, ".save i(vhold) v(up) v(dn)", ".control",
             "set num_threads=1", "set wr_singlescale"]
    for tag, sign, release in release_runs(close):
        lines += run_lines(setup, skew, tag, sign, release.judged_from(skew, sign, RELEASE_PHASE), release,
                           RELEASE_PHASE)
    lines.append(".endc")
    return lines


def divider_delay(setup):
    # Reference pin edge and the clk_logic edge that div4_tspc makes from it
    vdd = setup.vdd
    lines = [circuit(setup), "Xdivlogic ref clk_logic vdd 0 div4_tspc", "Cwlogic clk_logic 0 20f",
             *setup.state, ".control", "set num_threads=1",
             pump.pulse("vrefsrc", START, vdd), pump.pulse("vfbsrc", START, vdd),
             f"tran {pump.STEP} {START + 10 * PERIOD:.6e} 0 {MAX_STEP} uic",
             f"meas tran tref when v(ref)={vdd / 2} rise=1",
             f"meas tran tclk when v(clk_logic)={vdd / 2} rise=1 from={START + 4 * PERIOD:.6e}",
             'echo "divider $&tref $&tclk"', ".endc"]
    text = pump.spice(setup, "states_divider", lines)
    match = re.search(r"^divider (\S+) (\S+)\s*$", text, re.M)
    try:
        reference, clock = float(match.group(1)), float(match.group(2))
    except (AttributeError, ValueError):
        raise BenchError("no divider delay")
    delay = (clock - reference) % PERIOD
    if not 0 < delay < PERIOD / 2:
        raise BenchError(f"divider delay {delay * 1e12:.0f} ps out of range")
    return reference, delay


def resets(path, vdd):
    # Instants at which up and dn become both high
    try:
        rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable {path}: {error}")
    if len(rows) < 100 or any(len(row) != 3 for row in rows):
        raise BenchError(f"no waveform in {path}")
    found = []
    both = False
    for time, up, dn in rows:
        now = up > vdd / 2 and dn > vdd / 2
        if now and not both:
            found.append(time)
        both = now
    return found


def read_charges(text, tag):
    match = re.search(rf"^charge {tag} (.*)$", text, re.M)
    try:
        charges = [float(field) for field in match.group(1).split()]
    except (AttributeError, ValueError):
        raise BenchError(f"no charge for run {tag}")
    if len(charges) != JUDGED_CYCLES:
        raise BenchError(f"run {tag} has {len(charges)} judged cycles")
    return charges


def judge(work, tag, sign, charges, limit, vdd, judged_from=START + RESET_CYCLES * PERIOD - PERIOD / 2,
          closing=False):
    # Through the close the detector is cleared until en rises, so its first reset falls in the
    # judged cycles and only a missed reset counts.
    instants = resets(work / f"states_{tag}.txt", vdd)
    first = instants[0] if instants else None
    late = first is None or (first >= judged_from and not closing)
    for cycle in range(JUDGED_CYCLES):
        begin = judged_from + cycle * PERIOD
        if not any(begin <= instant < begin + PERIOD for instant in instants):
            late = True
    wrong = any(charge == 0 or (charge > 0) != (sign > 0) or abs(charge) > limit for charge in charges)
    return first, late, wrong


def main():
    header = Path(pump.setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(pump.setting("SIGNOFF_NETLIST")).resolve()
    work = Path(pump.setting("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = pump.supply_voltage(header)
    setup = pump.Setup(work, header, netlist, vdd, pump.corner_trim(), VCTRL * vdd, MAX_STEP)

    # OPERATING POINT AND SKEW
    # A cycle's charge counts as the right way only below a quarter period of pump current, because a
    # detector that keeps a whole-cycle offset pumps with the right sign at one of the two errors.
    iup, idn = pump.dc_currents(setup)
    limit = (iup + idn) / 2 * PERIOD / 4
    pump.start_state(setup)
    skew = pump.charges(setup, [0.0], "k")[0][0]
    note(f"fb source moved by {-skew * 1e12:.1f} ps so that both edges reach the detector together")

    # CLOSE TIMING
    process = os.environ.get("SIGNOFF_PROCESS", "").lower() or os.environ.get("SIGNOFF_CORNER", "")[:2].lower()
    if process not in FLOP_DELAY:
        raise BenchError(f"no flip-flop delay for process '{process}'")
    reference, divider = divider_delay(setup)
    close = Close(reference, divider + FLOP_DELAY[process])
    note(f"en rises {close.en_after * 1e12:.0f} ps after a reference edge at the pin: div4_tspc "
         f"{divider * 1e12:.0f} ps, flip-flop {FLOP_DELAY[process] * 1e12:.0f} ps")

    # RUNS
    for old in work.glob("states_*.txt"):
        old.unlink()
    late_count = 0
    wrong_count = 0
    judged = 0
    slowest = 0.0
    close_late = 0
    close_wrong = 0
    closed = 0
    # The sixteen start decks are independent, so they run STATE_JOBS at a time.
    with concurrent.futures.ThreadPoolExecutor(STATE_JOBS) as pool:
        jobs = [(label, pool.submit(pump.spice, setup, f"states_{label}",
                                    state_deck(setup, overridden(setup.state, levels, vdd), skew, label, close)))
                for label, levels in start_states()]
        texts = [(label, job.result()) for label, job in jobs]
    for label, text in texts:
        for sign in (1, -1):
            tag = f"{label}{'p' if sign > 0 else 'm'}"
            charges = read_charges(text, tag)
            first, late, wrong = judge(work, tag, sign, charges, limit, vdd)
            judged += 1
            late_count += late
            wrong_count += wrong
            if first is not None:
                slowest = max(slowest, (first - START) / PERIOD)
            note(f"start {label}, {sign * PHASE * 1e12:+.0f} ps: first reset "
                 + (f"{(first - START) * 1e9:+.2f} ns from the first edge" if first is not None else "never")
                 + ", charge " + " ".join(f"{charge * 1e15:+.2f}" for charge in charges) + " fC"
                 + (", late reset" if late else "") + (", wrong sign" if wrong else ""))

            tag = f"close_{tag}"
            charges = read_charges(text, tag)
            _, late, wrong = judge(work, tag, sign, charges, limit, vdd, close.judged_from(skew, sign), True)
            closed += 1
            close_late += late
            close_wrong += wrong or late
            note(f"start {label} through the close, {sign * PHASE * 1e12:+.0f} ps: charge "
                 + " ".join(f"{charge * 1e15:+.2f}" for charge in charges) + " fC"
                 + (", missed reset" if late else "") + (", wrong sign" if wrong else ""))

    # RELEASE AT A REFERENCE EDGE
    text = pump.spice(setup, "states_release", release_deck(setup, skew, close))
    signs = {}
    for tag, sign in (("release_before", 1), ("release_after", -1)):
        charges = read_charges(text, tag)
        signs[tag] = (charges[0] > 0) - (charges[0] < 0)
        note(f"en {RELEASE_GAP * 1e12:.0f} ps {tag.split('_')[1]} a reference edge, fb "
             f"{'late' if sign > 0 else 'early'} by {RELEASE_PHASE * 1e12:.0f} ps: judged cycles "
             + " ".join(f"{charge * 1e15:+.2f}" for charge in charges) + " fC")
    release_errors = (signs["release_before"] != 1) + (signs["release_after"] != -1)

    print(f"start_states = {judged}", flush=True)
    print(f"late_resets = {late_count}", flush=True)
    print(f"wrong_sign = {wrong_count}", flush=True)
    print(f"first_reset_cycles = {slowest:.3f}", flush=True)
    print(f"close_runs = {closed}", flush=True)
    print(f"close_missed_resets = {close_late}", flush=True)
    print(f"close_wrong_sign = {close_wrong}", flush=True)
    print(f"close_delay_ps = {close.en_after * 1e12:.0f}", flush=True)
    print(f"release_before_sign = {signs['release_before']}", flush=True)
    print(f"release_after_sign = {signs['release_after']}", flush=True)
    print(f"release_errors = {release_errors}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"note: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
