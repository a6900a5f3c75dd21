#!/usr/bin/env python3
"""Results table of the datasheet, from a sign-off run's spec folder.

    python3 tools/results_table.py build/signoff/camber_copier/spec \
        --run "signoff run of 2026-12-22, 15:10 to 15:45 UTC" > doc/results.rst

doc/results.rst is written by this script and is not edited by hand.
"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "camber_copier.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")


class TableError(Exception):
    pass


def rows_of(config):
    """Every [[spec]] row of the configuration and its includes, in order: name to (figure, spec)."""
    data = tomllib.loads(config.read_text())
    rows = {}
    included = data.get("include")
    if included:
        rows |= rows_of(config.parent.parent / included)
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


# where each bench's figures come from
SOURCES = {
    "model": "model",
    "logic": "RTL, Icarus",
    "flow": "routed netlist",
    "convert": "extracted",
    "zero": "extracted",
    "wake": "extracted",
    "reference": "extracted",
    "copier": "schematic copier",
    "copier_wide": "schematic copier",
    "rail": "schematic copier",
    "loop": "schematic copier",
    "comparator": "schematic",
    "phase": "schematic",
}


def source(figure):
    bench = figure.split(".")[0]
    if bench not in SOURCES:
        raise TableError(f"no source is known for bench {bench}")
    return SOURCES[bench]


def limit(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return ", ".join(parts)


def read_values(path):
    """Values by row and corner; mismatch samples keep their worst against the limits."""
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as file:
        for entry in csv.DictReader(file):
            try:
                row, where, value = entry["row"], entry["where"], float(entry["value"])
            except (KeyError, TypeError, ValueError):
                raise TableError(f"{path}: unreadable line {entry}") from None
            corner = where.split()[0]
            values.setdefault(row, {}).setdefault(corner, []).append(value)
    return values


def worst(values, spec):
    """The value furthest outside, or nearest to, the row's limits."""
    def margin(value):
        margins = []
        if "min" in spec:
            margins.append(value - spec["min"])
        if "max" in spec:
            margins.append(spec["max"] - value)
        return min(margins)
    return min(values, key=margin)


def cell(number, unit):
    if abs(number) >= 100 or number == int(number):
        text = f"{number:.0f}"
    else:
        text = f"{number:.2f}"
    return f"{text} {unit}".strip()


def table(spec_folder, run):
    rows = rows_of(CONFIG)
    values = read_values(spec_folder / "values.csv")
    lines = [
        f".. Written by tools/results_table.py from the {run}; do not edit.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 40 12 11 11 11 10 5",
        "",
        "   * - Row",
        "     - Limit",
        "     - tt",
        "     - slow_cold",
        "     - fast_hot",
        "     - From",
        "     - Met",
    ]
    for name, spec in rows.items():
        found = values.get(name, {})
        unit = spec.get("unit", "")
        judged = spec.get("corners", CORNERS)
        corners = [found.get(corner) for corner in CORNERS]
        if not any(corners):
            shown = ["not measured" if corner in judged else "" for corner in CORNERS]
            met = "no"
        else:
            picked = [worst(entry, spec) if entry else None for entry in corners]
            shown = [cell(value, unit) if value is not None else "" for value in picked]
            inside = [(spec.get("min", -1e300) <= value <= spec.get("max", 1e300))
                      for entry in corners if entry for value in entry]
            met = "yes" if all(inside) else "no"
        if spec.get("samples"):
            shown = [text + f" (worst of {spec['samples']})" if text and text != "not measured" else text
                     for text in shown]
        shown = [text if corner in judged else "not judged" for text, corner in zip(shown, CORNERS)]
        lines += [f"   * - {spec.get('about', name)}", f"     - {limit(spec)} {unit}".rstrip()]
        lines += [f"     - {text}" if text else "     -" for text in shown]
        lines += [f"     - {source(spec['figure'])}", f"     - {met}{' (stretch)' if spec.get('stretch') else ''}"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("spec", type=Path, help="the run's spec folder (values.csv)")
    parser.add_argument("--run", required=True, help="the run's name, as the table's note gives it")
    options = parser.parse_args(arguments)
    try:
        sys.stdout.write(table(options.spec, options.run))
    except TableError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
