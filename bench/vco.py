#!/usr/bin/env python3
import concurrent.futures
import os
import sys
import time
from pathlib import Path

sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent))
import oscillator  # noqa: E402

TARGET = 4.00e9
EDGES = (0.4, 1.3)              # band edges in vctrl
BANDS = range(16)
JOBS = int(os.environ.get("VCO_BENCH_JOBS", "4"))
SETTLED_PPM = 20                # frequency drift allowed between the settled run's last two windows
SETTLED_MV = 1.0                # gate and tail drift allowed there
COMPARE_BANDS = (0, 15)
KICK_SPAN = 150e-9


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def note(text):
    print("note: " + text, flush=True)


# COVERAGE

def spans(table):
    return {band: tuple(sorted((table[band, EDGES[0]].freq_hz, table[band, EDGES[1]].freq_hz)))
            for band in BANDS}


def cover(band_spans):
    low = high = TARGET
    holding = [span for span in band_spans.values() if span[0] <= TARGET <= span[1]]
    if not holding:
        return None
    grown = True
    while grown:
        grown = False
        for bottom, top in band_spans.values():
            if bottom <= high and top >= low and (bottom < low or top > high):
                low, high = min(low, bottom), max(high, top)
                grown = True
    return low, high


def least_overlap(band_spans):
    worst = None
    for band in BANDS[:-1]:
        (low_a, high_a), (low_b, high_b) = band_spans[band], band_spans[band + 1]
        shared = min(high_a, high_b) - max(low_a, low_b)
        narrow = min(high_a - low_a, high_b - low_b)
        share = 100 * shared / narrow
        if worst is None or share < worst[0]:
            worst = (share, band)
    return worst


# RUNS

def settle():
    started = time.time()
    settled = oscillator.settled_run()
    drift = settled.drift
    note(f"settled run: band {oscillator.SETTLED_BAND}, vctrl VDD/2, {oscillator.SETTLED_SPAN * 1e9:.0f} ns "
         f"from a kick, {drift['freq_hz'] / 1e9:.5f} GHz, last 10 ns against the 10 ns before: "
         f"{drift['freq_ppm']:+.1f} ppm, gates {drift['xvco.gate_p0_mv']:+.3f} and "
         f"{drift['xvco.gate_p1_mv']:+.3f} mV, tail {drift['xvco.tail_mv']:+.3f} mV "
         f"({time.time() - started:.0f} s)")
    moved = [key for key, value in drift.items() if key.endswith("_mv") and abs(value) > SETTLED_MV]
    if abs(drift["freq_ppm"]) > SETTLED_PPM or moved:
        raise oscillator.OscillatorError("the settled run had not settled by its end")
    note(f"initial conditions for {len(settled.conditions)} nodes at "
         f"{settled.instant_s * 1e9:.4f} ns, a peak of the coil current")
    return settled.conditions


def sweep(conditions):
    points = [(band, vctrl) for band in BANDS for vctrl in EDGES]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        runs = {point: pool.submit(oscillator.run_band, *point, conditions) for point in points}
        return {point: runs[point].result() for point in points}


def window_frequencies(data, step=2.5e-9):
    crossings = oscillator.edges(data, "tank", 0)
    frequencies = []
    start = 0.0
    while start + step <= crossings[-1]:
        inside = [t for t in crossings if start <= t < start + step]
        if len(inside) > 2:
            frequencies.append((len(inside) - 1) / (inside[-1] - inside[0]))
        start += step
    return frequencies


