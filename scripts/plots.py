#!/usr/bin/env python3
"""Datasheet plots"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
OUT = ROOT / "doc"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}


def recorded(name):
    """(commit, columns) of a recorded CSV; cells that are not numbers stay None."""
    path = RUNS / name
    lines = path.read_text().splitlines()
    found = re.search(r"commit (\w+)", lines[0]) if lines else None
    if not found:
        raise SystemExit(f"{path} has no header naming its commit")
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{path} holds no rows")

    def value(text):
        try:
            return float(text)
        except ValueError:
            return None
    return found.group(1), {key: [value(row[key]) for row in rows] for key in rows[0]}


def figure(title):
    drawing, axis = plt.subplots(figsize=(5.2, 3.3), dpi=100)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    return drawing, axis


def save(drawing, name):
    drawing.tight_layout()
    drawing.savefig(OUT / name)
    plt.close(drawing)
    print(f"  doc/{name}", flush=True)


def corner_curves(stem, column, title, label, markers, limit=None):
    """One curve per corner from runs/STEM_CORNER.csv against frequency."""
    drawing, axis = figure(title)
    for corner in CORNERS:
        commit, data = recorded(f"{stem}_{corner}.csv")
        axis.plot([f / 1e6 for f in data["frequency_hz"]], data[column], color=COLOURS[corner], label=corner,
                  linewidth=1)
    for marker in markers:
        axis.axvline(marker, color="grey", linewidth=0.6, linestyle=":")
    if limit is not None:
        axis.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(label)
    axis.legend(fontsize=7, title=f"commit {commit}", title_fontsize=7)
    save(drawing, f"{stem}.png")


def response():
    corner_curves("response", "gain_db", "Trimmed response, extracted core", "gain RFIN to OUT (dB)", (947, 1089))


def tuning():
    commit, centres = recorded("centres_tt.csv")
    map_commit, model = recorded("map_tt.csv")
    trim_line = next(line for line in (RUNS / "signoff_trim.txt").read_text().splitlines() if line.startswith("tt:"))
    qcode = int(re.search(r"qcode (\d+)", trim_line).group(1))
    drawing, axis = figure(f"Tuning at tt, QCODE {qcode}: model lines, transistor points")
    for coarse in range(4):
        line = [(f, c) for k, f, q, c in zip(model["coarse"], model["fcode"], model["qcode"], model["centre_mhz"])
                if k == coarse and q == qcode and c is not None]
        points = [(f, c / 1e6) for k, f, c in zip(centres["coarse"], centres["fcode"], centres["centre_hz"])
                  if k == coarse and c is not None]
        colour = f"C{coarse}"
        axis.plot([f for f, _ in line], [c for _, c in line], color=colour, linewidth=1, label=f"COARSE {coarse}")
        axis.plot([f for f, _ in points], [c for _, c in points], ".", color=colour, markersize=4)
    axis.axhspan(1040, 1140, color="tab:green", alpha=0.08)
    axis.set_xlabel("FCODE")
    axis.set_ylabel("notch centre (MHz)")
    drawing.set_size_inches(6.4, 3.3)
    axis.legend(fontsize=7, title=f"model {map_commit}\ntransistors {commit}", title_fontsize=7,
                loc="upper left", bbox_to_anchor=(1.02, 1.0))
    save(drawing, "tuning.png")


def noise():
    corner_curves("noise", "nf_db", "Noise figure at the trimmed codes, extracted core", "noise figure (dB)",
                  (947,), limit=14)


def compression():
    commit, data = recorded("compression_tt.csv")
    drawing, axis = figure(f"Single tone at 947 MHz, tt, extracted core (commit {commit})")
    axis.plot(data["input_dbm"], data["output_less_input_db"], marker=".", color="tab:blue")
    axis.set_xlabel("available input power (dBm)")
    axis.set_ylabel("output level less input power (dB)")
    save(drawing, "compression.png")


def levels():
    path = RUNS / "levels.txt"
    lines = path.read_text().splitlines()
    commit = re.search(r"commit (\w+)", lines[0]).group(1)
    points = sorted((-float(level), float(value)) for line in lines[1:]
                    for level, value in re.findall(r"image_(\d+)dbm_db=(-?[\d.]+)", line))
    if not points:
        raise SystemExit(f"{path} holds no levels")
    drawing, axis = figure(f"Image tone below channel tone, tt, after trim (commit {commit})")
    axis.plot([p for p, _ in points], [v for _, v in points], marker="o", color="tab:blue")
    axis.axhline(30, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("level of each tone (dBm)")
    axis.set_ylabel("image ratio (dB)")
    save(drawing, "levels.png")


def drift():
    commit, data = recorded("drift_tt.csv")
    drawing, (supply, temperature) = plt.subplots(1, 2, figsize=(5.2, 3.0), dpi=100, sharey=True)
    drawing.suptitle(f"Rejection after trim at tt, codes held (commit {commit})", fontsize=9)
    rows = list(zip(data["supply_mv"], data["temp_c"], data["rejection_db"]))
    by_supply = sorted((mv, r) for mv, c, r in rows if c == 0)
    by_temp = sorted((c, r) for mv, c, r in rows if mv == 0)
    supply.plot([mv for mv, _ in by_supply], [r for _, r in by_supply], marker="o")
    temperature.plot([c for c, _ in by_temp], [r for _, r in by_temp], marker="o", color="tab:red")
    supply.set_xlabel("VDD step (mV)")
    temperature.set_xlabel("temperature step (C)")
    supply.set_ylabel("rejection (dB)")
    for axis in (supply, temperature):
        axis.axhline(30, color="grey", linewidth=0.8, linestyle="--")
        axis.grid(alpha=0.3)
    save(drawing, "drift.png")


def main():
    print("plotting the datasheet curves from runs/", flush=True)
    for plot in (response, tuning, noise, compression, levels, drift):
        plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
