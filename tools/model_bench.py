#!/usr/bin/env python3
"""camber model bench: block runs, fit, and the real-number model's records"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import camber_figures
import linearity
from camber_figures import FigureError, number

ROOT = Path(__file__).resolve().parent.parent
LSB = 20e-6 / 512
CYCLE = 600e-9
COPIER_HELD = [-20e-6, 20e-6, -15e-6, 15e-6, -10e-6, 10e-6, -5e-6, 5e-6, 0.0]
NOISE_SAMPLED = ["-20u", "-15u", "-10u", "-5u", "0", "5u", "10u", "15u", "20u"]
NOISE_LAWS = {
    "noise_acquire": [("acquire", "wide")],
    "noise_step_wide": [("step", "wide")],
    "noise_step_narrow": [("step", "narrow")],
    "noise_step3_wide": [("step3_sink", "wide"), ("step3_source", "wide")],
    "noise_step3_narrow": [("step3_sink", "narrow"), ("step3_source", "narrow")],
}
NOISE_TABLES = [table for tables in NOISE_LAWS.values() for table in tables]
NOISE_KINDS = {"acquire": ["acquire"], "step": ["step"], "step3": ["step3_sink", "step3_source"]}
NOISE_TAKEN_TOLERANCE = 3e-6
DC_NAMES = ("m90", "m30", "p40", "p90")
MID_INPUTS = (-97.66e-9, 97.66e-9)
SINE_COUNT = 2048
SINE_CYCLES = 107
SINE_AMPLITUDE = 0.98
RAMP_COUNT = 40960
RAMP_SPAN = 1.25
MID_CODES = range(504, 520)
COEFFICIENT_COUNT = 32

# B's read after A opens, for steps of one and of two clocks
NARROW_READ = 92.5e-9
WIDE_READ = 192.5e-9

# signoff's own settings for ngspice, as its plain decks get them
SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

SPICE_FAILURES = re.compile(r"(^|\s)(error|Unable to open|mismatched XSPICE|singular matrix|timestep too small)",
                            re.IGNORECASE)
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


def expand(path, seen=()):
    """A deck's lines with every $ROOT include written in place and $ROOT resolved."""
    if path in seen:
        raise FigureError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        found = INCLUDE.match(line)
        if found:
            lines += expand(ROOT / found.group(1), seen + (path,))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def write_deck(template, folder, header, netlist):
    """The deck of a template with this corner's models and cells after its title line."""
    lines = expand(ROOT / "benches" / template)
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = folder / template.replace(".sp", ".cir")
    path.write_text("\n".join(deck) + "\n")
    return path


