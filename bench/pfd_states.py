#!/usr/bin/python3
import itertools
import re
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pump
from pump import BenchError, note

PERIOD = pump.PERIOD
START = pump.START
PHASE = 30e-12              # the ten-cycle run's start error, each sign
VCTRL = 0.5                 # held vctrl as a share of vdd
RESET_CYCLES = 1            # reference cycles allowed for the first reset
JUDGED_CYCLES = 2
MAX_STEP = 25e-12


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
    lines = []
    for line in state:
        match = re.match(r"\.ic v\((.*)\)=", line)
        if match and match.group(1) in levels:
            continue
        lines.append(line)
    lines += [f".ic v({node})={vdd * level:.4f}" for node, level in levels.items()]
    return lines


def state_deck(setup, state, skew, label):
    vdd = setup.vdd
    judged_from = START + RESET_CYCLES * PERIOD - PERIOD / 2
    stop = judged_from + JUDGED_CYCLES * PERIOD
    lines = [pump.circuit(setup), *state, ".save i(vhold) v(up) v(dn)", ".control",
             "set num_threads=1", "set wr_singlescale"]
    for sign in (1, -1):
        delay = sign * PHASE - skew
        tag = f"{label}{'p' if sign > 0 else 'm'}"
        lines += [pump.pulse("vrefsrc", START + max(0.0, -delay), vdd),
                  pump.pulse("vfbsrc", START + max(0.0, delay), vdd),
                  f"tran {pump.STEP} {stop:.6e} 0 {MAX_STEP} uic"]
        for cycle in range(JUDGED_CYCLES):
            begin = judged_from + cycle * PERIOD
            lines.append(f"meas tran q{cycle} integ i(vhold) from={begin:.6e} to={begin + PERIOD:.6e}")
        lines += [f'echo "charge {tag} ' + " ".join(f"$&q{c}" for c in range(JUDGED_CYCLES)) + '"',
                  f"wrdata states_{tag}.txt v(up) v(dn)",
                  "destroy all"]
    lines.append(".endc")
    return lines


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


def judge(work, tag, sign, charges, limit, vdd):
    judged_from = START + RESET_CYCLES * PERIOD - PERIOD / 2
    instants = resets(work / f"states_{tag}.txt", vdd)
    first = instants[0] if instants else None
    late = first is None or first >= judged_from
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

    # RUNS
    for old in work.glob("states_*.txt"):
        old.unlink()
    late_count = 0
    wrong_count = 0
    judged = 0
    slowest = 0.0
    for label, levels in start_states():
        text = pump.spice(setup, f"states_{label}", state_deck(setup, overridden(setup.state, levels, vdd),
                                                               skew, label))
        for sign in (1, -1):
            tag = f"{label}{'p' if sign > 0 else 'm'}"
            match = re.search(rf"^charge {tag} (.*)$", text, re.M)
            try:
                charges = [float(field) for field in match.group(1).split()]
            except (AttributeError, ValueError):
                raise BenchError(f"no charge for start {tag}")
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

    print(f"start_states = {judged}", flush=True)
    print(f"late_resets = {late_count}", flush=True)
    print(f"wrong_sign = {wrong_count}", flush=True)
    print(f"first_reset_cycles = {slowest:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"note: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
