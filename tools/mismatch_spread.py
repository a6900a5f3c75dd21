#!/usr/bin/env python3
"""Spread of a bench figure over fixed-seed mismatch samples"""

import argparse
import math
import re
import sys
from pathlib import Path

from crossing_table import FigureError, read_figures

SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)", re.IGNORECASE | re.MULTILINE)


def read_sample(folder, figure):
    """Return (seed, value) of one sample folder."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise FigureError(f"{deck} is missing")
    seeds = SEED.findall(deck.read_text(errors="replace"))
    if len(seeds) != 1:
        raise FigureError(f"{deck}: {len(seeds)} seed options")
    text = ""
    for name in ("run.log", "post.log"):
        log = folder / name
        if log.is_file():
            text += log.read_text(errors="replace") + "\n"
    if not text:
        raise FigureError(f"{folder} has no log")
    try:
        value = read_figures(text, [figure])[figure]
    except FigureError as error:
        raise FigureError(f"{folder.name}: {error}")
    return int(seeds[0]), value


def spread(samples, limit):
    """Summary of [(seed, value)]: count, mean, sigma, extremes and the seeds outside ±limit."""
    if not samples:
        raise FigureError("no samples")
    values = [value for _, value in samples]
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    low = min(samples, key=lambda sample: sample[1])
    high = max(samples, key=lambda sample: sample[1])
    outside = sorted(sample for sample in samples if abs(sample[1]) > limit)
    return {"count": count, "mean": mean, "sigma": sigma, "low": low, "high": high, "outside": outside}


def report(summary, figure, limit):
    lines = [
        f"| {figure} | value |",
        "|---|---|",
        f"| samples | {summary['count']} |",
        f"| mean | {summary['mean']:.4g} |",
        f"| sigma | {summary['sigma']:.4g} |",
        f"| lowest (seed {summary['low'][0]}) | {summary['low'][1]:.4g} |",
        f"| highest (seed {summary['high'][0]}) | {summary['high'][1]:.4g} |",
        f"| outside ±{limit:g} | {len(summary['outside'])} |",
    ]
    if summary["outside"]:
        lines += ["", "| seed | " + figure + " |", "|---|---|"]
        lines += [f"| {seed} | {value:.4g} |" for seed, value in summary["outside"]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the spread of a figure over mismatch samples.")
    parser.add_argument("bench_dir", help="the bench folder of a signoff sim run, holding CORNER_sample_N folders")
    parser.add_argument("--figure", default="err_lsb")
    parser.add_argument("--limit", type=float, required=True)
    args = parser.parse_args(argv)
    folders = sorted(path for path in Path(args.bench_dir).glob("*_sample_*") if path.is_dir())
    print(f"reading {len(folders)} samples from {args.bench_dir}", file=sys.stderr)
    try:
        samples = [read_sample(folder, args.figure) for folder in folders]
        summary = spread(samples, args.limit)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(report(summary, args.figure, args.limit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
