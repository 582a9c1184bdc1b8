"""Writes the datasheet plots from the waveforms of signoff runs.

    python doc/plots.py bands BUILD/signoff/vco
    python doc/plots.py startup BUILD/signoff/vco
    python doc/plots.py tuning BUILD/signoff/vco
    python doc/plots.py varactor BUILD/signoff/vco_core

Each folder is the output folder of a `signoff run` or of `signoff sim` runs, with the drawn cells
extracted, and every corner found in it is drawn.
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


def run_folders(outs, bench):
    """Each corner's run folder, at the corner's own supply and temperature only, with no samples."""
    folders = [folder for out in outs for folder in sorted((Path(out) / "spec" / bench).iterdir())
               if "_temp_" not in folder.name and "_sample_" not in folder.name]
    if not folders:
        raise SystemExit(f"no runs of {bench} in {' '.join(outs)}")
    return folders


def bands(outs):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    folders = run_folders(outs, "sweep")
    for shift, folder in enumerate(folders):
        for code in range(8):
            edges = []
            for tune in (0, 1200):
                table = read_table(folder / f"sweep_code{code}_vt{tune}.txt", 8)
                edges.append(frequency(table[:, 0], table[:, 1] - table[:, 2]) / 1e9)
            x = code + (shift - (len(folders) - 1) / 2) * 0.8 / len(folders)
            axes.plot([x, x], edges, linewidth=3, color=f"C{shift}", solid_capstyle="butt",
                      label=folder.name if code == 0 else None)
    axes.axhspan(2.40, 2.4835, color="0.85", zorder=0, label="ISM band")
    axes.axhline(2.30, color="0.5", linestyle=":", linewidth=1)
    axes.axhline(2.60, color="0.5", linestyle=":", linewidth=1)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Tuning range per code, vtune 0 to 1.2 V (extracted core)", fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(HERE / "bands.png")


def startup(outs):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    # the start-up rows run at the slow corner at both temperatures
    folders = [folder for out in outs for folder in sorted((Path(out) / "spec" / "startup").iterdir())
               if folder.name.startswith("slow_temp_")]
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
    folders = run_folders(outs, "model")
    figure, axes_list = plt.subplots(1, len(folders), figsize=(2.2 * len(folders), 3.6), dpi=100, sharey=True,
                                     squeeze=False)
    for axes, folder in zip(axes_list[0], folders):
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


def cv_table(log):
    """The varactor_cv deck's printed table of vt, c_ff and qdiff, as three columns."""
    lines = Path(log).read_text().splitlines()
    headers = [index for index, line in enumerate(lines) if line.split() == ["Index", "vt", "c_ff", "qdiff"]]
    if len(headers) != 1:
        raise SystemExit(f"{log} holds {len(headers)} tables of vt, c_ff and qdiff")
    rows = []
    for line in lines[headers[0] + 2:]:
        fields = line.split()
        if len(fields) != 4 or not fields[0].isdigit():
            break
        rows.append([float(field) for field in fields[1:]])
    if len(rows) < 2:
        raise SystemExit(f"{log} has a table of {len(rows)} rows")
    return rows


def varactor(outs):
    figure, (c_axes, q_axes) = plt.subplots(1, 2, figsize=(6, 3.2), dpi=100)
    for index, folder in enumerate(run_folders(outs, "varactor_cv")):
        rows = cv_table(folder / "run.log")
        tunes = [row[0] for row in rows]
        c_axes.plot(tunes, [row[1] for row in rows], color=f"C{index}", linewidth=1, label=folder.name)
        q_axes.plot(tunes, [row[2] for row in rows], color=f"C{index}", linewidth=1)
    for axes in (c_axes, q_axes):
        axes.axvline(SEARCH_TUNE, color="0.5", linestyle=":", linewidth=1)
        axes.set_xlabel("vtune (V)", fontsize=8)
        axes.tick_params(labelsize=7)
    c_axes.set_ylabel("differential C (fF)", fontsize=8)
    q_axes.set_ylabel("Q", fontsize=8)
    c_axes.legend(fontsize=6, loc="lower right")
    figure.suptitle("Varactor at 2.44 GHz in the kit's RF mode (extracted cell)", fontsize=9)
    figure.tight_layout()
    figure.savefig(HERE / "varactor.png")


if __name__ == "__main__":
    commands = {"bands": bands, "startup": startup, "tuning": tuning, "varactor": varactor}
    if len(sys.argv) < 3 or sys.argv[1] not in commands:
        raise SystemExit(__doc__)
    commands[sys.argv[1]](sys.argv[2:])
