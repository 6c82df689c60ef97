#!/usr/bin/python3
import argparse
import concurrent.futures
import sys
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import pfdcp
from pfdcp import BenchError, note

PERIOD = pfdcp.PERIOD
START = pfdcp.START
EDGE = pfdcp.EDGE
REGION = [sign * phase for sign in (1, -1) for phase in range(325, 351, 5)]
DUTIES = [0.40, 0.60]
FB_DUTY = 0.50
# The detector-pump bench's 50 ps step limit moved the charge here by 8 % and the duty limits by
# 10 to 20 ps. At 10 ps the charge is within 0.3 % of its value at 5 ps.
MAX_STEP = 10e-12
# A working detector resets once a period, also after an edge has been held and replayed. One that
# holds an edge and never replays it keeps the other output on and resets no more.
RESET_GAP = 1.5 * PERIOD
SWEEP_DECKS = 4
# Periods 3 to 5 are judged. Bench pfdcp judges periods 2 and 3, which keep the sign of its phase
# points, but a lost edge can show only later: at ss, -40 C, 1.71 V on both extractions the reference
# at 85 % duty and -325 deg gave -340.8 fC over periods 2 and 3 and +38.6 fC, the wrong sign, over
# periods 3 to 5 (hand runs of bench/pfd_edges.py on the cells of the CI run of 2fa4b9d).
JUDGED_FROM = 2
JUDGED_TO = 5


def pulse(source, delay, duty, vdd):
    # High time is taken between the 50 % points of the 40 ps edges.
    width = duty * PERIOD - EDGE
    if width <= 0 or width + 2 * EDGE >= PERIOD:
        raise BenchError(f"duty {duty} leaves no room for the edges")
    return (f"alter @{source}[pulse] = [ 0 {vdd} {delay:.6e} {EDGE} {EDGE} "
            f"{width:.6e} {PERIOD:.6e} ]")


def points(skew, duties, phases):
    found = []
    for duty in duties:
        for phase in phases:
            lag = abs(phase) / 360 * PERIOD
            if phase > 0:
                ref_delay, fb_delay = START, START + lag + skew
            else:
                ref_delay, fb_delay = START + lag, START + skew
            found.append((f"{duty:.4f}/{phase:+d}", duty, phase, ref_delay, fb_delay))
    return found


def sweep_deck(state, vdd, items, max_step):
    stop = START + JUDGED_TO * PERIOD + 0.2e-9
    start = START + JUDGED_FROM * PERIOD
    end = START + JUDGED_TO * PERIOD
    lines = [pfdcp.circuit(vdd), *state, ".save i(vsense) v(up) v(dn)", ".control",
             "set num_threads=1", "set wr_singlescale"]
    for index, (label, duty, _, ref_delay, fb_delay) in items:
        lines += [pulse("vrefsrc", ref_delay, duty, vdd),
                  pulse("vfbsrc", fb_delay, FB_DUTY, vdd),
                  f"tran {pfdcp.STEP} {stop:.6e} 0 {max_step} uic",
                  f"meas tran q{index} integ i(vsense) from={start:.6e} to={end:.6e}",
                  f'echo "point {label} $&q{index}"',
                  f"wrdata pfdedge_{index}.txt v(up) v(dn)",
                  "destroy all"]
    lines.append(".endc")
    return lines


def reset_gap(path, vdd):
    # Longest stretch of the judged cycles, from its start to its end, without up and dn both high
    start = START + JUDGED_FROM * PERIOD
    end = START + JUDGED_TO * PERIOD
    try:
        rows = [[float(field) for field in line.split()] for line in path.read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as error:
        raise BenchError(f"unreadable {path}: {error}")
    if len(rows) < 100 or any(len(row) != 3 for row in rows):
        raise BenchError(f"no waveform in {path}")
    resets = []
    both = False
    for time, up, dn in rows:
        now = up > vdd / 2 and dn > vdd / 2
        if now and not both and start <= time <= end:
            resets.append(time)
        both = now
    marks = [start, *resets, end]
    return max(later - earlier for earlier, later in zip(marks, marks[1:]))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--duty", type=float, nargs="+", default=DUTIES,
                        help="reference duty cycles, as fractions")
    parser.add_argument("--phases", type=int, nargs="+", default=REGION,
                        help="phases in degrees, positive with the reference leading")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    options = parser.parse_args()

    header = Path(pfdcp.setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(pfdcp.setting("SIGNOFF_NETLIST")).resolve()
    work = Path(pfdcp.setting("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = pfdcp.supply_voltage(header)

    # START STATE
    state, skew = pfdcp.start_state(work, header, netlist, vdd)
    note(f"fb source moved by {skew * 1e12:.1f} ps so that both edges reach the detector together")

    # SWEEP
    sweep = points(skew, options.duty, options.phases)
    if len({point[0] for point in sweep}) != len(sweep):
        raise BenchError("a duty and phase is given twice")
    for old in work.glob("pfdedge_*.txt"):
        old.unlink()
    # Every point starts from the same state, so the sweep runs as SWEEP_DECKS decks side by side.
    items = list(enumerate(sweep))
    with concurrent.futures.ThreadPoolExecutor(SWEEP_DECKS) as pool:
        jobs = [pool.submit(pfdcp.spice, work, f"pfdedge_sweep{part}",
                            sweep_deck(state, vdd, items[part::SWEEP_DECKS], options.max_step), header, netlist)
                for part in range(SWEEP_DECKS)]
        text = "\n".join(job.result() for job in jobs)
    charges = pfdcp.results(text, [point[0] for point in sweep])

    # JUDGE
    wrong = 0
    missing = 0
    stuck = 0
    for index, (label, duty, phase, _, _) in enumerate(sweep):
        charge = charges[label]
        if charge is None:
            note(f"no measurement at duty {duty:.4f}, {phase:+d} deg")
            missing += 1
            continue
        gap = reset_gap(work / f"pfdedge_{index}.txt", vdd)
        right = charge != 0 and (charge > 0) == (phase > 0)
        resetting = gap <= RESET_GAP
        note(f"duty {duty:.4f}, {phase:+d} deg: {charge * 1e15:+.1f} fC, longest gap between resets "
             f"{gap * 1e9:.2f} ns" + ("" if right else ", wrong sign") + ("" if resetting else ", no reset"))
        wrong += 0 if right else 1
        stuck += 0 if resetting else 1

    print(f"sign_errors = {wrong + missing}", flush=True)
    print(f"stuck_points = {stuck + missing}", flush=True)
    print(f"points = {len(sweep) - missing}", flush=True)
    return 1 if missing else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"note: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