def run_spice(deck):
    """Run one deck in its folder; any ngspice error stops the bench."""
    log = deck.with_suffix(".log")
    print(f"model: running {deck.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    failures = [line for line in output.splitlines() if SPICE_FAILURES.search(line)]
    if result.returncode != 0 or failures:
        raise FigureError(f"{deck.name}: ngspice failed (exit {result.returncode}): {'; '.join(failures[:3])}")
    return output.splitlines()


def measures(lines, names, what):
    """Values printed as 'name = number', each exactly once."""
    found = {}
    for line in lines:
        match = MEASURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise FigureError(f"{what}: {name} printed twice")
            found[name] = number(match.group(2), f"{what}: {name}")
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{what}: missing {', '.join(missing)}")
    return found


def fit_copier(table, read_time=NARROW_READ):
    """Transfer error o + g x + a x^2 and drift l0 + l1 h from the nine transfers.
    B's memorised current is read read_time after A opens: a one-clock or two-clock sampler's window in the
    converter with the slow Liberty td, 86.5 or 186.5 ns after the transfer makes. A's drift is taken from
    B's tracking between 194 and 294 ns after it makes, once B has settled.
    """
    time = camber_figures.column(table, "time")
    iin = camber_figures.column(table, "i(viin)")
    voltage = camber_figures.column(table, "v(xa)")
    sampled_b = camber_figures.column(table, "sampled_b")
    sampled, errors, held, drift, node = [], [], [], [], []
    for index in range(len(COPIER_HELD)):
        start = index * CYCLE
        x = camber_figures.mean_between(time, iin, start + 100e-9, start + 190e-9)
        read = -camber_figures.value_at(time, sampled_b, start + 200e-9 + read_time)
        early = -camber_figures.value_at(time, sampled_b, start + 400e-9)
        late = -camber_figures.value_at(time, sampled_b, start + 500e-9)
        if abs(x - COPIER_HELD[index]) > 1e-6:
            raise FigureError(f"copier transfer {index}: input {x:g} A, expected {COPIER_HELD[index]:g} A")
        sampled.append(x)
        node.append(camber_figures.value_at(time, voltage, start + 190e-9))
        errors.append(read - x)
        held.append(early)
        drift.append((late - early) / 100e-9)
    step, gain, offset = np.polyfit(sampled, errors, 2)
    leak_slope, leak = np.polyfit(held, drift, 1)
    residual = np.array(errors) - np.polyval([step, gain, offset], sampled)
    return {"copier_offset": offset, "copier_gain": gain, "copier_step": step,
            "copier_leak": leak, "copier_leak_slope": leak_slope}, sampled, errors, residual, node


def read_noise(lines):
    """Sampled noise in A rms of each kind of transfer and capacitance state, at each sampled current.
    Each line also carries the current that the sampler's memory devices take, which must match the sampled one.
    """
    noise = {table: {} for table in NOISE_TABLES}
    for line in lines:
        if not line.strip().startswith("noise_na"):
            continue
        fields = line.split()
        if len(fields) != 6 or (fields[1], fields[2]) not in noise or fields[3] not in NOISE_SAMPLED:
            raise FigureError(f"noise: unreadable line {line.strip()!r}")
        table = noise[(fields[1], fields[2])]
        if fields[3] in table:
            raise FigureError(f"noise: repeated line {line.strip()!r}")
        what = f"noise of {fields[1]} {fields[2]} at {fields[3]}"
        sampled = float(fields[3].replace("u", "e-6"))
        taken = number(fields[5], what + ", taken current")
        if abs(taken - sampled) > NOISE_TAKEN_TOLERANCE:
            raise FigureError(f"{what}: the sampler takes {taken:g} A, expected {sampled:g} A")
        table[fields[3]] = number(fields[4], what) * 1e-9
    for (kind, state), table in noise.items():
        missing = [text for text in NOISE_SAMPLED if text not in table]
        if missing:
            raise FigureError(f"noise: {kind} {state} is missing sampled currents {', '.join(missing)}")
    return noise


def fit_reference(table, name, sampled, node):
    """Error e + s x + c x^2 of the source or sink against the pin, at the node that a copier sampling x sets."""
    voltage = table[next(iter(table))]
    current = camber_figures.column(table, name)
    pin = camber_figures.column(table, "pin")
    if min(node) < voltage[0] or max(node) > voltage[-1]:
        raise FigureError(f"{name}: node range {min(node):.3f} to {max(node):.3f} V is outside the sweep")
    errors = [camber_figures.value_at(voltage, current, v) / camber_figures.value_at(voltage, pin, v) - 1
              for v in node]
    curve, slope, zero = np.polyfit(sampled, errors, 2)
    return {f"{name}_error": zero, f"{name}_slope": slope, f"{name}_curve": curve}


def fit_variance(points):
    """Variance v0 + v1 x + v2 x^2 through (sampled current, rms noise) points, least squares."""
    sampled = [x for x, _ in points]
    variance = [sigma ** 2 for _, sigma in points]
    curve, slope, zero = np.polyfit(sampled, variance, 2)
    return zero, slope, curve


def fit_noise(noise):
    """One variance law for each kind of transfer and capacitance state, against the sampled current.
    Step 3 meets every sampled current once with the sink and once with the source, so both go into its law.
    """
    coefficients = {}
    for law, tables in NOISE_LAWS.items():
        missing = [" ".join(table) for table in tables if table not in noise]
        if missing:
            raise FigureError(f"noise: no table for {', '.join(missing)}")
        points = [(float(text.replace("u", "e-6")), noise[table][text]) for table in tables for text in NOISE_SAMPLED]
        zero, slope, curve = fit_variance(points)
        coefficients |= {f"{law}_variance": zero, f"{law}_slope": slope, f"{law}_curve": curve}
    return coefficients


def worst_noise(noise, kinds):
    """Largest rms noise of any table of these kinds."""
    return max(max(table.values()) for (kind, _), table in noise.items() if kind in kinds)


def write_coefficients(path, coefficients, noise=True):
    with open(path, "w") as file:
        for name, value in coefficients.items():
            if not noise and name.startswith("noise_"):
                value = 0.0
            file.write(f"{name} {value:.9e}\n")


def run_model(folder, vvp, coefficients_path, mode, codes_path, arguments):
    command = ["vvp", "-n", str(vvp), f"+camber_coefficients={coefficients_path}", f"+mode={mode}",
               f"+codes={codes_path}"] + arguments
    print(f"model: {mode} record in Icarus", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"model_{mode}_{Path(codes_path).stem}.log").write_text(output)
    loaded = re.search(r"camber_model: loaded (\d+) coefficients", output)
    if (result.returncode != 0 or re.search(r"error|fatal", output, re.IGNORECASE) or "wrote" not in output
            or not loaded or int(loaded.group(1)) != COEFFICIENT_COUNT):
        raise FigureError(f"model {mode} run failed: {output.strip()[-300:]}")


def bench(folder, header, netlist, vddd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    figures = {}

    # copier transfers, extracted copiers
    run_spice(write_deck("model_copier.sp", folder, header, netlist))
    table = camber_figures.read_table(folder / "model_copier.txt")
    copier, sampled, errors, residual, node = fit_copier(table)
    wide, _, wide_errors, wide_residual, _ = fit_copier(camber_figures.read_table(folder / "model_copier_wide.txt"),
                                                        WIDE_READ)
    for x, error, wide_error in zip(sampled, errors, wide_errors):
        print(f"model: transfer at {x * 1e6:+6.2f} uA: {error / LSB:+.3f} LSB, "
              f"{wide_error / LSB:+.3f} LSB with the extra capacitance")
    figures["fit_residual_lsb"] = float(max(np.max(np.abs(residual)), np.max(np.abs(wide_residual)))) / LSB

    # sampled noise of each kind of transfer, and the comparator's input-referred noise
    noise = read_noise(run_spice(write_deck("model_noise.sp", folder, header, netlist)))
    for (kind, state), table in noise.items():
        values = " ".join(f"{table[text] / LSB:.3f}" for text in NOISE_SAMPLED)
        print(f"model: noise of {kind}, {state}, in LSB from -20 to +20 uA sampled: {values}")
    noise_fit = fit_noise(noise)
    comparator_noise = measures(run_spice(write_deck("model_noise_comparator.sp", folder, header, netlist)),
                                ["noise_comparator_na", "transresistance_kohm"], "comparator noise")
    noise_fit["noise_comparator"] = comparator_noise["noise_comparator_na"] * 1e-9

    # comparator at half an LSB of either sign
    comparator = measures(run_spice(write_deck("comparator.sp", folder, header, netlist)),
                          ["offset_lsb", "decide_wrong"], "comparator")
    if comparator["decide_wrong"] != 0:
        raise FigureError(f"comparator: {comparator['decide_wrong']:g} wrong decisions, so its offset is not a fit")

    # reference source and sink over the node range
    run_spice(write_deck("model_reference.sp", folder, header, netlist))
    reference = fit_reference(camber_figures.read_table(folder / "model_sink.txt"), "sink", sampled, node)
    reference |= fit_reference(camber_figures.read_table(folder / "model_source.txt"), "source", sampled, node)

    coefficients = dict(copier)
    coefficients |= {f"copier_wide_{name}": wide[f"copier_{name}"] for name in ("offset", "gain", "step")}
    coefficients |= {"copier_read_time": NARROW_READ}
    coefficients |= noise_fit
    coefficients |= {"comparator_offset": comparator["offset_lsb"] * LSB}
    coefficients |= reference
    write_coefficients(folder / "coefficients.txt", coefficients)
    write_coefficients(folder / "coefficients_silent.txt", coefficients, noise=False)
    for name, value in coefficients.items():
        print(f"model: {name} = {value:.6g}")

    figures |= {"offset_lsb": copier["copier_offset"] / LSB, "gain_error_pct": 100 * copier["copier_gain"],
                "step_lsb": copier["copier_step"] * 20e-6 ** 2 / LSB,
                "droop_lsb": (copier["copier_leak"] + copier["copier_leak_slope"] * 20e-6) * 203e-9 / LSB,
                "noise_acquire_lsb": worst_noise(noise, NOISE_KINDS["acquire"]) / LSB,
                "noise_step_lsb": worst_noise(noise, NOISE_KINDS["step"]) / LSB,
                "noise_step3_lsb": worst_noise(noise, NOISE_KINDS["step3"]) / LSB,
                "noise_comparator_lsb": noise_fit["noise_comparator"] / LSB,
                "comparator_offset_lsb": comparator["offset_lsb"],
                "sink_error_pct": 100 * reference["sink_error"], "source_error_pct": 100 * reference["source_error"],
                "node_low_v": min(node), "node_high_v": max(node)}

    # transistor codes of the four DC inputs
    run_spice(write_deck("model_convert.sp", folder, header, netlist))
    found = camber_figures.conversions(camber_figures.read_table(folder / "model_convert.txt"), vddd)
    camber_figures.expect(found, len(DC_NAMES), "model convert")
    found = found[:len(DC_NAMES)]

    # model: the same four inputs, silent as ngspice's devices are in a transient
    vvp = folder / "camber_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "benches/model_tb.sv"),
                    str(ROOT / "rtl/camber_model.sv"), str(ROOT / "rtl/camber_sequencer.sv")], check=True)
    iref = sum(entry["iref"] for entry in found) / len(found)
    (folder / "dc_inputs.txt").write_text("".join(f"{entry['iin']:.9e}\n" for entry in found)
                                          + "".join(f"{value:.9e}\n" for value in MID_INPUTS))
    run_model(folder, vvp, "coefficients_silent.txt", "dc", "dc_codes.txt",
              [f"+inputs=dc_inputs.txt", f"+iref={iref:.9e}"])
    model_codes = linearity.read_codes(folder / "dc_codes.txt", len(DC_NAMES) + len(MID_INPUTS))
    for name, entry, code in zip(DC_NAMES, found, model_codes):
        print(f"model: {name}: {entry['iin'] * 1e6:+.4f} uA, transistors {entry['code']}, model {code}")
        figures[f"agree_{name}_lsb"] = int(code) - entry["code"]
    ideal = [camber_figures.ideal_code(value, iref) for value in MID_INPUTS]
    figures["mid_step_lsb"] = float(model_codes[-1] - model_codes[-2] - (ideal[1] - ideal[0]))

    # model: coherent sine and ramp, with sampled noise
    run_model(folder, vvp, "coefficients.txt", "sine", "sine_codes.txt",
              [f"+count={SINE_COUNT}", f"+cycles={SINE_CYCLES}", f"+amplitude={SINE_AMPLITUDE}", "+iref=20e-6"])
    figures |= linearity.sine_figures(linearity.read_codes(folder / "sine_codes.txt", SINE_COUNT), SINE_CYCLES)
    run_model(folder, vvp, "coefficients.txt", "ramp", "ramp_codes.txt",
              [f"+count={RAMP_COUNT}", f"+span={RAMP_SPAN}", "+iref=20e-6"])
    ramp_codes = linearity.read_codes(folder / "ramp_codes.txt", RAMP_COUNT)
    figures |= linearity.ramp_figures(ramp_codes)
    dnl, _ = linearity.code_density(ramp_codes)
    around = [dnl[code - 1] for code in MID_CODES]
    figures["dnl_mid_max_lsb"] = float(max(around))
    figures["dnl_mid_min_lsb"] = float(min(around))
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--vddd", type=float, default=os.environ.get("SIGNOFF_VDDD"))
    options = parser.parse_args(arguments)
    if not all([options.folder, options.header, options.netlist, options.vddd]):
        print("Error: the folder, header, netlist and logic supply must be given (signoff sets them)")
        return 1
    try:
        figures = bench(Path(options.folder), options.header, options.netlist, float(options.vddd))
    except (FigureError, subprocess.CalledProcessError) as error:
        print(f"Error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
