#!/usr/bin/env python3
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
from blocks import BenchError, figure, note  # noqa: E402

ROOT = blocks.ROOT
MODEL = ROOT / "build/bin/mica_model"
WORKERS = int(os.environ.get("MODEL_BENCH_WORKERS", "8"))

FREF = 250e6
RATIO = 16
SAMPLING_DELAY = 1 / (2 * FREF)    # the linearised loop's detector-to-pump delay
VCO_BANDS = (1, 13)
VCO_VOLTAGES = (0.4, 0.55, 0.9, 1.25, 1.3)
KVCO_SPAN = (0.55, 1.25)
SETTLED_PPM = 20                   # drift allowed between the settled run's last two 10 ns windows
TARGETS = (3.90e9, 4.00e9, 4.10e9)
# Source delays (ps). Points at -100, -50, -30, 30, 50 and 100 ps changed no loop figure at tt by more
# than one reference period of lock time, so they were dropped. Without -50 and 50 ps the bandwidth at
# 4.00 GHz moved from 2.994 to 2.990 MHz and the slip lock time from 1.176 to 1.180 us (hand runs).
CURVE_PHASES = [-220, -20, -10, 0, 10, 20, 210]
STEP_CHECK = (-10e-12, 10e-12)     # source delays of the curve rerun with half the time step


class Parts:
    """CPU seconds by part: ngspice runs of our own by wait4, the rest by the children's usage."""

    def __init__(self, corner):
        self.corner = corner
        self.seconds = {}

    def children(self):
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def run(self, part, action, *args):
        before_children = self.children()
        before_own = sum(self.corner.cpu.values())
        started = time.time()
        try:
            return action(*args)
        finally:
            own = sum(self.corner.cpu.values()) - before_own
            other = self.children() - before_children - own
            self.seconds[part] = self.seconds.get(part, 0.0) + own + max(other, 0.0)
            note(f"part {part}: {time.time() - started:.0f} s wall, {self.seconds[part] / 60:.2f} CPU-min")


# BLOCK MEASUREMENTS

def block_decks(corner, pool):
    need = {
        "bench/lpf_ac.sp": ["lpf_r_kohm", "lpf_c1_pf", "lpf_c2_pf"],
        "bench/pfd_timing.sp": ["pfd_overlap_ps", "pfd_recover_ps", "pfd_predict_ps", "pfd_block_ps"],
        "bench/lockdet_window.sp": ["lockdet_window_ps", "lockdet_window_ref_ps", "lockdet_window_fb_ps"],
    }
    return {path: pool.submit(corner.deck, path, (), names, Path(path).stem) for path, names in need.items()}


def preset_deck(corner, c_vctrl):
    # The deck's own estimate of the varactor and pump on vctrl is replaced by this corner's measurement.
    return corner.deck("bench/vpreset_dc.sp", [("Cvco vctrl 0 0.3p", f"Cvco vctrl 0 {c_vctrl:.4e}")],
                       ["vpreset_lo_v", "vpreset_mid_v", "vpreset_hi_v", "vpreset_ron_kohm", "vpreset_tau_us",
                        "vpreset_settle_us", "vpreset_leak_na"], "vpreset_dc")


# OSCILLATOR
# The varactor's effective capacitance comes from transient runs of two bands at five voltages, the
# bank's capacitance from small-signal runs, and every band's f(vctrl) from both.

def oscillator_points(pool, oscillator, settled, voltages):
    settled = settled.result()
    drift = settled.drift
    note(f"oscillator settled run: band {oscillator.SETTLED_BAND} at VDD/2, {drift['freq_hz'] / 1e9:.5f} GHz, "
         f"{drift['freq_ppm']:+.1f} ppm over its last 10 ns")
    if abs(drift["freq_ppm"]) > SETTLED_PPM:
        raise BenchError("the oscillator's settled run had not settled by its end")
    points = [(band, vctrl) for band in VCO_BANDS for vctrl in voltages]
    return {point: pool.submit(oscillator.run_band, *point, settled.conditions,
                               f"vco_b{point[0]}_v{round(point[1] * 1000)}") for point in points}