# Run by hand with VCO_BENCH_COMPARE=1: runs started from the conditions against long runs from a kick.
def compare(conditions):
    def runs(band, vctrl):
        tag = f"b{band}_v{round(vctrl * 1000)}"
        kicked = oscillator.run_band(band, vctrl, None, name=f"compare_kick_{tag}",
                                     settle=KICK_SPAN - oscillator.WINDOW)
        bench = oscillator.run_band(band, vctrl, conditions, name=f"compare_bench_{tag}")
        copied = oscillator.run_band(band, vctrl, conditions, name=f"compare_copied_{tag}",
                                     settle=0.5e-9, window=39.5e-9, correct=False)
        corrected = oscillator.run_band(band, vctrl, conditions, name=f"compare_corrected_{tag}",
                                        settle=0.5e-9, window=39.5e-9)
        return kicked, bench, copied, corrected

    def settling():
        vctrl = float(os.environ["SIGNOFF_VDD"]) / 2
        kicked = oscillator.run_band(oscillator.SETTLED_BAND, vctrl, None, name="compare_settling",
                                     settle=KICK_SPAN - oscillator.WINDOW)
        steps = window_frequencies(kicked.data, 5e-9)
        final = steps[-1]
        return " ".join(f"{(f - final) / final * 1e6:+.0f}" for f in steps)

    points = [(band, vctrl) for band in COMPARE_BANDS for vctrl in EDGES]
    with concurrent.futures.ThreadPoolExecutor(JOBS) as pool:
        trajectory = pool.submit(settling)
        results = {point: pool.submit(runs, *point) for point in points}
        note(f"band {oscillator.SETTLED_BAND} at VDD/2 from a kick, 5 ns windows against the last, ppm: "
             f"{trajectory.result()}")
        for band, vctrl in points:
            kicked, bench, copied, corrected = results[band, vctrl].result()
            error = (bench.freq_hz - kicked.freq_hz) / kicked.freq_hz * 1e6
            note(f"band {band} at {vctrl} V: kick run {kicked.freq_hz / 1e9:.5f} GHz, "
                 f"bench run {bench.freq_hz / 1e9:.5f} GHz ({error:+.0f} ppm), "
                 f"swing {kicked.swing_v:.4f} and {bench.swing_v:.4f} V")
            for label, run in (("copied", copied), ("corrected", corrected)):
                steps = " ".join(f"{(f - kicked.freq_hz) / kicked.freq_hz * 1e6:+.0f}"
                                 for f in window_frequencies(run.data))
                note(f"band {band} at {vctrl} V, {label} conditions, 2.5 ns windows against the kick run, "
                     f"ppm: {steps}")


def main():
    started = time.time()
    conditions = settle()
    if os.environ.get("VCO_BENCH_COMPARE"):
        compare(conditions)
        return

    table = sweep(conditions)
    band_spans = spans(table)
    covered = cover(band_spans)
    overlap, pair = least_overlap(band_spans)
    swing = min(run.swing_v for run in table.values())
    delays = [run.divider_delay_s for run in table.values()]

    corner = os.environ.get("SIGNOFF_CORNER", "hand")
    lines = ["corner band f04_ghz f13_ghz swing_v"]
    for band in BANDS:
        low, high = table[band, EDGES[0]], table[band, EDGES[1]]
        swing_band = min(low.swing_v, high.swing_v)
        note(f"band {band}: {low.freq_hz / 1e9:.5f} {high.freq_hz / 1e9:.5f} GHz, {swing_band:.4f} V")
        lines.append(f"{corner} {band} {low.freq_hz / 1e9:.6f} {high.freq_hz / 1e9:.6f} {swing_band:.4f}")
    (Path(os.environ["SIGNOFF_DIR"]) / "tuning.txt").write_text("\n".join(lines) + "\n")
    note(f"divider delay {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps, tank crossing to div8_tspc output")
    note(f"least overlap between bands {pair} and {pair + 1}")
    if covered is None:
        note("4.00 GHz lies in a gap between bands, so the covered range is empty")
        covered = (TARGET, TARGET)
    usage = os.times()
    note(f"{len(table) + 1} runs, {time.time() - started:.0f} s wall, "
         f"{(usage.children_user + usage.children_system) / 60:.2f} CPU-min in ngspice")

    figure("cover_low_ghz", covered[0] / 1e9)
    figure("cover_high_ghz", covered[1] / 1e9)
    figure("band_overlap_pct", overlap)
    figure("swing_v", swing)


if __name__ == "__main__":
    try:
        main()
    except (oscillator.OscillatorError, OSError, KeyError, ValueError, IndexError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
