#!/usr/bin/env python3
"""How soon the filter settles after the supply ramp, from whole ramp-bench waveforms.

Takes the ramp decks of a sign-off run (its spec/ramp folder), runs each named
case again for 3 us with the output and the watched nodes written out whole, and
writes to runs/ramp_settling.txt, at each time, the largest distance of n1, filt,
VBIAS3 and VBIAS4 from their 3 us values and the output's peak-to-peak swing over
the 0.1 us before it: the two figures by which the ramp bench judges settling.

    python3 scripts/ramp_settling.py RUN/spec/ramp "CI run of commit X" tt_coarse_3_fcode_0 ...
"""

import argparse
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import spice  # noqa: E402

WORK = ROOT / "build" / "ramp_settling"
RECORD = ROOT / "runs" / "ramp_settling.txt"
NODES = ("v(xdut.n1)", "v(xdut.filt)", "v(xdut.vbias3)", "v(xdut.vbias4)")
TIMES_US = (0.8, 1.0, 1.2, 1.5, 1.8, 2.0, 2.5)


def waveforms(folder: Path, case: str):
    deck = (folder / case / "run.sp").read_text()
    deck, count = re.subn(r"(?m)^tran .*$", "tran 0.2n 3u 0 0.2n\nset wr_vecnames\nset wr_singlescale\nwrdata wave.txt v(out) " + " ".join(NODES), deck)
    if count != 1:
        raise SystemExit(f"{case}: expected one tran line in its deck, found {count}")
    work = WORK / case
    work.mkdir(parents=True, exist_ok=True)
    shutil.copy(folder / case / "cells.spice", work / "cells.spice")
    spice.run(deck, work, name="run")
    return spice.read_table(work / "wave.txt", ["time", "v(out)", *NODES])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="spec/ramp folder of a sign-off run")
    parser.add_argument("source", help="which run made the decks, for the record's title")
    parser.add_argument("cases", nargs="+", help="case folders, such as tt_coarse_3_fcode_0")
    arguments = parser.parse_args()
    lines = [f"# Written by scripts/ramp_settling.py from the ramp decks of the {arguments.source}, run for 3 us",
             "# drift: largest distance of n1, filt, VBIAS3, VBIAS4 from their 3 us values (mV);",
             "# swing: output peak-to-peak over the 0.1 us before the time (uV); QCODE 15, quiet input",
             "case " + " ".join(f"{t:g}us_drift_mv {t:g}us_swing_uv" for t in TIMES_US)]
    for case in arguments.cases:
        table = waveforms(arguments.folder, case)
        time = table["time"]
        if time[-1] < 3e-6 * (1 - 1e-9):
            raise SystemExit(f"{case}: the run ended at {time[-1] * 1e6:.3f} us")
        cells = []
        for moment in TIMES_US:
            index = int(np.searchsorted(time, moment * 1e-6))
            drift = max(abs(table[node][index] - table[node][-1]) for node in NODES)
            window = (time >= moment * 1e-6 - 0.1e-6) & (time <= moment * 1e-6)
            cells.append(f"{1e3 * drift:.4f} {1e6 * np.ptp(table['v(out)'][window]):.4f}")
        lines.append(f"{case} " + " ".join(cells))
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text(), end="")


if __name__ == "__main__":
    main()
