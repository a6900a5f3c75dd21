#!/usr/bin/env python3
"""Key figures of the block benches at each corner crossing"""

import argparse
import math
import re
import sys
from pathlib import Path

FIGURES = {
    "copier": ["sat_margin_mv", "transfer_p_lsb", "transfer_m_lsb", "settle_p_lsb", "settle_m_lsb",
               "noise_lsb", "vcop_v"],
    "loop": ["pm_booster_n_deg", "pm_booster_p_deg", "pm_rail_deg", "pm_comparator_deg"],
    "rail": ["load_p_lsb", "load_m_lsb", "vdda_p_lsb", "vdda_m_lsb"],
    "reference": ["sink_compliance_mv", "sink_err_pct", "src_err_pct", "wake_sink_pct", "wake_source_pct",
                  "x_low_v", "node_high_v"],
    "comparator": ["decide_wrong", "quarter_wrong", "swing_p_mv", "swing_n_mv"],
    "phase": ["td_min_ns", "td_max_ns", "misordered"],
}

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class FigureError(Exception):
    pass


def read_figures(text, names):
    """Return {name: value} for the wanted names printed as 'name = number'."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise FigureError(f"{name}: '{word}' is not a number")
        if not math.isfinite(value):
            raise FigureError(f"{name}: {word}")
        if name in found and found[name] != value:
            raise FigureError(f"{name}: printed as {found[name]} and as {value}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError("missing " + ", ".join(missing))
    return found


def bench_figures(run_dir, bench, corner):
    folder = Path(run_dir) / bench / corner
    log = folder / "run.log"
    if not log.is_file():
        raise FigureError(f"{log} is missing")
    text = log.read_text(errors="replace")
    post = folder / "post.log"
    if post.is_file():
        text += "\n" + post.read_text(errors="replace")
    try:
        return read_figures(text, FIGURES[bench])
    except FigureError as error:
        raise FigureError(f"{bench} at {corner}: {error}")


def table(run_dir, corners, benches):
    rows = ["| figure | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for bench in benches:
        columns = [bench_figures(run_dir, bench, corner) for corner in corners]
        for name in FIGURES[bench]:
            cells = [f"{figures[name]:.4g}" for figures in columns]
            rows.append(f"| {bench}.{name} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the key figures of each bench at each corner.")
    parser.add_argument("run_dir", help="the spec folder of a signoff sim run")
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--benches", default=",".join(FIGURES))
    args = parser.parse_args(argv)
    benches = args.benches.split(",")
    unknown = [bench for bench in benches if bench not in FIGURES]
    if unknown:
        print("unknown bench: " + ", ".join(unknown), file=sys.stderr)
        return 2
    print(f"reading {len(benches)} benches at {len(args.corners)} corners from {args.run_dir}", file=sys.stderr)
    try:
        print(table(args.run_dir, args.corners, benches))
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