def band_table(runs, bank, voltages):
    (low, high) = VCO_BANDS
    step = [c - bank[0] for c in bank]
    table = {}
    for vctrl in voltages:
        inverse = {band: 1 / (2 * math.pi * runs[band, vctrl].freq_hz) ** 2 for band in VCO_BANDS}
        inductance = (inverse[high] - inverse[low]) / (step[high] - step[low])
        fixed = inverse[low] / inductance - step[low]
        note(f"vctrl {vctrl:.2f} V: effective L {inductance * 1e9:.4f} nH, fixed and varactor "
             f"{fixed * 1e15:.1f} fF (band 0)")
        for band in range(16):
            table[band, vctrl] = 1 / (2 * math.pi * math.sqrt(inductance * (fixed + step[band])))
    return table


def neighbours(voltages):
    """The run of pump sweep points that interpolation at these voltages reads."""
    grid = blocks.PUMP_SWEEP
    used = set()
    for vctrl in voltages:
        above = next((index for index, point in enumerate(grid) if vctrl <= point), len(grid) - 1)
        used.update((max(above - 1, 0), above))
    return grid[min(used):max(used) + 1]


def kvco(frequencies):
    low, high = KVCO_SPAN
    return (frequencies[high] - frequencies[low]) / (high - low)


# PARAMETER FILE

def parameter_text(scalars, pump_dc, charge, vco, noise):
    lines = [f"{key} = {value:.9g}" for key, value in scalars.items()]
    lines += ["", "table pump_dc"]
    lines += [f"  {trim} {iup:.6e} {idn:.6e}" for trim, (iup, idn) in sorted(pump_dc.items())]
    lines.append("end")
    if charge:
        lines += ["", "table pump_charge"]
        for trim, curve in sorted(charge.items()):
            lines += [f"  {trim} {phase:.6e} {q:.6e}" for phase, q in curve]
        lines.append("end")
    lines += ["", "table vco_freq"]
    lines += [f"  {band} {vctrl:.4f} {f:.6e}" for (band, vctrl), f in sorted(vco.items())]
    lines.append("end")
    for name, (comment, rows) in noise.items():
        lines += ["", f"# {comment}", f"table {name}"]
        lines += [f"  {f:.6e} {value:.6e}" for f, value in rows]
        lines.append("end")
    return "\n".join(lines) + "\n"


def run_model(path, *options):
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing: run make first")
    result = subprocess.run([str(MODEL), str(path), *options], capture_output=True, text=True)
    (path.parent / f"{path.stem}.out").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout, result.stderr


def target_tag(fout_ghz):
    return f"{fout_ghz:.2f}".replace(".", "p")


# The model prints each lock point as a group of figures that starts with fout_ghz. The point's
# detector-pump gain (pump slope over Icp), trim and band follow its phase margin under the target's name.
def passed_through(status, text, error, withheld=()):
    point = {}
    for line in text.splitlines():
        match = blocks.FIGURE.match(line)
        if line.startswith("note:") or (match and match.group(1) not in withheld):
            print(line.strip(), flush=True)
        elif match:
            note(f"{match.group(1)} withheld: the noise inputs were not all measured at this corner")
        if not match:
            continue
        name, value = match.group(1), float(match.group(2))
        if name == "fout_ghz":
            point = {"fout_ghz": value}
        elif point and name in ("band", "trim", "pump_gain_ratio"):
            point[name] = value
        elif point and name == "phase_margin_deg":
            if {"band", "trim", "pump_gain_ratio"} <= set(point):
                tag = target_tag(point["fout_ghz"])
                figure(f"g_{tag}", point["pump_gain_ratio"])
                figure(f"trim_{tag}", point["trim"])
                figure(f"band_{tag}", point["band"])
            point = {}
    if status != 0:
        raise BenchError(f"mica_model exit {status}: {(error or text).strip()[-400:]}")


def listed(text, name):
    return [float(value) for value in re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)]


def calibration(text):
    found = {name: listed(text, name) for name in ("band", "trim", "vlock_v")}
    if any(len(values) != len(TARGETS) for values in found.values()):
        raise BenchError(f"calibration printed {', '.join(f'{k} x{len(v)}' for k, v in found.items())}")
    return [(int(band), int(trim), vlock) for band, trim, vlock in
            zip(found["band"], found["trim"], found["vlock_v"])]


