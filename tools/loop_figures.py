#!/usr/bin/env python3
"""Phase margins from loop gains written by ngspice's wrdata"""

import argparse
import cmath
import math
import sys
from pathlib import Path

from camber_figures import FigureError, column, read_table

# figure name, and the files whose worst margin it takes
LOOPS = {
    "pm_booster_n_deg": ("booster_n_*.txt",),
    "pm_booster_p_deg": ("booster_p_*.txt",),
    "pm_rail_deg": ("rail_light.txt", "rail_heavy.txt"),
    "pm_comparator_deg": ("comparator.txt",),
}


LoopError = FigureError


def read_loop(path):
    """Frequencies and complex loop gains from the columns f, gain_re and gain_im."""
    table = read_table(path)
    frequencies = column(table, "f")
    if frequencies[0] <= 0:
        raise LoopError(f"{path}: frequencies must be positive")
    return frequencies, [complex(real, imaginary) for real, imaginary in zip(column(table, "gain_re"), column(table, "gain_im"))]


def unwrapped_phases(gains):
    """Phase in degrees, continuous from the first point."""
    phases, previous = [], None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            phase += 360 * round((previous - phase) / 360)
        phases.append(phase)
        previous = phase
    return phases


def phase_margin(frequencies, gains):
    """(margin in degrees, unity-gain frequency in Hz) at the first fall of the loop gain through 1."""
    magnitudes = [abs(gain) for gain in gains]
    if magnitudes[0] <= 1:
        raise LoopError(f"loop gain {magnitudes[0]:.3g} at the lowest frequency is not above 1")
    phases = unwrapped_phases(gains)
    if abs(phases[0]) > 90:
        raise LoopError(f"loop gain at the lowest frequency has phase {phases[0]:.0f} deg: the feedback is not negative")
    for index in range(1, len(gains)):
        if magnitudes[index] <= 1 < magnitudes[index - 1]:
            low, high = math.log(magnitudes[index - 1]), math.log(magnitudes[index])
            share = low / (low - high)
            log_frequency = math.log(frequencies[index - 1]) + share * math.log(frequencies[index] / frequencies[index - 1])
            phase = phases[index - 1] + share * (phases[index] - phases[index - 1])
            return 180 + phase, math.exp(log_frequency)
    raise LoopError(f"loop gain stays above 1 up to {frequencies[-1]:.3g} Hz")


def figures(folder):
    folder = Path(folder)
    found = {}
    for figure, patterns in LOOPS.items():
        paths = sorted({path for pattern in patterns for path in folder.glob(pattern)})
        if len(paths) < len(patterns):
            raise LoopError(f"{figure}: missing loop-gain files {', '.join(patterns)} in {folder}")
        margins = []
        for path in paths:
            margin, unity = phase_margin(*read_loop(path))
            print(f"{path.stem}: {margin:.1f} deg at {unity / 1e6:.3g} MHz")
            margins.append(margin)
        found[figure] = min(margins)
    return found


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder")
    options = parser.parse_args(arguments)
    try:
        found = figures(options.folder)
    except LoopError as error:
        print(f"Error: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
