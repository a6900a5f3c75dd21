#!/usr/bin/env python3
"""Converter figures from a transient written by ngspice's wrdata"""

import argparse
import math
import sys
from pathlib import Path

BITS = 10
FULL_SCALE = 1 << BITS
LOGIC_LEVEL = 0.5
CODE_DELAY = 50e-9
CONVERT_INPUTS = ("m90", "m30", "p40", "p90", "mid_m", "mid_p")
DC_INPUTS = 4
LSB = 39.0625e-9
SWITCHES = ("t13", "t23", "t1c", "in3")
SELECT_LEAD = 10e-9


class FigureError(Exception):
    pass


def number(text, what):
    """A finite number, or a FigureError that names what it was."""
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise FigureError(f"{what}: not finite: {text!r}")
    return value


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise FigureError(f"{path}: too few lines")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise FigureError(f"{path}:{number}: {len(words)} fields, expected {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number") from None
        if not all(map(math.isfinite, values)):
            raise FigureError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns[names[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise FigureError(f"{path}: time does not increase")
    return columns


def column(table, name):
    key = name.lower()
    if key not in table:
        raise FigureError(f"no column {name}")
    return table[key]


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            share = (level - before) / (after - before)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def value_at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        raise FigureError(f"time {moment:g} s is outside the run")
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def samples_between(time, values, start, stop):
    """The window's ends and every time step inside it, with the values there."""
    if not time[0] <= start < stop <= time[-1]:
        raise FigureError(f"window {start:g} to {stop:g} s is outside the run")
    points = [start] + [moment for moment in time if start < moment < stop] + [stop]
    return points, [value_at(time, values, moment) for moment in points]


def mean_between(time, values, start, stop):
    """Time average by the trapezoid rule."""
    points, samples = samples_between(time, values, start, stop)
    area = sum((points[i] - points[i - 1]) * (samples[i] + samples[i - 1]) / 2 for i in range(1, len(points)))
    return area / (stop - start)


def ideal_code(input_current, reference_current):
    if reference_current <= 0:
        raise FigureError(f"reference current {reference_current:g} A is not positive")
    return FULL_SCALE / 2 * (input_current / reference_current + 1) - 0.5


def conversions(table, supply):
    """Each finished conversion: its code, the input and reference currents over its acquisition, and the time."""
    time = column(table, "time")
    high = supply * LOGIC_LEVEL
    valid = crossings(time, column(table, "v(valid)"), high)
    starts = crossings(time, column(table, "v(in3)"), high)
    stops = crossings(time, column(table, "v(in3)"), high, rising=False)
    found = []
    for moment in valid:
        windows = [(start, stop) for start in starts for stop in stops if start < stop < moment and not any(start < other < stop for other in starts)]
        if not windows:
            raise FigureError(f"the code at {moment:g} s has no acquisition before it")
        start, stop = max(windows)
        bits = [value_at(time, column(table, f"v(code{bit})"), moment + CODE_DELAY) > high for bit in range(BITS)]
        code = sum(1 << bit for bit, level in enumerate(bits) if level)
        input_current = mean_between(time, column(table, "i(viin)"), start, stop)
        reference_current = mean_between(time, column(table, "i(viref)"), start, stop)
        found.append({"time": moment, "start": start, "code": code, "iin": input_current, "iref": reference_current,
                      "error": code - ideal_code(input_current, reference_current)})
    return found


def expect(found, count, bench):
    if len(found) < count:
        raise FigureError(f"{bench}: {len(found)} conversions finished, {count} expected")


def supply_current(table, start, stop):
    """Mean current drawn from VDDA, in A."""
    return -mean_between(column(table, "time"), column(table, "i(vdda)"), start, stop)


def convert_figures(table, supply):
    found = conversions(table, supply)
    expect(found, len(CONVERT_INPUTS), "convert")
    figures = {f"err_{name}_lsb": entry["error"] for name, entry in zip(CONVERT_INPUTS, found)}
    figures |= {f"code_{name}": entry["code"] for name, entry in zip(CONVERT_INPUTS, found)}
    figures["iavdd_ua"] = supply_current(table, found[0]["start"], found[DC_INPUTS - 1]["time"]) * 1e6

    # step across mid-scale against the ideal step of the same two inputs
    below, above = found[DC_INPUTS], found[DC_INPUTS + 1]
    figures["mid_step_lsb"] = above["error"] - below["error"]
    return figures


def zero_figures(table, supply, notes=None):
    found = conversions(table, supply)
    expect(found, 1, "zero")
    if notes is not None:
        notes.extend(transfer_table(transfer_errors(table, supply, found[0])))
    return {"code": found[0]["code"], "err_lsb": found[0]["code"] - (FULL_SCALE - 1) / 2}


def switch_current(table, name, moment):
    """Current through a transfer switch from its A side to its B side, in A, signed by the voltage across it."""
    time = column(table, "time")
    size = value_at(time, column(table, f"{name}_i"), moment)
    across = value_at(time, column(table, f"{name}_v"), moment)
    return math.copysign(size, across) if across else 0.0


def sunk_currents(table, moment):
    """Currents sunk by copiers 1, 2 and 3 through the switches on their nodes (copier 3's without the reference)."""
    t13, t23, t1c, in3 = (switch_current(table, name, moment) for name in SWITCHES)
    return -t13 - t1c, -t23, t13 + t23 + in3


def step_ends(table, supply, conversion):
    """End of acquisition, then the ends of steps 1, 2 and 3 of every bit cycle, from the sample enables."""
    time = column(table, "time")
    high = supply * LOGIC_LEVEL
    falls = {}
    for name in ("s1", "s2", "s3"):
        found = crossings(time, column(table, f"v({name})"), high, rising=False)
        falls[name] = [moment for moment in found if conversion["start"] < moment < conversion["time"]]
    if not falls["s3"]:
        raise FigureError("copier 3 never stops sampling in the conversion")
    acquired = falls["s3"][0]
    ends = [[moment for moment in falls[name] if moment > acquired] for name in ("s1", "s2", "s3")]
    # Copier 2 samples on from step 2 of the last cycle into the next acquisition, so that step has no end here.
    if [len(moments) for moments in ends] != [BITS, BITS - 1, BITS - 1]:
        raise FigureError(f"{len(ends[0])}, {len(ends[1])} and {len(ends[2])} ends of steps 1, 2 and 3, "
                          f"expected {BITS}, {BITS - 1} and {BITS - 1}")
    order = [acquired] + [moment for cycle in zip(*ends) for moment in cycle] + [ends[0][-1]]
    if any(later <= earlier for earlier, later in zip(order, order[1:])):
        raise FigureError("the steps are out of order")
    return acquired, ends


def reference_into_node(table, supply, moment, reference):
    """The bench reference as it enters copier 3's node in the step 3 that ends at moment: sourced for RSRC, sunk for RSNK."""
    # The selects fall on the same clock edge as S3, so they are read a little before it.
    time = column(table, "time")
    high = supply * LOGIC_LEVEL
    source = value_at(time, column(table, "v(rsrc)"), moment - SELECT_LEAD) > high
    sink = value_at(time, column(table, "v(rsnk)"), moment - SELECT_LEAD) > high
    if source == sink:
        raise FigureError(f"at {moment:g} s the reference is {'both sourced and sunk' if source else 'off'}")
    return reference if source else -reference


def transfer_errors(table, supply, conversion):
    """Held minus sampled current of every transfer of one conversion, sunk by the copier that sampled, in LSB.

    A copier's held current is read where it is used: copier 1 and 2 as copier 3 stops sampling, copier 3 as
    copier 1 stops sampling in the next cycle. Copier 3's sampled current includes the reference at the pin
    current, so the reference's own error is carried in step 3. Each cycle's residue error is
    r(k + 1) - 2 r(k) + (2 b - 1) Iref, with r the current copier 3 holds in step 1.
    """
    acquired, (ends1, ends2, ends3) = step_ends(table, supply, conversion)
    residues = [sunk_currents(table, moment)[2] for moment in ends1]
    sampled = switch_current(table, "in3", acquired)
    rows = [{"cycle": None, "step": "acquisition", "copier": 3, "sampled": sampled / LSB,
             "error": (residues[0] - sampled) / LSB}]
    for cycle, (one, two, three) in enumerate(zip(ends1, ends2, ends3)):
        sampled1 = sunk_currents(table, one)[0]
        compared, sampled2, _ = sunk_currents(table, two)
        held1, held2, into3 = sunk_currents(table, three)
        reference = reference_into_node(table, supply, three, conversion["iref"])
        sampled3 = into3 + reference
        rows.append({"cycle": cycle, "step": "1", "copier": 1, "sampled": sampled1 / LSB,
                     "error": (held1 - sampled1) / LSB, "comparator": (compared - sampled1) / LSB})
        rows.append({"cycle": cycle, "step": "2", "copier": 2, "sampled": sampled2 / LSB,
                     "error": (held2 - sampled2) / LSB})
        rows.append({"cycle": cycle, "step": "3", "copier": 3, "sampled": sampled3 / LSB,
                     "error": (residues[cycle + 1] - sampled3) / LSB,
                     "residue": (residues[cycle + 1] - 2 * residues[cycle] - reference) / LSB})
    return rows


def transfer_table(rows):
    """The transfer errors as text lines, with the cycles' residue errors referred to the input."""
    lines = ["transfer errors, held minus sampled, LSB of 39.0625 nA",
             "cycle  step         copier  sampled    error  comparator  cycle error"]
    for row in rows:
        cycle = "-" if row["cycle"] is None else str(row["cycle"])
        comparator = f"{row['comparator']:+10.3f}" if "comparator" in row else " " * 10
        residue = f"{row['residue']:+11.3f}" if "residue" in row else ""
        lines.append(f"{cycle:>5}  {row['step']:<11}  {row['copier']:>6}  {row['sampled']:+7.1f}  "
                     f"{row['error']:+7.3f}  {comparator}  {residue}".rstrip())
    referred = rows[0]["error"] + sum(row["residue"] / 2 ** (row["cycle"] + 1) for row in rows if "residue" in row)
    lines.append(f"acquisition error and cycle errors referred to the input: {referred:+.3f} LSB")
    return lines


def rail_excursion(table, supply, start, stop):
    """Largest excursion of IIN beyond VSSA or the supply between start and stop, in V; negative inside the rails."""
    _, voltages = samples_between(column(table, "time"), column(table, "v(iin)"), start, stop)
    return max(max(-voltage, voltage - supply) for voltage in voltages)


def power_down_windows(bounds):
    if not bounds or len(bounds) % 2:
        raise FigureError("power-down windows need a start and a stop each")
    windows = list(zip(bounds[0::2], bounds[1::2]))
    for start, stop in windows:
        if not start < stop:
            raise FigureError(f"power-down window {start:g} to {stop:g} s is empty")
    return windows


def wake_figures(table, supply, release, power_down):
    time = column(table, "time")
    windows = power_down_windows(power_down)
    if any(stop > release for _, stop in windows):
        raise FigureError("a power-down window ends after the release")
    ready = [moment for moment in crossings(time, column(table, "v(ready)"), supply * LOGIC_LEVEL) if moment > release]
    if not ready:
        raise FigureError("wake: READY never rose after the release")
    found = conversions(table, supply)
    expect(found, 3, "wake")
    return {"ready_us": (ready[0] - release) * 1e6, "first_code": found[0]["code"], "settled_code": found[2]["code"],
            "first_err_lsb": found[0]["code"] - found[2]["code"],
            "ipd_ua": max(supply_current(table, *window) for window in windows) * 1e6,
            "pd_iin_excursion_mv": max(rail_excursion(table, supply, *window) for window in windows) * 1e3}


def report(compute, notes=()):
    """Print the figures that compute returns, one "name = value" a line, then the notes; a FigureError prints and returns 1."""
    try:
        figures = compute()
    except FigureError as error:
        print(f"Error: {error}", file=sys.stderr)
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in notes:
        print(line)
    return 0


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("convert", "zero", "wake"))
    parser.add_argument("table")
    parser.add_argument("--supply", type=float, required=True, help="logic supply in V")
    parser.add_argument("--release", type=float, help="power-down release, s (wake)")
    parser.add_argument("--power-down", type=float, nargs="+", help="power-down windows, start and stop of each, s (wake)")
    options = parser.parse_args(arguments)
    notes = []

    # compute the bench's figures from its table
    def compute():
        table = read_table(options.table)
        if options.bench == "convert":
            return convert_figures(table, options.supply)
        if options.bench == "zero":
            return zero_figures(table, options.supply, notes)
        if options.release is None or options.power_down is None:
            raise FigureError("wake needs --release and --power-down")
        return wake_figures(table, options.supply, options.release, options.power_down)

    return report(compute, notes)


if __name__ == "__main__":
    sys.exit(main())
