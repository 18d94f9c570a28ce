#!/usr/bin/env python3
"""Datasheet plots"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc")


def columns(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return {name: [float(row[name]) for row in rows] for name in rows[0]}


def response(path):
    data = columns(path)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot([f / 1e6 for f in data["frequency_hz"]], data["gain_db"], color="tab:blue")
    for marker in (947, 1089):
        axis.axvline(marker, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain RFIN to OUT (dB)")
    axis.set_title("Trimmed response at tt, schematic")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "response_tt.png")


def tuning(path):
    data = columns(path)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for coarse in sorted(set(data["coarse"])):
        points = [(f, c) for k, f, c in zip(data["coarse"], data["fcode"], data["centre_hz"]) if k == coarse]
        axis.plot([f for f, _ in points], [c / 1e6 for _, c in points], marker=".", label=f"COARSE {int(coarse)}")
    axis.axhspan(1040, 1140, color="tab:green", alpha=0.1)
    axis.set_xlabel("FCODE")
    axis.set_ylabel("notch centre (MHz)")
    axis.set_title("Tuning at tt, QCODE 8, schematic")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(OUT / "tuning_tt.png")


def main():
    # Plot what make plots has just simulated
    print("plotting the trimmed response and the tuning curves")
    response(RUNS / "nandu_notch.sim.trim/spec/trim/tt/response.csv")
    tuning(RUNS / "nandu_notch.sim.tune/spec/tune/tt/centres.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
