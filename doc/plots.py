"""Writes the datasheet plots from the waveforms of signoff sim runs.

    python doc/plots.py bands BUILD/sweep_tt BUILD/sweep_slow BUILD/sweep_fast
    python doc/plots.py startup BUILD/startup

Each folder is the --out folder of one `signoff sim` run; the figures are schematic results.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import envelope, frequency, read_table

HERE = Path(__file__).resolve().parent


def run_folders(out, bench):
    folders = sorted((Path(out) / "spec" / bench).iterdir())
    if not folders:
        raise SystemExit(f"no runs of {bench} in {out}")
    return folders


def bands(outs):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for shift, out in enumerate(outs):
        for folder in run_folders(out, "sweep"):
            corner = folder.name
            for code in range(8):
                edges = []
                for tune in (0, 1):
                    table = read_table(folder / f"sweep_code{code}_vt{tune}.txt", 3)
                    edges.append(frequency(table[:, 0], table[:, 1] - table[:, 2]) / 1e9)
                x = code + (shift - 1) * 0.25
                axes.plot([x, x], edges, linewidth=5, color=f"C{shift}", solid_capstyle="butt",
                          label=corner if code == 0 else None)
    axes.axhspan(2.40, 2.4835, color="0.85", zorder=0, label="ISM band")
    axes.axhline(2.30, color="0.5", linestyle=":", linewidth=1)
    axes.axhline(2.60, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning range per code, vtune 0 to 1.2 V (schematic)", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(HERE / "bands.png")


def startup(out):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    # the plain corner folder repeats the run at the corner's own temperature
    folders = [folder for folder in run_folders(out, "startup") if "_temp_" in folder.name]
    for index, folder in enumerate(folders):
        table = read_table(folder / "startup.txt", 3)
        time, differential = table[:, 0] * 1e9, table[:, 1] - table[:, 2]
        peak_times, peaks = envelope(time, differential)
        axes.plot(peak_times, peaks, color=f"C{index}", label=folder.name.replace("_temp_", ", ") + " C")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential peak (V)")
    axes.set_title("Start-up envelope at code 7, 1.08 V (schematic)", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(HERE / "startup.png")


if __name__ == "__main__":
    if len(sys.argv) < 3 or sys.argv[1] not in ("bands", "startup"):
        raise SystemExit(__doc__)
    if sys.argv[1] == "bands":
        bands(sys.argv[2:])
    else:
        startup(sys.argv[2])
