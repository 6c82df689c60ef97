import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

OUTPUT = Path("doc/plots/tuning.png")
COLOURS = {"tt_27C_1v80": "tab:green", "ss_125C_1v71": "tab:blue", "ff_n40C_1v89": "tab:red"}


def read(path):
    rows = {}
    with open(path) as table:
        names = table.readline().split()
        for line in table:
            if line.strip():
                fields = dict(zip(names, line.split()))
                rows.setdefault(fields["corner"], []).append(
                    (int(fields["band"]), float(fields["f04_ghz"]), float(fields["f13_ghz"])))
    if not rows:
        raise SystemExit(f"{path}: no bands")
    return rows


def main(paths):
    corners = {}
    for path in paths:
        corners.update(read(path))

    figure, axes = plt.subplots(figsize=(6.4, 3.8), dpi=100)
    axes.axhspan(3.90, 4.10, color="0.9", zorder=0, label="3.90 to 4.10 GHz")
    for corner in sorted(corners, key=lambda name: list(COLOURS).index(name) if name in COLOURS else 9):
        points = sorted(corners[corner])
        bands = [band for band, _, _ in points]
        colour = COLOURS.get(corner, "black")
        axes.plot(bands, [low for _, low, _ in points], "--", marker=".", color=colour,
                  label=f"{corner}, 0.4 V")
        axes.plot(bands, [high for _, _, high in points], "-", marker=".", color=colour,
                  label=f"{corner}, 1.3 V")
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_xticks(range(16))
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="lower left")
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main(sys.argv[1:] or sorted(Path("build/vco").glob("tuning_*.txt")))