def flat(comment, value):
    return comment, [(1e3, value), (1e9, value)]


def provenance(corner):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True).stdout.strip()
    except OSError:
        commit, changed = "", ""
    commit = commit or "unknown"
    return (f"# model bench, corner {corner.name}, commit {commit}"
            + (" with local changes" if changed else "") + "\n")


# MAIN

def main():
    corner = blocks.Corner()
    parts = Parts(corner)
    try:
        measure(corner, parts)
    finally:
        note(f"{corner.runs} ngspice runs of the bench's own decks; CPU minutes by part: "
             + ", ".join(f"{part} {seconds / 60:.2f}" for part, seconds in parts.seconds.items())
             + f", total {sum(parts.seconds.values()) / 60:.2f}")
        note("CPU seconds of the bench's own decks: "
             + ", ".join(f"{name} {seconds:.0f}" for name, seconds in sorted(corner.cpu.items())))


def measure(corner, parts):
    vdd = corner.vdd
    vmid = vdd / 2
    try:
        import oscillator
    except ImportError:
        raise BenchError("bench/oscillator.py is missing")
    try:
        import pump
    except ImportError:
        raise BenchError("bench/pump.py is missing")

    # BLOCKS
    # The frequency table also holds 0 V and VDD, because the loop slews from either rail at close.
    voltages = (0.0, *VCO_VOLTAGES, vdd)

    def measure_blocks():
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            settled = pool.submit(oscillator.settled_run)
            decks = block_decks(corner, pool)
            capacitance = pool.submit(blocks.vctrl_capacitance, corner, sorted({*VCO_VOLTAGES, vmid}))
            bank = pool.submit(blocks.bank_capacitance, corner, vmid)
            currents = pool.submit(blocks.pump_currents, corner, [round(vmid, 3)], range(16), "pump_mid")
            runs = oscillator_points(pool, oscillator, settled, voltages)
            vctrl_caps = capacitance.result()
            at_mid = next(cv + cp for v, cv, cp in vctrl_caps if abs(v - vmid) < 1e-6)
            preset = pool.submit(preset_deck, corner, at_mid)
            return ({path: future.result() for path, future in decks.items()}, vctrl_caps, bank.result(),
                    currents.result(), preset.result(), {point: run.result() for point, run in runs.items()},
                    settled.result())

    decks, vctrl_caps, bank, currents, preset, runs, settled = parts.run("blocks", measure_blocks)
    lpf = decks["bench/lpf_ac.sp"]
    pfd = decks["bench/pfd_timing.sp"]
    lockdet = decks["bench/lockdet_window.sp"]
    mid_sweep, mid_up, mid_down, mid_idle = currents

    for name in ("lpf_r_kohm", "lpf_c1_pf", "lpf_c2_pf"):
        figure(name, lpf[name])
    for name in ("pfd_overlap_ps", "pfd_recover_ps", "pfd_predict_ps"):
        figure(name, pfd[name])
    figure("lockdet_window_ps", lockdet["lockdet_window_ps"])
    for name in ("vpreset_lo_v", "vpreset_mid_v", "vpreset_hi_v", "vpreset_ron_kohm", "vpreset_tau_us"):
        figure(name, preset[name])
    for v, cv, cp in vctrl_caps:
        note(f"vctrl {v:.3f} V: varactor {cv * 1e15:.1f} fF, idle pump {cp * 1e15:.1f} fF")
    note(f"pump at vctrl {mid_sweep[0]:.3f} V, Iup and Idn by trim: "
         + " ".join(f"{trim}:{mid_up[trim][0] * 1e6:.2f}/{mid_down[trim][0] * 1e6:.2f}" for trim in range(16)) + " uA")
    note("bank, differential tank capacitance at 4 GHz by band: "
         + " ".join(f"{c * 1e15:.1f}" for c in bank) + " fF")

    for (band, vctrl), run in sorted(runs.items()):
        figure(f"f_band{band}_v{round(vctrl * 1000)}_ghz", run.freq_hz / 1e9)
    for band in VCO_BANDS:
        figure(f"kvco_band{band}_mhz_per_v", kvco({v: runs[band, v].freq_hz for v in voltages}) / 1e6)
    vco = band_table(runs, bank, voltages)
    for band in range(16):
        gain = kvco({v: vco[band, v] for v in voltages}) / 1e6
        note(f"band {band}: " + " ".join(f"{vco[band, v] / 1e9:.4f}" for v in voltages)
             + f" GHz at {' '.join(f'{v:.2f}' for v in voltages)} V, Kvco {gain:.1f} MHz/V")
    nearest = min(runs.values(), key=lambda run: abs(run.freq_hz - RATIO * FREF))
    div_delay = nearest.divider_delay_s
    figure("div_delay_ps", div_delay * 1e12)

    # PARAMETERS
    # Calibration reads every trim at VDD/2. The trims it picks are then measured at their lock voltages
    # beside their curves.
    pump_tables = {trim: (mid_sweep, mid_up[trim], mid_down[trim], mid_idle[trim]) for trim in range(16)}

    def currents_at(trim, vctrl):
        sweep, up, down, _ = pump_tables[trim]
        return blocks.interpolate(sweep, up, vctrl), blocks.interpolate(sweep, down, vctrl)

    def capacitance_at(vctrl):
        return blocks.interpolate([v for v, _, _ in vctrl_caps], [cv + cp for _, cv, cp in vctrl_caps], vctrl)

    scalars = {
        "vdd": vdd, "temperature": corner.temp, "fref": FREF, "ratio": RATIO,
        "reset_width": pfd["pfd_overlap_ps"] * 1e-12,
        "block_window": max(pfd["pfd_recover_ps"], 0.0) * 1e-12,
        "block_latency": max(pfd["pfd_predict_ps"], 0.0) * 1e-12,
        "sampling_delay": SAMPLING_DELAY, "div_delay": div_delay,
        "lock_window": lockdet["lockdet_window_ps"] * 1e-12,
        "preset_tau": preset["vpreset_tau_us"] * 1e-6,
        "r_filter": lpf["lpf_r_kohm"] * 1e3, "c1": lpf["lpf_c1_pf"] * 1e-12, "c2": lpf["lpf_c2_pf"] * 1e-12,
        "c_vctrl": capacitance_at(vmid),
        "pump_leakage": blocks.interpolate(mid_sweep, mid_idle[8], vmid),
        "vco_bias_sensitivity": 0.0,
    }
    pump_dc = {trim: currents_at(trim, vmid) for trim in range(16)}
    noise = {
        "pump_noise": flat("not measured at this corner, zero", 0.0),
        "bias_noise": flat("not measured at this corner, zero", 0.0),
        "vco_noise": flat("not measured at this corner, the format's floor", -250.0),
    }

    # CALIBRATION
    # No pump curve is known yet, so the model runs every trim on its DC currents.
    calibrate_file = corner.work / "model_calibrate.par"
    calibrate_file.write_text(provenance(corner) + parameter_text(scalars, pump_dc, {}, vco, noise))
    status, text, error = parts.run("calibration", run_model, calibrate_file, "--calibrate")
    for line in text.splitlines():
        if line.startswith("note:"):
            print(line, flush=True)
    if status != 0:
        raise BenchError(f"mica_model --calibrate exit {status}: {(error or text).strip()[-400:]}")
    chosen = calibration(text)
    for target, (band, trim, vlock) in zip(TARGETS, chosen):
        note(f"calibration at {target / 1e9:.2f} GHz: band {band}, trim {trim}, lock at {vlock:.3f} V")

    # PUMP CURVES
    # A trim chosen for two targets gets one curve, at the mean of their lock voltages.
    by_trim = {}
    for _, trim, vlock in chosen:
        by_trim.setdefault(trim, []).append(vlock)
    bias = {trim: sum(v) / len(v) for trim, v in by_trim.items()}

    # The step check reruns two points of the 4.00 GHz curve with half the step in the curve's own deck.
    check_trim = chosen[1][1]

    # The fb stage's delay against refbuf's moves with the corner and the drawn loads, so one run at
    # equal source delays finds the skew at the pins, and the curve's sources are moved by it.
    skew = blocks.charge_points(corner, pump, check_trim, bias[check_trim], [0.0], pump.MAX_STEP, "skew")[0][0]
    note(f"fb trails ref at the detector's pins by {skew * 1e12:.1f} ps at equal source delays")

    def measure_curve(trim, vlock):
        delays = [phase * 1e-12 - skew for phase in CURVE_PHASES]
        extra = [delay - skew for delay in STEP_CHECK] if trim == check_trim else []
        steps = [pump.MAX_STEP] * len(delays) + [pump.MAX_STEP / 2] * len(extra)
        # Every point starts from the same state, so the curve runs as two decks side by side. Under the
        # planted filter fault this bench runs alone after the rows, and its longest deck sets the time.
        sources = delays + extra
        halves = [list(range(len(sources)))[half::2] for half in range(2)]
        with concurrent.futures.ThreadPoolExecutor(len(halves)) as pool:
            jobs = [pool.submit(blocks.charge_points, corner, pump, trim, vlock, [sources[i] for i in half],
                                pump.MAX_STEP, f"curve{trim}" + "ab"[number], [steps[i] for i in half])
                    for number, half in enumerate(halves)]
            parts = [job.result() for job in jobs]
        points = [None] * len(sources)
        for half, part in zip(halves, parts):
            for index, point in zip(half, part):
                points[index] = point
        found = sorted(points[:len(delays)])
        full = [next(point for point, source in zip(points, delays) if abs(source - delay) < 1e-15)
                for delay in extra]
        return found, (full, points[len(delays):])

    def curves():
        with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
            jobs = {trim: pool.submit(measure_curve, trim, vlock) for trim, vlock in bias.items()}
            results = {trim: job.result() for trim, job in jobs.items()}
        return {trim: found for trim, (found, _) in results.items()}, results[check_trim][1]

    band_4g, trim_4g, vlock_4g = chosen[1]
    scalars["c_vctrl"] = capacitance_at(vlock_4g)

    # NOISE
    # Every noise input enters only the jitter estimate, which is judged at the typical corner, so
    # the noise runs are made there alone. The pump's output noise is averaged over the reference
    # cycle by the share of it that both sources spend on vctrl (the reset width). The impulse
    # sensitivity and the tail current runs start from the same corrected conditions.
    def noise_inputs():
        if not corner.name.startswith("tt"):
            return False
        spectra = blocks.pump_noise(corner, trim_4g, vlock_4g)
        duty = scalars["reset_width"] * FREF
        averaged = [(f, duty * both + (1 - duty) * quiet)
                    for (f, both), (_, quiet) in zip(spectra["both"], spectra["idle"])]
        noise["pump_noise"] = (f"pump at trim {trim_4g}, vctrl {vlock_4g:.3f} V, both sources on for "
                               f"{duty * 100:.1f} % of the cycle", averaged)
        for f, value in averaged:
            if f in (1e4, 1e6, 1e8):
                note(f"pump noise into vctrl, cycle average: {value ** 0.5 * 1e12:.2f} pA/rtHz at {f:.0e} Hz")
        frequency = vco[band_4g, min(voltages, key=lambda v: abs(v - vlock_4g))]
        conditions = oscillator.corrected_conditions(band_4g, vlock_4g, settled.conditions, name="isf_probe",
                                                     work=corner.work)
        sensitivity, period, quiet, start = blocks.impulse_sensitivity(
            corner, oscillator, band_4g, vlock_4g, conditions, frequency, corrected=True)
        note("impulse sensitivity, band %d at %.3f V, rad/C by phase: " % (band_4g, vlock_4g)
             + " ".join(f"{p:.2f}:{h:.3e}" for p, h in sensitivity))
        phases = [2 * math.pi * k / blocks.NOISE_PHASES for k in range(blocks.NOISE_PHASES)]
        points = blocks.tank_points(quiet, start, period, phases)
        diff, white = blocks.held_noise(corner, band_4g, vlock_4g, points, 1 / period)
        vtail = blocks.mean_after(quiet, "v(xvco.tail)", start)
        tail = blocks.tail_noise(corner, band_4g, vlock_4g, vtail)
        coil = blocks.coil_noise(corner, 1 / period)
        offsets = [10 ** (3 + k / 5) for k in range(31)]
        table = blocks.phase_noise(sensitivity, diff, white, coil, offsets)
        for f, level in table:
            if f in (1e4, 1e6, 1e8) or abs(f - 1e6) < 1:
                note(f"oscillator phase noise {level:.1f} dBc/Hz at {f:.0e} Hz")
        figure("vco_pn_1mhz_dbc", next(level for f, level in table if abs(f - 1e6) < 1))
        gain, found = blocks.bias_sensitivity(corner, oscillator, band_4g, vlock_4g, conditions, frequency,
                                              corrected=True)
        note(f"core current sensitivity {gain / 1e9:.2f} MHz/mA (with and without 30 uA drawn from the tail: "
             f"{found['bias_less'] / 1e9:.6f} and {found['bias_plain'] / 1e9:.6f} GHz)")
        scalars["vco_bias_sensitivity"] = abs(gain)
        noise["vco_noise"] = (f"oscillator, band {band_4g} at {vlock_4g:.3f} V, impulse sensitivity and held-tank "
                              f"noise", table)
        noise["bias_noise"] = (f"tail current with the tail held at {vtail:.3f} V", tail)
        for f, value in tail:
            if f in (1e4, 1e6, 1e8):
                note(f"tail current noise {value ** 0.5 * 1e12:.1f} pA/rtHz at {f:.0e} Hz")
        return True

    # Each picked trim is read only at the sweep points on either side of its voltages, the only
    # points that interpolation on the sweep uses there.
    needed = {trim: [vlock for _, code, vlock in chosen if code == trim] + [bias[trim]] for trim in bias}

    def trim_currents():
        with concurrent.futures.ThreadPoolExecutor(len(bias)) as pool:
            jobs = {trim: pool.submit(blocks.pump_currents, corner, neighbours(voltages), [trim], f"pump_dc_t{trim}", 1)
                    for trim, voltages in needed.items()}
            return {trim: job.result() for trim, job in jobs.items()}

    # The noise runs need only the calibration, so they run beside the pump curves.
    def curves_and_noise():
        with concurrent.futures.ThreadPoolExecutor(3) as lanes:
            curve_job = lanes.submit(curves)
            noise_job = lanes.submit(noise_inputs)
            sweep_job = lanes.submit(trim_currents)
            return curve_job.result(), noise_job.result(), sweep_job.result()

    (measured, check), noise_measured, swept = parts.run("pump curves and noise", curves_and_noise)
    for trim, (sweep, up, down, idle) in sorted(swept.items()):
        pump_tables[trim] = (sweep, up[trim], down[trim], idle[trim])
        note(f"trim {trim}: Iup {' '.join(f'{i * 1e6:.2f}' for i in up[trim])} uA, "
             f"Idn {' '.join(f'{i * 1e6:.2f}' for i in down[trim])} uA at vctrl "
             f"{' '.join(f'{v:.2f}' for v in sweep)} V")
    sweep, _, _, idle = pump_tables[trim_4g]
    scalars["pump_leakage"] = blocks.interpolate(sweep, idle, vlock_4g)
    charge = {}
    for trim, curve in sorted(measured.items()):
        charge[trim] = curve
        ratio = blocks.near_slope(curve, sum(currents_at(trim, bias[trim])) / 2, trim)
        pump_dc[trim] = currents_at(trim, bias[trim])
        iup, idn = pump_dc[trim]
        note(f"trim {trim} at {bias[trim]:.3f} V: Iup {iup * 1e6:.2f} uA, Idn {idn * 1e6:.2f} uA, "
             f"slope of the three points nearest zero {ratio:.3f} of Icp; "
             + " ".join(f"{p * 1e12:+.1f}ps:{q * 1e15:+.2f}fC" for p, q in curve))
    for (phase, full), (_, half) in zip(*check):
        note(f"time step check, trim {check_trim} at {phase * 1e12:+.1f} ps: {full * 1e15:+.3f} fC with "
             f"{pump.MAX_STEP * 1e12:.0f} ps steps, {half * 1e15:+.3f} fC with half")
    figure("pump_step_change_fc", max(abs(full - half) for (_, full), (_, half) in zip(*check)) * 1e15)

    # LOOP
    loop_file = corner.work / "model.par"
    loop_file.write_text(provenance(corner) + parameter_text(scalars, pump_dc, charge, vco, noise))
    status, text, error = parts.run("loop model", run_model, loop_file)
    passed_through(status, text, error, () if noise_measured else ("rj_estimate_ps",))


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
