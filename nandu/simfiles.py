"""The model header and cells that sign-off writes for a bench, for the recording scripts"""

from __future__ import annotations

import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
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


def head_commit() -> str:
    """The short hash of the checked-out commit, for the header of a record."""
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip()


def cell_netlists(cells):
    """Paths of the netlists that make netlists writes for cells; a missing one raises SystemExit."""
    paths = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in cells]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise SystemExit(f"no netlist {', '.join(missing)}; run make netlists")
    return paths


def _single_thread():
    os.environ["OMP_NUM_THREADS"] = "1"


def run_parallel(function, tasks, jobs: int, limit: int = 8):
    """[function(task) for task in tasks], in up to jobs worker processes (at most limit),
    each one ngspice thread."""
    workers = max(1, min(jobs, limit))
    print(f"{len(tasks)} runs on {workers} workers", flush=True)
    with ProcessPoolExecutor(max_workers=workers, initializer=_single_thread) as pool:
        return list(pool.map(function, tasks))


def write_record(path: Path, lines) -> None:
    """Write a record's lines under runs/ and print them."""
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(path.read_text(), end="")
