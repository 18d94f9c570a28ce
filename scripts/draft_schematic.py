#!/usr/bin/env python3
"""Draft schematic placer

Turns a short device list into a first xschem schematic and symbol, with every
terminal tied to a net label and the size reason as text beside each device.
The gyrator, bank, DAC and buffer schematics under xschem/ were drafted this way
once and have been edited as sources since; rerun it only to start a new leaf cell.

Device list lines:
    port NAME in|out|inout
    NAME MODEL KEY=VALUE ... | PIN=NET ... | reason for the size
"""

import sys
from pathlib import Path

PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}
MOS_TEMPLATE = """ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0"""
PORT_SYMBOL = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}


def kind(model):
    for prefix in ("nfet", "pfet"):
        if model.startswith(prefix):
            return prefix
    return "res" if model.startswith("res") else "cap"


def schematic(lines):
    ports, body = [], []
    for number, line in enumerate(lines):
        words = line.split()
        if words[0] == "port":
            ports.append((words[1], words[2]))
            continue
        device, nets, reason = (part.strip() for part in line.split("|"))
        name, model, *sizes = device.split()
        group = kind(model)
        column, row = divmod(len(body), 8)
        x, y = 400 * column, 160 * row
        attributes = " ".join(sizes)
        if group in ("nfet", "pfet"):
            text = f"name={name}\n{attributes} mult=1\n{MOS_TEMPLATE}\nmodel={model}\nspiceprefix=X"
        elif group == "res":
            text = f"name={name} {attributes} model={model} spiceprefix=X mult=1"
        else:
            text = f"name={name} model={model} {attributes} spiceprefix=X"
        body.append(f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{{text}}}")
        for pin, net in (word.split("=") for word in nets.split()):
            dx, dy = PINS[group][pin]
            flip = 1 if dx >= 0 else 0
            body.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{number}{pin} lab={net}}}")
        body.append(f"T {{{reason}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}")
    header = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    pins = [f"C {{{PORT_SYMBOL[direction]}}} -300 {-400 + 30 * index} 0 0 {{name=p{index} lab={port}}}"
            for index, (port, direction) in enumerate(ports)]
    return "\n".join(header + pins + body) + "\n", ports


def symbol(name, ports):
    height = 20 * len(ports) + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}",
             f"B 4 -100 -20 100 {height - 20} {{}}", f"T {{{name}}} -90 -40 0 0 0.25 0.25 {{}}"]
    for index, (port, direction) in enumerate(ports):
        y = 20 * index
        lines.append(f"B 5 -102.5 {y - 2.5} -97.5 {y + 2.5} {{name={port} dir={direction}}}")
        lines.append(f"L 4 -120 {y} -100 {y} {{}}")
        lines.append(f"T {{{port}}} -95 {y - 6} 0 0 0.15 0.15 {{}}")
    return "\n".join(lines) + "\n"


def main():
    source, folder = Path(sys.argv[1]), Path(sys.argv[2])
    lines = [line for line in source.read_text().splitlines() if line.strip() and not line.startswith("#")]
    text, ports = schematic(lines)
    (folder / f"{source.stem}.sch").write_text(text)
    (folder / f"{source.stem}.sym").write_text(symbol(source.stem, ports))
    print(f"drafted {source.stem}: {len(ports)} ports")


if __name__ == "__main__":
    main()
