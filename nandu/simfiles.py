"""The model header and cells that sign-off writes for a bench, for the recording scripts"""

from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/nandu_notch.toml"


def bench_files(bench: str, corner: str, into: Path, schematic: bool = False, jobs: int | None = None):
    """Run `signoff sim` for one bench at one corner (no mismatch samples) and copy its
    header.spice and cells.spice into `into`, out of the way of the next sign-off run.
    Returns (into, what signoff printed); a failed run or a missing file raises SystemExit."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0"]
    if schematic:
        command.append("--schematic")
    if jobs:
        command += ["-j", str(jobs)]
    print("running " + " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run = ROOT / "build" / "signoff" / f"nandu_notch.sim.{bench}" / "spec" / bench / corner
    if result.returncode != 0 or not (run / "cells.spice").is_file():
        raise SystemExit(f"{' '.join(command)} failed or left no cells file:\n{result.stdout}{result.stderr}")
    into = Path(into)
    into.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(run / name, into / name)
    return into, result.stdout
