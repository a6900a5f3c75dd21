#!/usr/bin/env python3
"""SINAD and ENOB from a coherent sine, DNL and INL from a ramp histogram"""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from camber_figures import FigureError, report

BITS = 10
CODES = 1 << BITS
INNER = np.arange(1, CODES - 1)
SINE_COUNT = 2048
CODE_LINE = re.compile(r"[0-9]+")


def read_codes(path, count=None):
    """The codes of a record, one integer a line; count, if given, must match exactly."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    try:
        text = path.read_bytes().decode("ascii")
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: unreadable: {error}") from None
    if not text:
        raise FigureError(f"{path}: empty")

    # allow one newline after the last code
    lines = text.split("\n")
    if lines[-1] == "":
        lines.pop()

    codes = []
    for number, line in enumerate(lines, start=1):
        if not CODE_LINE.fullmatch(line):
            raise FigureError(f"{path}:{number}: not an integer code: {line!r}")
        code = int(line)
        if code >= CODES:
            raise FigureError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
        codes.append(code)
    if count is not None and len(codes) != count:
        raise FigureError(f"{path}: {len(codes)} codes, expected {count}")
    return np.array(codes, dtype=np.int64)


def sine_figures(codes, cycles):
    """SINAD and ENOB of a coherent sine with cycles whole periods in the record, no window."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 4:
        raise FigureError(f"{count} codes are too few for a sine")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise FigureError(f"{cycles} cycles in {count} codes: must be below {count // 2} and coprime with the count")

    # take power from both halves of the spectrum, so the Nyquist bin needs no weight of its own
    power = np.abs(np.fft.fft(codes)) ** 2

    # split off the fundamental (bins M and N - M) and DC
    signal = power[cycles] + power[count - cycles]
    noise = power[1:].sum() - signal
    if signal <= 0 or noise <= 0:
        raise FigureError(f"no {'signal' if signal <= 0 else 'noise'} power, so SINAD cannot be measured")

    sinad = 10 * math.log10(signal / noise)
    return {"sinad_db": sinad, "enob_bits": (sinad - 1.76) / 6.02}


def code_density(codes):
    """DNL and INL in LSB of codes 1 to 1022 (INNER), from the hits of a ramp that overdrives both ends."""
    codes = np.asarray(codes)
    if codes.size == 0:
        raise FigureError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        raise FigureError("codes must be integers")
    if codes.min() < 0 or codes.max() >= CODES:
        raise FigureError(f"a code outside 0 to {CODES - 1}")
    hits = np.bincount(codes, minlength=CODES)

    # require both end codes, or the first and last transitions are not in the record
    for end in (0, CODES - 1):
        if hits[end] == 0:
            raise FigureError(f"the ramp never reaches code {end}, so it does not overdrive both ends")

    # drop the end codes
    inner = hits[INNER]
    mean = inner.mean()
    if mean == 0:
        raise FigureError(f"no hits between codes 0 and {CODES - 1}")
    dnl = inner / mean - 1

    # INL(k), the sum of DNL below k plus half of DNL(k), is code k's centre against the line through the first and last transitions
    inl = np.cumsum(dnl) - dnl / 2
    return dnl, inl


def ramp_figures(codes):
    """Highest and lowest DNL and INL and their codes (the first code where a tie occurs)."""
    dnl, inl = code_density(codes)
    figures = {}
    for name, values in (("dnl", dnl), ("inl", inl)):
        for extreme, pick in (("max", np.argmax), ("min", np.argmin)):
            index = int(pick(values))
            figures[f"{name}_{extreme}_lsb"] = float(values[index])
            figures[f"{name}_{extreme}_code"] = int(INNER[index])
    codes = np.asarray(codes)
    figures["hits_per_code"] = float(np.count_nonzero((codes > 0) & (codes < CODES - 1)) / len(INNER))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    records = parser.add_subparsers(dest="record", required=True)
    sine = records.add_parser("sine", help="coherent sine record")
    sine.add_argument("codes", help="file of codes, one a line")
    sine.add_argument("--cycles", type=int, required=True, help="whole sine periods in the record")
    sine.add_argument("--count", type=int, default=SINE_COUNT, help="codes in the record")
    ramp = records.add_parser("ramp", help="ramp histogram record")
    ramp.add_argument("codes", help="file of codes, one a line")
    ramp.add_argument("--count", type=int, help="codes in the record, if it is to be checked")
    options = parser.parse_args(arguments)
    print(f"reading {options.codes}")

    # measure the record
    def compute():
        codes = read_codes(options.codes, options.count)
        try:
            if options.record == "sine":
                return sine_figures(codes, options.cycles)
            return ramp_figures(codes)
        except FigureError as error:
            raise FigureError(f"{options.codes}: {error}") from None

    return report(compute)


if __name__ == "__main__":
    sys.exit(main())
