#!/usr/bin/env python3
"""Phase delay netlist writer."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

SUPPLY_PINS = {"VPWR": "VDDD", "VPB": "VDDD", "VGND": "VSSD", "VNB": "VSSD"}
MODULE = "camber_phase_delay"
KIT_PREFIX = "sky130_fd_sc_hd__"

# The extracted cells take names of their own, so that a kit netlist of the same cell that the
# simulator also reads can neither replace them nor be replaced by them.
OWN_PREFIX = "camber_phase_"


def read_module(path):
    text = open(path).read()
    text = re.sub(r"//[^\n]*", "", text)

    header = re.search(r"\bmodule\s+(\w+)\s*\((.*?)\);", text, re.S)
    if header is None or header.group(1) != MODULE:
        sys.exit(f"error: no module {MODULE} in {path}")
    ports = re.findall(r"\b(?:input|output)\s+wire\s+(\w+)", header.group(2))

    body = text[header.end():text.index("endmodule")]
    instances = []
    for match in re.finditer(r"\b(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\((.*?)\)\s*;", body, re.S):
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*(\w+)\s*\)", match.group(3)))
        instances.append((match.group(1), match.group(2), pins))

    # Refuse anything that is neither a wire nor a kit cell
    leftover = re.sub(r"\b(sky130_fd_sc_hd__\w+)\s+(\w+)\s*\((.*?)\)\s*;", "", body, flags=re.S)
    leftover = re.sub(r"\bwire\b[^;]*;", "", leftover)
    if leftover.strip():
        sys.exit(f"error: unexpected text in {MODULE}: {leftover.strip()[:60]}")
    return ports, instances


def read_kit_cells(path, cells):
    """Port order and device count of each kit cell in the kit's netlist."""
    ports = {}
    devices = {}
    current = None
    for line in open(path):
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt":
            current = fields[1] if fields[1] in cells else None
            if current:
                ports[current] = fields[2:]
                devices[current] = 0
        elif fields and fields[0].lower() == ".ends":
            current = None
        elif current and fields and fields[0][0] in "Xx":
            devices[current] += 1
    missing = sorted(set(cells) - set(ports))
    if missing:
        sys.exit(f"error: kit has no subcircuit for {', '.join(missing)}")
    return ports, devices


def extract_cells(cells, work, magicrc):
    """Device and capacitor lines of each kit cell, extracted by Magic from the kit's layout."""
    work.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (work / f"{cell}.spice").unlink(missing_ok=True)

    # Write the .ext files here, never beside the kit's layouts
    script = ["extract do local"]
    for cell in cells:
        script += [f"load {cell}", "extract all", "ext2spice cthresh 0", "ext2spice"]
    script.append("quit -noprompt")
    (work / "extract.tcl").write_text("\n".join(script) + "\n")

    print(f"extracting {len(cells)} kit cells with Magic in {work}")
    with open(work / "magic.log", "w") as log:
        status = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "extract.tcl"],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    if status != 0:
        sys.exit(f"error: Magic failed ({status}), see {work / 'magic.log'}")

    bodies = {}
    for cell in cells:
        path = work / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"error: Magic wrote no {path}, see {work / 'magic.log'}")
        bodies[cell] = read_extracted(path)
    return bodies


def read_extracted(path):
    """Devices and capacitors of one flat extraction; anything else stops the build."""
    devices = []
    capacitors = []
    for line in path.read_text().splitlines():
        line = line.split("**")[0].strip()
        if not line or line.startswith("*"):
            continue
        fields = line.split()
        if fields[0][0] in "Xx" and len(fields) > 5 and fields[5].startswith("sky130_fd_pr__"):
            devices.append(" ".join(fields))
        elif fields[0][0] in "Cc" and len(fields) == 4:
            capacitors.append(fields[1:])
        else:
            sys.exit(f"error: {path}: unexpected line: {line[:60]}")
    if not devices:
        sys.exit(f"error: {path}: no devices")

    # Magic lists the capacitors in no fixed order, so sort and renumber them for a repeatable netlist
    capacitors.sort()
    return devices + [f"C{index} {' '.join(fields)}" for index, fields in enumerate(capacitors)]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--source", default="rtl/camber_phase_delay.sv")
    parser.add_argument("--output", default="cells/camber_phase_delay.spice")
    parser.add_argument("--kit", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"))
    parser.add_argument("--magicrc", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc"))
    parser.add_argument("--work", default="build/phase_cells", help="folder for Magic's extraction")
    arguments = parser.parse_args()

    print(f"reading {arguments.source}")
    ports, instances = read_module(arguments.source)
    kit_ports, kit_devices = read_kit_cells(arguments.kit, {cell for cell, _, _ in instances})
    print(f"  {len(ports)} ports, {len(instances)} kit cells")

    # Stop on names that SPICE would merge
    lowered = {}
    for name in ports:
        if name.lower() in lowered:
            sys.exit(f"error: ports {lowered[name.lower()]} and {name} differ only in case")
        lowered[name.lower()] = name

    cells = sorted(kit_ports)
    bodies = extract_cells(cells, Path(arguments.work).resolve(), Path(arguments.magicrc).resolve())

    lines = [
        f"* {MODULE}",
        f"* Generated by tools/phase_delay_spice.py from {arguments.source} and the kit's cell layouts",
        "* as Magic extracts them (capacitance, with junction areas). Do not edit.",
    ]

    # Wrap each extraction in the kit's port order
    for cell in cells:
        nodes = {node for line in bodies[cell] for node in line.split()[1:-1] if "=" not in node}
        missing = [pin for pin in kit_ports[cell] if pin not in nodes]
        if missing:
            sys.exit(f"error: the extracted {cell} has no {', '.join(missing)}")
        devices = sum(line[0] in "Xx" for line in bodies[cell])
        if devices != kit_devices[cell]:
            sys.exit(f"error: the extracted {cell} has {devices} devices, the kit's netlist {kit_devices[cell]}")
        lines += ["", f".subckt {OWN_PREFIX}{cell[len(KIT_PREFIX):]} {' '.join(kit_ports[cell])}",
                  *bodies[cell], ".ends"]

    lines += ["", f".subckt {MODULE} {' '.join(ports)} VDDD VSSD"]
    for cell, name, pins in instances:
        nodes = []
        for pin in kit_ports[cell]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            else:
                sys.exit(f"error: {name} leaves pin {pin} of {cell} open")
        unknown = set(pins) - set(kit_ports[cell])
        if unknown:
            sys.exit(f"error: {name} names pins {', '.join(sorted(unknown))} that {cell} lacks")
        lines.append(f"X{name} {' '.join(nodes)} {OWN_PREFIX}{cell[len(KIT_PREFIX):]}")
    lines.append(".ends")

    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
