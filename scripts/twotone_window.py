#!/usr/bin/env python3
"""Two-tone figures refitted over shorter windows of recorded two-tone waveforms.

Reads twotone.txt and twotone_small.txt (-40 and -55 dBm tones) of each corner
under a sign-off run's spec/twotone folder and writes to runs/twotone_window.txt
the channel over image ratio fitted over each window, so that a shorter run can
be judged against the one it replaces. The waveforms must reach the last window's end.

    python3 scripts/twotone_window.py build/signoff/nandu_notch/spec/twotone "sign-off run of commit X"
"""

import argparse
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from nandu import measure, spice, trim  # noqa: E402

RECORD = ROOT / "runs" / "twotone_window.txt"
WINDOWS_NS = ((60, 120), (30, 60), (20, 50), (40, 80), (90, 120))
FILES = (("twotone.txt", -40), ("twotone_small.txt", -55))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="spec/twotone folder of a sign-off run")
    parser.add_argument("source", help="which run made the waveforms, for the record's title")
    arguments = parser.parse_args()
    lines = [f"# Written by scripts/twotone_window.py from the two-tone waveforms of the {arguments.source}",
             "# channel over image at the output in dB, fitted over each window (ns); tmax 3 ps, reltol 1e-4",
             "corner level_dbm " + " ".join(f"{a}-{b}ns" for a, b in WINDOWS_NS)]
    corners = sorted(path.name for path in arguments.folder.iterdir() if path.is_dir())
    if not corners:
        raise SystemExit(f"no corner folders under {arguments.folder}")
    for corner in corners:
        for name, level in FILES:
            table = spice.read_table(arguments.folder / corner / name, ["time", "v(out)"])
            if table["time"][-1] < WINDOWS_NS[0][1] * 1e-9 * (1 - 1e-6):
                raise SystemExit(f"{corner}/{name} ends at {table['time'][-1] * 1e9:.1f} ns, before the last window")
            ratios = []
            for start, stop in WINDOWS_NS:
                channel, image = measure.tone_amplitudes(table["time"], table["v(out)"],
                                                         [measure.PASSBAND_HZ, trim.TARGET_HZ],
                                                         start * 1e-9, stop * 1e-9)
                ratios.append(20 * math.log10(channel / image))
            lines.append(f"{corner} {level} " + " ".join(f"{value:.3f}" for value in ratios))
    RECORD.write_text("\n".join(lines) + "\n")
    print(RECORD.read_text(), end="")


if __name__ == "__main__":
    main()
