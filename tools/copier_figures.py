#!/usr/bin/env python3
"""Worst-case figures of the copier bench, read from its ngspice log.

The copier bench prints the least saturation margin of each memory and cascode device of
copiers A and B in each sample and hold window (sixteen values, in volts), and the held
current's noise in hold at each held current ("noise_hold_na HELD VALUE", in nA). This
picks the least margin and the largest noise:

    sat_margin_mv = 1000 * least margin
    noise_lsb     = largest noise / 39.0625 nA

A missing, repeated or unreadable value stops with an error, so that no figure is taken
from a partial run.
"""

import argparse
import re
import sys

from camber_figures import FigureError, number

LSB_NA = 39.0625

# window, device, input sign: sample and hold at +20 uA (NMOS side), then at -20 uA (PMOS side)
MARGIN_NAMES = [
    "%s_%s_%s_%s" % (window, device, sign, copier)
    for window, device, sign in [
        ("sample", "n", "p"), ("sample", "nc", "p"), ("hold", "n", "p"), ("hold", "nc", "p"),
        ("sample", "p", "m"), ("sample", "pc", "m"), ("hold", "p", "m"), ("hold", "pc", "m"),
    ]
    for copier in ("a", "b")
]
HELD_CURRENTS = ["-20u", "0", "20u"]

MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
NOISE = re.compile(r"^\s*noise_hold_na\b(.*)$")


def read_log(lines):
    """Return (margins by name, noise by held current) from the bench's log lines."""
    margins = {}
    noise = {}
    for line in lines:
        found = NOISE.match(line)
        if found:
            fields = found.group(1).split()
            if len(fields) != 2:
                raise FigureError("noise line not 'noise_hold_na HELD VALUE': %r" % line.strip())
            held, value = fields
            if held not in HELD_CURRENTS:
                raise FigureError("noise at an unknown held current: %r" % held)
            if held in noise:
                raise FigureError("noise at held current %s given twice" % held)
            noise[held] = number(value, "noise at " + held)
            continue
        found = MEASURE.match(line)
        if found and found.group(1) in MARGIN_NAMES:
            name = found.group(1)
            if name in margins:
                raise FigureError("margin %s given twice" % name)
            margins[name] = number(found.group(2), name)
    missing = [name for name in MARGIN_NAMES if name not in margins]
    missing += ["noise at " + held for held in HELD_CURRENTS if held not in noise]
    if missing:
        raise FigureError("missing from the log: " + ", ".join(missing))
    return margins, noise


def figures(margins, noise):
    """The least margin and where, the largest noise and where."""
    least = min(MARGIN_NAMES, key=lambda name: margins[name])
    loudest = max(HELD_CURRENTS, key=lambda held: noise[held])
    return {
        "sat_margin_mv": 1000.0 * margins[least],
        "sat_margin_at": least,
        "noise_lsb": noise[loudest] / LSB_NA,
        "noise_at": loudest,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="the copier bench's ngspice output (run.log)")
    options = parser.parse_args(arguments)
    try:
        with open(options.log) as handle:
            margins, noise = read_log(handle)
        result = figures(margins, noise)
    except (OSError, FigureError) as error:
        print("Error: %s: %s" % (options.log, error), file=sys.stderr)
        return 1
    print("sat_margin_mv = %.6g" % result["sat_margin_mv"])
    print("noise_lsb = %.6g" % result["noise_lsb"])
    print("least margin: %s; largest noise at held %s A" % (result["sat_margin_at"], result["noise_at"]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
