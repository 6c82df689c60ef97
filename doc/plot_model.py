import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUTPUT = Path("doc/plots")
SOURCES = [
    ("pump_dbc_hz", "pump", "tab:blue"),
    ("bias_dbc_hz", "bias", "tab:orange"),
    ("oscillator_dbc_hz", "oscillator", "tab:green"),
    ("resistor_dbc_hz", "filter resistor", "tab:purple"),
    ("total_dbc_hz", "total", "black"),
]


def read(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such table, run mica_model FILE --plots FOLDER first")
    notes, columns = [], {}
    with open(path) as table:
        for line in table:
            if line.startswith("#"):
                notes.append(line[1:].strip())
            elif not columns:
                names = line.split()
                columns = {name: [] for name in names}
            elif line.strip():
                for name, field in zip(names, line.split()):
                    columns[name].append(float(field))
    if not columns or not columns[names[0]]:
        raise SystemExit(f"{path}: no rows")
    return notes, columns


def corner(notes):
    match = re.search(r"corner (\w+)", notes[0]) if notes else None
    if not match:
        raise SystemExit("the table's first line names no corner")
    return match.group(1)


# LOCK TRANSIENT

def plot_transient(folder):
    notes, columns = read(folder / "lock_transient.tsv")
    time = columns["time_us"]
    match = re.search(r"lock ([\d.]+) us", " ".join(notes))
    lock = float(match.group(1)) if match else None

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(8, 5), dpi=100)
    upper.plot(time, columns["vctrl_v"], color="tab:blue", linewidth=1)
    upper.set_ylabel("vctrl (V)")
    lower.plot(time, columns["phase_error_ps"], color="tab:red", linewidth=1)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time from band-search completion (µs)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
        if lock is not None:
            axes.axvline(lock, color="0.4", linestyle="--", linewidth=0.8)
    if lock is not None:
        # The loop sits still after lock for most of the record, so only the start is shown.
        lower.set_xlim(0, min(time[-1], 2.5 * lock))
        upper.text(lock, upper.get_ylim()[0], f" lock {lock:.3f} µs", fontsize=8, va="bottom")
    upper.set_title(f"Lock from vctrl 0 V at 4.00 GHz, model estimate, {corner(notes)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT / "lock_transient.png")
    print(f"wrote {OUTPUT / 'lock_transient.png'}")


# PHASE NOISE

def plot_noise(folder):
    notes, columns = read(folder / "phase_noise.tsv")
    figure, axes = plt.subplots(figsize=(8, 4.5), dpi=100)
    for name, label, colour in SOURCES:
        width = 1.6 if name == "total_dbc_hz" else 1
        axes.semilogx(columns["offset_hz"], columns[name], color=colour, linewidth=width, label=label)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.set_title(f"Output phase noise by source at 4.00 GHz, model estimate, {corner(notes)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(OUTPUT / "phase_noise.png")
    print(f"wrote {OUTPUT / 'phase_noise.png'}")


if __name__ == "__main__":
    tables = Path(sys.argv[1] if len(sys.argv) > 1 else "build/model/plots")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    plot_transient(tables)
    plot_noise(tables)
