"""Writes the datasheet plots from the waveforms of signoff sim runs.

    python doc/plots.py bands BUILD/sweep_tt BUILD/sweep_slow ...
    python doc/plots.py startup BUILD/startup
    python doc/plots.py tuning BUILD/model_tt BUILD/model_slow ...

Each folder is the --out folder of one `signoff sim` run, with the cross pair and the band array
extracted.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from mystank.measure import envelope, frequency, read_table
from mystank.model import SEARCH_TUNE

HERE = Path(__file__).resolve().parent


def run_folders(out, bench):
    folders = sorted((Path(out) / "spec" / bench).iterdir())
    if not folders:
        raise SystemExit(f"no runs of {bench} in {out}")
    return folders


def bands(outs):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for shift, out in enumerate(outs):
        # runs at the corner's own supply and temperature only
        for folder in [folder for folder in run_folders(out, "sweep") if "_temp_" not in folder.name]:
            corner = folder.name
            for code in range(8):
                edges = []
                for tune in (0, 1200):
                    table = read_table(folder / f"sweep_code{code}_vt{tune}.txt", 3)
                    edges.append(frequency(table[:, 0], table[:, 1] - table[:, 2]) / 1e9)
                x = code + (shift - (len(outs) - 1) / 2) * 0.8 / len(outs)
                axes.plot([x, x], edges, linewidth=3, color=f"C{shift}", solid_capstyle="butt",
                          label=corner if code == 0 else None)
    axes.axhspan(2.40, 2.4835, color="0.85", zorder=0, label="ISM band")
    axes.axhline(2.30, color="0.5", linestyle=":", linewidth=1)
    axes.axhline(2.60, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning range per code, vtune 0 to 1.2 V (extracted core)", fontsize=10)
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
    axes.set_title("Start-up envelope at code 7, 1.08 V (extracted core)", fontsize=10)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(HERE / "startup.png")


def tuning(outs):
    figure, axes_list = plt.subplots(1, len(outs), figsize=(2.2 * len(outs), 3.6), dpi=100, sharey=True, squeeze=False)
    for axes, out in zip(axes_list[0], outs):
        folder = run_folders(out, "model")[0]
        curves = read_table(folder / "model_curves.txt", 9)
        for code in range(8):
            axes.plot(curves[:, 0], curves[:, code + 1] / 1e9, color=f"C{code}", linewidth=1, label=f"code {code}")
        circuit = {}
        for line in (folder / "command.log").read_text().splitlines():
            name, _, value = line.partition(" = ")
            if name.startswith("f_code") and name.endswith("_circuit_ghz"):
                code, tune = name[6:-12].split("_vt")
                circuit[int(code)] = (int(tune) / 1000, float(value))
        if len(circuit) != 8:
            raise SystemExit(f"{folder} holds {len(circuit)} of the 8 comparison transients")
        for code, (tune, value) in circuit.items():
            axes.plot(tune, value, "o", color=f"C{code}", markersize=4, markeredgecolor="black", markeredgewidth=0.5)
        axes.axhspan(2.40, 2.4835, color="0.85", zorder=0)
        axes.axvline(SEARCH_TUNE, color="0.5", linestyle=":", linewidth=1)
        axes.set_title(folder.name.replace("_mos_", " mos\n").replace("_passives", " passives"), fontsize=8)
        axes.set_xlabel("vtune (V)", fontsize=8)
        axes.tick_params(labelsize=7)
    axes_list[0][0].set_ylabel("frequency (GHz)", fontsize=8)
    axes_list[0][-1].legend(fontsize=6, loc="upper right")
    figure.suptitle("Model per code (lines) and whole-circuit transients (dots)", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "tuning.png")


if __name__ == "__main__":
    commands = {"bands": bands, "startup": lambda outs: startup(outs[0]), "tuning": tuning}
    if len(sys.argv) < 3 or sys.argv[1] not in commands:
        raise SystemExit(__doc__)
    commands[sys.argv[1]](sys.argv[2:])
