#!/usr/bin/env python3
"""Datasheet tables"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "runs"
DATASHEET = ROOT / "doc" / "datasheet.rst"
CORNERS = ("tt", "ss_cold", "ff_hot")
DIGITS = {"dB": 2, "dBm": 1, "MHz": 2, "mW": 1, "deg": 0, "mV": 0, "uA": 2}
SOURCES = {"nandu_notch": "extracted core, other blocks schematic", "nandu_core": "extracted core alone"}
MODEL_ROWS = {"model_agreement": "model against the extracted core"}
# Rows whose figures move with the drive of the code pins, which is ideal in every recorded run
IDEAL_CODE_ROWS = ("depth_stretch", "function_small_tt", "function_small")
BEGIN = re.compile(r"^\.\. generated (\w+) begin$")


def recorded(path):
    """(header, rows) of a recorded CSV whose first line names its run."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise SystemExit(f"{path} has no header naming its run")
    rows = list(csv.DictReader(line for line in lines[1:] if not line.startswith("#")))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return lines[0][2:], rows


def spec_rows(config):
    """[[spec]] rows of a configuration and its included limits, in file order."""
    data = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    rows = []
    if "include" in data:
        rows += tomllib.loads((ROOT / data["include"]).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def pending():
    """{key: reason} of signoff/pending."""
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def inside(row, value):
    return row.get("min", -float("inf")) <= value <= row.get("max", float("inf"))


def margin(row, value):
    """Distance inside the nearer bound; negative outside."""
    return min(value - row.get("min", -float("inf")), row.get("max", float("inf")) - value)


def number(value, unit):
    digits = DIGITS.get(unit)
    if digits is None or abs(value) < 10 ** -digits and value:
        return f"{value:.3g}"
    return f"{value:.{digits}f}"


def table(header, rows, widths=None):
    """An rst list-table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def status(row, values, key, open_rows):
    met = all(inside(row, value) for value in values)
    word = "met" if met else "missed"
    if row.get("stretch"):
        return f"{word} (stretch)"
    if not met and key in open_rows:
        return "missed, listed open"
    return word


def results(config, open_rows, samples=False):
    """Rows of a configuration by corner, or its mismatch rows by sample."""
    header, values = recorded(RUNS / f"signoff_{config}.csv")
    out = []
    for row in spec_rows(config):
        mine = [item for item in values if item["row"] == row["name"]]
        if bool(row.get("samples")) != samples or (samples and not mine):
            continue
        unit = row.get("unit", "")
        about = row.get("about", "")
        name = row["name"] + (" (after trim)" if "after trim" in about or "after a search" in about else "")
        # A row whose bench gave no value anywhere is shown as such
        if not mine:
            key = f"{config}:spec:{row['name']}"
            cells = [name, limit_text(row) + (f" {unit}" if unit else "")]
            cells += ["no value" if corner in row.get("corners", CORNERS) else "not judged" for corner in CORNERS]
            cells += [MODEL_ROWS.get(row["name"], SOURCES[config]),
                      "missed, listed open" if key in open_rows else "missed"]
            out.append(cells)
            continue
        if samples:
            out += [[name, item["where"].replace("tt sample ", "tt, sample "),
                     number(float(item["value"]), unit) + f" {unit}",
                     "met" if inside(row, float(item["value"])) else "missed"] for item in mine]
            continue
        source = MODEL_ROWS.get(row["name"], SOURCES[config])
        if row["name"] in IDEAL_CODE_ROWS:
            source += ", code pins from ideal sources"
        key = f"{config}:spec:{row['name']}"
        cells = [name, limit_text(row) + (f" {unit}" if unit else "")]
        for corner in CORNERS:
            here = [float(item["value"]) for item in mine if item["where"].split()[0] == corner]
            if here:
                cells.append(number(min(here, key=lambda value: margin(row, value)), unit))
            else:
                cells.append("not judged" if corner not in row.get("corners", CORNERS) else "not run")
        cells += [source, status(row, [float(item["value"]) for item in mine], key, open_rows)]
        out.append(cells)
    return header, out


def place(folder):
    """A run folder's name as the tables write it: tt_sample_3 as 'tt, sample 3', tt_temp_85 as 'tt, 85 C'."""
    found = re.fullmatch(r"(\w+?)_temp_(-?[\d.]+)", folder)
    if found:
        return f"{found.group(1)}, {float(found.group(2)):g} C"
    return folder.replace("_sample_", ", sample ")


def trim_table():
    """Codes and runs of every trim, from the recorded trim lines."""
    path = RUNS / "signoff_trim.txt"
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise SystemExit(f"{path} has no header naming its run")
    pattern = re.compile(r"^(\S+): trim: coarse (\d+) fcode (\d+) qcode (\d+), notch ([\d.]+) MHz, rejection ([\d.]+) dB "
                         r"measured, ([\d.]+) dB on the model .*, (\d+) transistor AC runs$")
    rows = []
    failed = re.compile(r"^(\S+): no codes: .+$")
    for line in lines[1:]:
        found = pattern.match(line)
        if not found and failed.match(line):
            rows.append([place(failed.match(line).group(1)), "none", "none", "none", "none", "none", "none", "0"])
            continue
        if not found:
            raise SystemExit(f"{path}: unparsed line: {line}")
        where, coarse, fcode, qcode, notch, measured, model, runs = found.groups()
        rows.append([place(where), coarse, fcode, qcode, notch, model, measured, runs])
    if not rows:
        raise SystemExit(f"{path} holds no trim lines")
    return lines[0][2:], rows


def spread_table():
    """The locked corners and crossings of the series branch, with K, from make spread."""
    path = RUNS / "spread.txt"
    lines = path.read_text().splitlines()
    rows, k_line = [], None
    for line in lines:
        words = line.split()
        if len(words) == 9 and re.fullmatch(r"[\d.]+", words[3]) and not line.startswith("#"):
            rows.append([words[0], words[1], words[2], words[3], words[4], words[5], words[7]])
        if line.startswith("K = "):
            k_line = line
    if not rows or k_line is None:
        raise SystemExit(f"{path}: no points or no K line")
    return lines[0][2:], rows, k_line


def sections():
    open_rows = pending()
    blocks = {}

    header, rows = results("nandu_notch", open_rows)
    blocks["results"] = (f"{header}.\n\n"
                         + table(["Row", "Limit", "tt", "ss_cold", "ff_hot", "Source", "Status"], rows,
                                 [16, 14, 8, 8, 8, 20, 12]))
    header, rows = results("nandu_notch", open_rows, samples=True)
    blocks["mismatch"] = f"{header}.\n\n" + table(["Row", "Sample", "Figure", "Status"], rows)
    header, rows = results("nandu_core", open_rows)
    blocks["core"] = (f"{header}.\n\n"
                      + table(["Row", "Limit", "tt", "ss_cold", "ff_hot", "Source", "Status"], rows,
                              [16, 14, 8, 8, 8, 20, 12]))
    header, rows = trim_table()
    blocks["trim"] = (f"{header}.\n\n"
                      + table(["Corner", "COARSE", "FCODE", "QCODE", "Notch (MHz)", "Model (dB)", "Measured (dB)",
                               "Transistor runs"], rows))
    header, rows, k_line = spread_table()
    blocks["spread"] = (f"From runs/spread.txt, {header[0].lower()}{header[1:]}. The series branch of the bank "
                        "and the gyrator on their schematics, with the bias and the DACs, seen from filt.\n\n"
                        + table(["Point", "Process", "Passives", "VDD (V)", "Temp (C)", "f_s (MHz)", "Shift (%)"], rows)
                        + f"\n{k_line}.\n")
    listed = [[key, reason] for key, reason in open_rows.items()]
    blocks["open"] = ("From signoff/pending, which CI prints.\n\n"
                      + table(["Item", "Best figure and analysis"], listed, [22, 78]))
    return blocks


def main():
    print(f"writing the generated tables of {DATASHEET.relative_to(ROOT)}", flush=True)
    blocks = sections()
    out, skipping, seen = [], None, set()
    for line in DATASHEET.read_text().splitlines():
        found = BEGIN.match(line)
        if skipping:
            if line == f".. generated {skipping} end":
                out += ["", blocks[skipping].rstrip(), "", line]
                skipping = None
            continue
        out.append(line)
        if found:
            skipping = found.group(1)
            if skipping not in blocks:
                raise SystemExit(f"{DATASHEET}: no table called {skipping}")
            seen.add(skipping)
    if skipping:
        raise SystemExit(f"{DATASHEET}: the {skipping} table has no end marker")
    missing = set(blocks) - seen
    if missing:
        raise SystemExit(f"{DATASHEET}: no place for the tables {', '.join(sorted(missing))}")
    DATASHEET.write_text("\n".join(out) + "\n")
    print(f"wrote {len(seen)} tables", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
