#!/usr/bin/python3
import os
import sys
from pathlib import Path

import pump

VCTRLS = (0.55, 0.9, 1.25)   # lock points that calibration can leave
SIDE = 20e-12                # a side point lengthens one direction's pulse by this much
REACH = 25e-12               # first search points beyond the last lock point, each way
SLOPE_GUESS = 1.5e-4         # C/s, about g Icp at the corners' trims, for the first voltage's second point


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# The search's first pair also serves as side points where it reaches SIDE beyond the lock point and
# zero phase. After the first voltage it is placed about the last lock point at the pins, because the
# default pair lands about 14 ps late at tt and every voltage then needed an early side run of its own.
def search_start(last):
    skew = last.phase - last.delay
    low = min(last.phase, 0.0) - REACH
    high = max(last.phase, 0.0) + REACH
    return low - skew, high - low


# The pump's held currents, the gain over them and each direction's charge come with MICA_SPE_GAIN=1
# (make spe-mismatch-ss). Without it the bench runs the offset search alone, from equal source delays
# at the first voltage and from the last zero and slope after it, which takes two charge decks where
# the search converges at once.
def gain_wanted():
    return os.environ.get("MICA_SPE_GAIN", "") == "1"


def main(arguments):
    header = Path(pump.setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(pump.setting("SIGNOFF_NETLIST")).resolve()
    work = Path(pump.setting("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    vdd = pump.supply_voltage(header)
    trim = pump.corner_trim()
    pump.note(f"trim {trim}, vdd {vdd} V")

    offsets = []
    ratios = []
    last = None
    for vctrl in VCTRLS:
        setup = pump.Setup(work, header, netlist, vdd, trim, vctrl)
        setup.split = gain_wanted()
        tag = f"{vctrl:.2f}".replace(".", "v")
        if not gain_wanted():
            result = (pump.offset_from(setup, last.delay, last.slope) if last
                      else pump.offset_from(setup, 0.0, SLOPE_GUESS))
            last = result
            for point in result.history:
                pump.note(f"vctrl {vctrl} V: {point.charge * 1e15:+.3f} fC at {point.phase * 1e12:+.2f} ps, "
                          f"up less dn width {point.width * 1e12:+.2f} ps")
            figure(f"offset_{tag}_ps", result.phase * 1e12)
            figure(f"width_gain_{tag}", result.width_gain)
            offsets.append(result.phase)
            continue

        iup, idn = pump.held_currents(setup)
        result = pump.offset(setup, *search_start(last)) if last else pump.offset(setup)
        last = result
        current = (iup + idn) / 2
        ratio = result.slope / current
        for point in result.history:
            pump.note(f"vctrl {vctrl} V: {point.charge * 1e15:+.3f} fC at {point.phase * 1e12:+.2f} ps, "
                      f"up less dn width {point.width * 1e12:+.2f} ps")

        # EACH DIRECTION
        # Charge per ps of a direction's own width, from the lock point to a point where that pulse is
        # longer, and the charge that each direction delivers beyond its current times its width. A pulse
        # lengthens only while its own edge leads, so each side point lies beyond zero phase as well as
        # beyond the lock point. A search point serves only where it reaches within 4 ps of that target,
        # because near lock the other pulse shortens too: in one mismatch sample at tt a search point
        # 10 ps beyond the lock point lengthened up by 4.4 ps.
        lock = result.history[-1]
        up_target = max(lock.phase, 0.0) + SIDE
        dn_target = min(lock.phase, 0.0) - SIDE
        longest_up = max(result.history, key=lambda point: point.phase)
        longest_dn = min(result.history, key=lambda point: point.phase)
        if longest_up.phase < up_target - 0.2 * SIDE:
            longest_up = pump.charges(setup, [result.delay + up_target - lock.phase], "u")[0]
        if longest_dn.phase > dn_target + 0.2 * SIDE:
            longest_dn = pump.charges(setup, [result.delay + dn_target - lock.phase], "d")[0]
        if longest_up.up_width - lock.up_width < SIDE / 4 or longest_dn.dn_width - lock.dn_width < SIDE / 4:
            raise pump.BenchError(f"side points do not lengthen one pulse each ({setup.label})")
        up_ratio = (longest_up.up_charge - lock.up_charge) / (longest_up.up_width - lock.up_width) / iup
        dn_ratio = (longest_dn.dn_charge - lock.dn_charge) / (longest_dn.dn_width - lock.dn_width) / idn
        up_edge = lock.up_charge - iup * lock.up_width
        dn_edge = lock.dn_charge - idn * lock.dn_width
        pump.note(f"vctrl {vctrl} V at lock: up {lock.up_charge * 1e15:.3f} fC over {lock.up_width * 1e12:.2f} ps, "
                  f"dn {lock.dn_charge * 1e15:.3f} fC over {lock.dn_width * 1e12:.2f} ps, switches less net "
                  f"{(lock.up_charge - lock.dn_charge - lock.charge) * 1e15:+.3f} fC")
        for node, (start, low, high) in zip(pump.PROBES, lock.levels):
            pump.note(f"vctrl {vctrl} V at lock: {node} {start:.4f} V idle, {low:.4f} to {high:.4f} V in the cycle")

        figure(f"offset_{tag}_ps", result.phase * 1e12)
        figure(f"iup_{tag}_ua", iup * 1e6)
        figure(f"idn_{tag}_ua", idn * 1e6)
        figure(f"pump_gain_ratio_{tag}", ratio)
        figure(f"width_gain_{tag}", result.width_gain)
        figure(f"width_charge_ratio_{tag}", result.width_slope / current)
        figure(f"up_charge_ratio_{tag}", up_ratio)
        figure(f"dn_charge_ratio_{tag}", dn_ratio)
        figure(f"up_edge_charge_{tag}_fc", up_edge * 1e15)
        figure(f"dn_edge_charge_{tag}_fc", dn_edge * 1e15)
        offsets.append(result.phase)
        ratios.append(ratio)

        if "--step-check" in arguments:
            fine_setup = pump.Setup(work, header, netlist, vdd, trim, vctrl, pump.MAX_STEP / 2)
            fine_setup.state = setup.state
            fine_setup.split = True
            coarse = pump.charges(setup, [result.delay], "k")[0]
            fine = pump.charges(fine_setup, [result.delay], "k")[0]
            pump.note(f"step check at vctrl {vctrl} V: {coarse[1] * 1e15:+.3f} fC at "
                      f"{coarse[0] * 1e12:+.2f} ps with {pump.MAX_STEP * 1e12:g} ps, "
                      f"{fine[1] * 1e15:+.3f} fC at {fine[0] * 1e12:+.2f} ps with "
                      f"{pump.MAX_STEP * 0.5e12:g} ps")

    if "--curve" in arguments:
        for vctrl in VCTRLS:
            curve, ratio, iup, idn = pump.charge_curve(work, header, netlist, vdd, trim, vctrl)
            for phase, charge in curve:
                pump.note(f"curve at vctrl {vctrl} V: {charge * 1e15:+.3f} fC at {phase * 1e12:+.2f} ps")
            figure(f"curve_gain_ratio_{vctrl:.2f}".replace(".", "v"), ratio)

    if ratios:
        figure("pump_gain_ratio", max(ratios, key=lambda ratio: abs(ratio - 1)))
    figure("static_phase_error_ps", max(abs(value) for value in offsets) * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except pump.BenchError as error:
        print(f"note: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
