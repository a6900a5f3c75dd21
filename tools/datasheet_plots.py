#!/usr/bin/env python3
"""Datasheet plots from a sign-off run's model and wake folders.

    python3 tools/datasheet_plots.py --model build/signoff/camber_copier/spec/model/fast_hot \
        --wake build/signoff/camber_copier/spec/wake/tt --run "signoff run of 2026-12-22 15:10 UTC" doc/img

The PNGs in doc/img named model_*.png and wake.png are made by this script. Each names the run
and the corner that it was drawn from.
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import camber_figures
import linearity
import model_bench


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def transfer_plot(folder, run, path):
    codes = linearity.read_codes(folder / "ramp_codes.txt", model_bench.RAMP_COUNT)
    dnl, inl = linearity.code_density(codes)
    ramp = model_bench.RAMP_SPAN * (2 * (np.arange(len(codes)) + 0.275) / len(codes) - 1) * 20
    figure, axes = plt.subplots(3, 1, figsize=(7, 7.5), sharex=False)
    axes[0].plot(ramp, codes, linewidth=0.8)
    axes[0].set_xlabel("input current (uA)")
    axes[0].set_ylabel("code")
    axes[0].set_title(f"Model ramp, {folder.name}: {run}", fontsize=9)
    axes[1].plot(linearity.INNER, dnl, linewidth=0.6)
    axes[1].set_ylabel("DNL (LSB)")
    axes[2].plot(linearity.INNER, inl, linewidth=0.8)
    axes[2].set_ylabel("INL (LSB)")
    axes[2].set_xlabel("code")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, path)


def spectrum_plot(folder, run, path):
    codes = linearity.read_codes(folder / "sine_codes.txt", model_bench.SINE_COUNT).astype(float)
    figures = linearity.sine_figures(codes, model_bench.SINE_CYCLES)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    decibels = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(len(power)) * 250.0 / len(codes)
    figure, axis = plt.subplots(figsize=(7, 3.6))
    axis.plot(frequency, decibels, linewidth=0.6)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz, at 250 kS/s)")
    axis.set_ylabel("power (dB from the carrier)")
    axis.set_title(f"Model sine, {folder.name}: SINAD {figures['sinad_db']:.1f} dB, "
                   f"ENOB {figures['enob_bits']:.2f} bits\n{run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    save(figure, path)


def wake_plot(folder, run, release, path):
    table = camber_figures.read_table(folder / "wake.txt")
    time = np.array(camber_figures.column(table, "time")) * 1e6
    supply = -np.array(camber_figures.column(table, "i(vdda)")) * 1e6
    ready = np.array(camber_figures.column(table, "v(ready)"))
    found = camber_figures.conversions(table, ready.max())
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    axes[0].plot(time, supply, linewidth=0.5)
    axes[0].set_ylabel("VDDA current (uA)")
    axes[0].set_ylim(-20, 600)
    axes[0].axvline(release * 1e6, color="grey", linewidth=0.8)
    axes[0].set_title(f"Wake-up on transistors, {folder.name}: {run}", fontsize=9)
    axes[1].plot(time, ready, linewidth=0.8, label="READY (V)")
    axes[1].axvline(release * 1e6, color="grey", linewidth=0.8)
    for entry in found:
        axes[1].annotate(f"code {entry['code']}", (entry["time"] * 1e6, ready.max() * 0.6), fontsize=8, ha="right")
    axes[1].set_xlabel("time (us); PD falls at the grey line")
    axes[1].set_ylabel("READY (V)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    save(figure, path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--model", type=Path, required=True, help="the model bench's run folder at one corner")
    parser.add_argument("--wake", type=Path, required=True, help="the wake bench's run folder at one corner")
    parser.add_argument("--release", type=float, default=1.5e-6, help="the wake bench's PD release, s")
    parser.add_argument("--run", required=True, help="the run's name, printed on every plot")
    parser.add_argument("output", type=Path)
    options = parser.parse_args(arguments)
    options.output.mkdir(parents=True, exist_ok=True)
    try:
        transfer_plot(options.model, options.run, options.output / "model_ramp.png")
        spectrum_plot(options.model, options.run, options.output / "model_spectrum.png")
        wake_plot(options.wake, options.run, options.release, options.output / "wake.png")
    except camber_figures.FigureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
