#!/usr/bin/env python3
"""Record the last sign-off run"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "signoff"
RUNS = ROOT / "runs"
CORNERS = ("tt", "ss_cold", "ff_hot")

# Recorded file, the file under build/signoff it comes from, and what it holds
COPIES = [("signoff_nandu_notch.csv", "nandu_notch/spec/values.csv", "every row's figures"),
          ("signoff_nandu_core.csv", "nandu_core/spec/values.csv", "every row's figures"),
          *((f"response_{corner}.csv", f"nandu_notch/spec/trim/{corner}/response.csv",
             f"gain RFIN to OUT at the trimmed codes, {corner}") for corner in CORNERS),
          *((f"noise_{corner}.csv", f"nandu_notch/spec/trim/{corner}/noise.csv",
             f"noise figure at the trimmed codes, {corner}") for corner in CORNERS),
          *((f"centres_{corner}.csv", f"nandu_notch/spec/tune/{corner}/centres.csv",
             f"notch centres at the trimmed QCODE, {corner}") for corner in CORNERS),
          ("compression_tt.csv", "nandu_notch/spec/linearity/tt/compression.csv",
           "output level less input power in each compression step, tt"),
          ("drift_tt.csv", "nandu_notch/spec/drift/tt/drift.csv",
           "rejection and notch after trim at tt with the codes held, supply and temperature stepped")]
TRIM_LINE = re.compile(r"^trim: coarse .*transistor AC runs$")
# A search that gives no codes ends its log with the trim error
NO_CODES = re.compile(r"^nandu\.trim\.TrimError: (.*)$")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        raise SystemExit("git gave no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.split("\n")
    dirty = [line for line in changed if line.strip() and not line[3:].startswith("runs/")]
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def main():
    parser = argparse.ArgumentParser(description="copy the figures and curves of a sign-off run under runs/")
    parser.add_argument("--build", type=Path, default=BUILD,
                        help="the build/signoff folder of the run, for a run made in a clean clone")
    parser.add_argument("--commit", help="the commit that run was made on, when it is not this checkout's")
    arguments = parser.parse_args()
    build = arguments.build
    run = f"From the signoff run of commit {arguments.commit or commit()} (make record)"
    print(f"recording {run[5:]}", flush=True)
    for name, source, what in COPIES:
        path = build / source
        if not path.is_file() or not path.read_text().strip():
            raise SystemExit(f"{path} is missing or empty: run make test first")
        (RUNS / name).write_text(f"# {run}: {what}\n" + path.read_text())
        print(f"  runs/{name}", flush=True)

    # One trim line for each corner and sample
    lines = []
    for log in sorted((build / "nandu_notch/spec/trim").glob("*/command.log")):
        text = log.read_text().splitlines()
        found = [line for line in text if TRIM_LINE.match(line)]
        failed = [NO_CODES.match(line).group(1) for line in text if NO_CODES.match(line)]
        if len(found) == 1 and not failed:
            lines.append(f"{log.parent.name}: {found[0]}")
        elif len(failed) == 1 and not found:
            lines.append(f"{log.parent.name}: no codes: {failed[0]}")
        else:
            raise SystemExit(f"{log} holds {len(found)} trim lines and {len(failed)} trim errors, expected one of either")
    if not lines:
        raise SystemExit("no trim logs found: run make test first")
    order = {corner: index for index, corner in enumerate(CORNERS)}
    lines.sort(key=lambda line: (order.get(line.split(":")[0], 9), int(re.sub(r"\D", "", line.split(":")[0]) or 0)))
    (RUNS / "signoff_trim.txt").write_text(f"# {run}: the trim bench's codes at each corner and sample\n"
                                           + "\n".join(lines) + "\n")
    print("  runs/signoff_trim.txt", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
