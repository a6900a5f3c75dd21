#!/usr/bin/env python3
"""Fingers and dummies of an extracted netlist."""

import argparse
import re
import sys
from pathlib import Path

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
AREAS = ("ad", "pd", "as", "ps")
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix (1.02966k), or None."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse_device(fields, name, number):
    """Terminals, model and parameters of one MOSFET line, or None for another element."""
    model = next((field for field in fields[1:] if "=" not in field and MOSFET.match(field)), None)
    if model is None:
        return None
    terminals = fields[1:fields.index(model)]
    if len(terminals) != 4:
        raise NetlistError(f"{name}: line {number}: {len(terminals)} terminals on a {model}")
    parameters = {}
    for field in fields[fields.index(model) + 1:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"{name}: line {number}: '{field}' is not a parameter")
        parameters[key.lower()] = value
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"{name}: line {number}: the extraction already multiplies a device")
    missing = [key for key in AREAS + ("w", "l") if key not in parameters]
    if missing:
        raise NetlistError(f"{name}: line {number}: no {', '.join(missing)}")
    for key in AREAS:
        parameters[key] = spice_number(parameters[key])
        if parameters[key] is None:
            raise NetlistError(f"{name}: line {number}: {key} is not a number")
    return {"name": fields[0], "terminals": terminals, "model": model, "parameters": parameters}


def merged_line(members):
    """One instance standing for parallel fingers, with their junctions summed and shared evenly."""
    first = members[0]
    drain = first["terminals"][0]
    count = len(members)
    totals = dict.fromkeys(AREAS, 0.0)
    for member in members:
        areas = member["parameters"]
        straight = member["terminals"][0] == drain
        totals["ad"] += areas["ad"] if straight else areas["as"]
        totals["pd"] += areas["pd"] if straight else areas["ps"]
        totals["as"] += areas["as"] if straight else areas["ad"]
        totals["ps"] += areas["ps"] if straight else areas["pd"]
    parameters = dict(first["parameters"])
    parameters.update({key: f"{totals[key] / count:.9g}" for key in AREAS})

    # The kit scales a device's mismatch by its mult and ngspice multiplies its current by m,
    # so the merged fingers draw once with the spread of their whole area.
    if count > 1:
        parameters["mult"] = str(count)
        parameters["m"] = str(count)
    words = [first["name"], *first["terminals"], first["model"]] + [f"{key}={value}" for key, value in parameters.items()]
    return " ".join(words)


def lean_netlist(text, name="netlist"):
    """The netlist with shorted dummies dropped and parallel fingers merged, and the counts of both."""
    lines = []
    groups = {}
    counts = {"devices": 0, "shorted": 0, "kept": 0}
    inside = False
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if line.startswith("+"):
            raise NetlistError(f"{name}: line {number}: continued lines are not read")
        if fields and fields[0].lower() == ".subckt":
            inside = True
        elif fields and fields[0].lower() == ".ends":
            ended = inside
        elif inside and fields and fields[0][0] in "Xx":
            device = parse_device(fields, name, number)
            if device is not None:
                counts["devices"] += 1

                # drop a dummy whose every terminal is one net
                if len(set(device["terminals"])) == 1:
                    counts["shorted"] += 1
                    continue

                # gather fingers between the same two nets, with one gate, body, model and size
                drain, gate, source, body = device["terminals"]
                sizes = tuple(sorted((key, value) for key, value in device["parameters"].items() if key not in AREAS))
                key = (device["model"], frozenset((drain, source)), gate, body, sizes)
                if key not in groups:
                    groups[key] = []
                    lines.append(groups[key])
                groups[key].append(device)
                continue
        lines.append(line)
    if not inside or not ended:
        raise NetlistError(f"{name}: no complete subcircuit")
    if counts["devices"] == 0:
        raise NetlistError(f"{name}: no MOSFET found")
    counts["kept"] = len(groups)
    netlist = "\n".join(merged_line(item) if isinstance(item, list) else item for item in lines) + "\n"
    return netlist, counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()

    # read the extraction
    try:
        netlist, counts = lean_netlist(args.source.read_text(), str(args.source))
    except (OSError, NetlistError) as error:
        print(f"merge_extracted_devices: {error}", file=sys.stderr)
        return 1

    # write the merged netlist
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(netlist)
    print(f"{args.target}: {counts['devices']} MOSFETs, {counts['shorted']} shorted dummies dropped, "
          f"{counts['kept']} instances after merging fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
