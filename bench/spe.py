#!/usr/bin/python3
import sys
from pathlib import Path

import pump

VCTRLS = (0.55, 0.9, 1.25)   # lock points that calibration can leave


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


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
    for vctrl in VCTRLS:
        setup = pump.Setup(work, header, netlist, vdd, trim, vctrl)
        iup, idn = pump.dc_currents(setup)
        result = pump.offset(setup)
        current = (iup + idn) / 2
        ratio = result.slope / current
        tag = f"{vctrl:.2f}".replace(".", "v")
        for phase, charge, width in result.history:
            pump.note(f"vctrl {vctrl} V: {charge * 1e15:+.3f} fC at {phase * 1e12:+.2f} ps, "
                      f"up less dn width {width * 1e12:+.2f} ps")
        figure(f"offset_{tag}_ps", result.phase * 1e12)
        figure(f"iup_{tag}_ua", iup * 1e6)
        figure(f"idn_{tag}_ua", idn * 1e6)
        figure(f"pump_gain_ratio_{tag}", ratio)
        figure(f"width_gain_{tag}", result.width_gain)
        figure(f"width_charge_ratio_{tag}", result.width_slope / current)
        offsets.append(result.phase)
        ratios.append(ratio)

        if "--step-check" in arguments:
            fine_setup = pump.Setup(work, header, netlist, vdd, trim, vctrl, pump.MAX_STEP / 2)
            fine_setup.state = setup.state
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

    figure("pump_gain_ratio", max(ratios, key=lambda ratio: abs(ratio - 1)))
    figure("static_phase_error_ps", max(abs(value) for value in offsets) * 1e12)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except pump.BenchError as error:
        print(f"note: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
