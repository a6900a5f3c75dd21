#!/usr/bin/env python3
"""camber model bench: block runs, fit, and the real-number model's records"""

import argparse
import math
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

# model transfer trace: the copiers that may use each law, and the kind that each step belongs to
TRACE_LAWS = {"acquire": (3,), "step_wide": (1, 2), "step_narrow": (1, 2), "step3_wide": (3,), "step3_narrow": (3,)}
TRANSFER_KINDS = {"acquisition": ("acquisition",), "step 1/2": ("1", "2"), "step 3": ("3",)}
BIT_CYCLES = 10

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


def read_transfers(path):
    """The model's traced transfers: time in s, copier, law, and sampled, held and reference currents in A."""
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    transfers = []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        what = f"{path}:{index}"
        if (len(fields) != 7 or fields[0] != "transfer" or fields[3] not in TRACE_LAWS
                or fields[2] not in [str(copier) for copier in TRACE_LAWS[fields[3]]]):
            raise FigureError(f"{what}: unreadable transfer {line.strip()!r}")
        time, sampled, held, reference = (number(fields[place], what) for place in (1, 4, 5, 6))
        transfers.append({"time": time * 1e-9, "copier": int(fields[2]), "law": fields[3],
                          "sampled": sampled, "held": held, "reference": reference})
    if not transfers:
        raise FigureError(f"{path}: no transfers")
    return transfers


def split_conversions(transfers):
    """The transfers of each conversion: acquisition, steps 1 to 3 of nine cycles, and step 1 of the last.
    Copier 2's last step of a conversion ends in the next one's cycle 0, so it is counted there.
    """
    copiers = [3] + [1, 2, 3] * (BIT_CYCLES - 1) + [1]
    if transfers[0]["law"] != "acquire":
        raise FigureError(f"the trace starts with a {transfers[0]['law']} transfer, not an acquisition")
    conversions = []
    for start in range(0, len(transfers), len(copiers)):
        group = transfers[start:start + len(copiers)]
        found = [transfer["copier"] for transfer in group]
        steps3 = [transfer["law"].startswith("step3") for transfer in group[3::3]]
        if found != copiers or group[0]["law"] != "acquire" or not all(steps3):
            moment = group[0]["time"]
            raise FigureError(f"the conversion traced from {moment:g} s is out of sequence: copiers {found}")
        conversions.append(group)
    return conversions


def model_errors(group, iref):
    """Rows like camber_figures.transfer_errors for one conversion in the model, in LSB.
    Step 3 is referred to the reference at the pin current, as on transistors, so the model's reference error
    counts in its step 3 error. A held current is the one that the model stores, as at its fit's read, while
    the transistors' is read where it is used, so the model's drift up to that use counts only in the cycle
    errors. These take copier 3's current in each step 1 as that step's sampled current negated.
    """
    residues = [-transfer["sampled"] for transfer in group[1::3]]
    acquisition = group[0]
    rows = [{"cycle": None, "step": "acquisition", "copier": 3, "law": acquisition["law"],
             "sampled": acquisition["sampled"] / LSB, "error": (acquisition["held"] - acquisition["sampled"]) / LSB}]
    for cycle in range(BIT_CYCLES - 1):
        one, two, three = group[1 + 3 * cycle:4 + 3 * cycle]
        if three["reference"] == 0.0:
            raise FigureError(f"the model's step 3 at {three['time']:g} s has no reference")
        pin = math.copysign(iref, three["reference"])
        sampled3 = three["sampled"] - three["reference"] + pin
        rows.append({"cycle": cycle, "step": "1", "copier": 1, "law": one["law"], "sampled": one["sampled"] / LSB,
                     "error": (one["held"] - one["sampled"]) / LSB})
        rows.append({"cycle": cycle, "step": "2", "copier": 2, "law": two["law"], "sampled": two["sampled"] / LSB,
                     "error": (two["held"] - two["sampled"]) / LSB})
        rows.append({"cycle": cycle, "step": "3", "copier": 3, "law": three["law"], "sampled": sampled3 / LSB,
                     "error": (three["held"] - sampled3) / LSB, "sinks": pin < 0,
                     "residue": (residues[cycle + 1] - 2 * residues[cycle] - pin) / LSB})
    return rows


def compare_transfers(transistors, model, code):
    """Lines of both tables side by side, and the differences model minus transistors of the transfers that
    both take on the same path. From the first step 3 whose reference the model sets apart from the transistor
    code's decision, the residues differ, so those rows are printed but not compared.
    """
    if len(transistors) != len(model):
        raise FigureError(f"{len(transistors)} transfers on transistors, {len(model)} in the model")
    lines = ["transfers on transistors and in the model, held minus sampled, LSB of 39.0625 nA",
             f"{'cycle':>5}  {'step':<11}  {'copier':>6}  {'law':<12}  {'sampled':>7}  {'model':>7}  {'error':>6}"
             f"  {'model':>6}  {'difference':>10}  {'cycle error':>11}  {'model':>6}  {'difference':>10}"]
    differences = []
    apart = False
    for measured, modelled in zip(transistors, model):
        if (measured["cycle"], measured["step"], measured["copier"]) != (modelled["cycle"], modelled["step"], modelled["copier"]):
            raise FigureError(f"transfer of cycle {measured['cycle']} step {measured['step']} pairs with the model's "
                              f"cycle {modelled['cycle']} step {modelled['step']}")
        if "sinks" in modelled and modelled["sinks"] != bool(code >> (BIT_CYCLES - 1 - measured["cycle"]) & 1):
            apart = True
        cycle = "-" if measured["cycle"] is None else str(measured["cycle"])
        difference = modelled["error"] - measured["error"]
        line = (f"{cycle:>5}  {measured['step']:<11}  {measured['copier']:>6}  {modelled['law']:<12}  {measured['sampled']:+7.1f}"
                f"  {modelled['sampled']:+7.1f}  {measured['error']:+6.3f}  {modelled['error']:+6.3f}")
        if apart:
            lines.append(line + "  apart")
            continue
        line += f"  {difference:+10.3f}"
        differences.append((measured["step"], measured["sampled"], difference))
        if "residue" in measured:
            residue = modelled["residue"] - measured["residue"]
            line += f"  {measured['residue']:+11.3f}  {modelled['residue']:+6.3f}  {residue:+10.3f}"
            differences.append(("cycle", measured["sampled"], residue))
        lines.append(line)
    return lines, differences


def kind_means(differences):
    """Mean difference model minus transistors of each kind of transfer, and of the cycle errors, in LSB:
    over all, where the sampled current is negative, and where it is not."""
    lines = []
    for kind, steps in list(TRANSFER_KINDS.items()) + [("cycle error", ("cycle",))]:
        found = [(sampled, difference) for step, sampled, difference in differences if step in steps]
        if not found:
            raise FigureError(f"no {kind} transfer to compare")
        parts = []
        for label, chosen in (("all", found), ("sampled below zero", [item for item in found if item[0] < 0]),
                              ("sampled at or above zero", [item for item in found if item[0] >= 0])):
            if chosen:
                mean = sum(difference for _, difference in chosen) / len(chosen)
                parts.append(f"{label} {mean:+.3f} LSB ({len(chosen)})")
        lines.append(f"{kind}: {', '.join(parts)}")
    return lines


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
    table = camber_figures.read_table(folder / "model_convert.txt")
    found = camber_figures.conversions(table, vddd)
    camber_figures.expect(found, len(DC_NAMES), "model convert")
    found = found[:len(DC_NAMES)]
    transistor_rows = {}
    for name, entry in zip(DC_NAMES, found):
        transistor_rows[name] = camber_figures.transfer_errors(table, vddd, entry)
        print(f"model: {name} on transistors, code {entry['code']}")
        for line in camber_figures.transfer_table(transistor_rows[name]):
            print(f"model: {line}")

    # model: the same four inputs, silent as ngspice's devices are in a transient
    vvp = folder / "camber_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "benches/model_tb.sv"),
                    str(ROOT / "rtl/camber_model.sv"), str(ROOT / "rtl/camber_sequencer.sv")], check=True)
    iref = sum(entry["iref"] for entry in found) / len(found)
    (folder / "dc_inputs.txt").write_text("".join(f"{entry['iin']:.9e}\n" for entry in found)
                                          + "".join(f"{value:.9e}\n" for value in MID_INPUTS))
    (folder / "dc_transfers.txt").unlink(missing_ok=True)
    run_model(folder, vvp, "coefficients_silent.txt", "dc", "dc_codes.txt",
              [f"+inputs=dc_inputs.txt", f"+iref={iref:.9e}", "+transfers=dc_transfers.txt"])
    model_codes = linearity.read_codes(folder / "dc_codes.txt", len(DC_NAMES) + len(MID_INPUTS))
    for name, entry, code in zip(DC_NAMES, found, model_codes):
        print(f"model: {name}: {entry['iin'] * 1e6:+.4f} uA, transistors {entry['code']}, model {code}")
        figures[f"agree_{name}_lsb"] = int(code) - entry["code"]
    ideal = [camber_figures.ideal_code(value, iref) for value in MID_INPUTS]
    figures["mid_step_lsb"] = float(model_codes[-1] - model_codes[-2] - (ideal[1] - ideal[0]))

    # model transfers beside the transistors' of the same four inputs
    traced = split_conversions(read_transfers(folder / "dc_transfers.txt"))
    if len(traced) < len(DC_NAMES):
        raise FigureError(f"the model traced {len(traced)} conversions, {len(DC_NAMES)} expected")
    differences = []
    for name, entry, group in zip(DC_NAMES, found, traced):
        print(f"model: {name}, transistor code {entry['code']}")
        lines, found_differences = compare_transfers(transistor_rows[name], model_errors(group, iref), entry["code"])
        differences += found_differences
        for line in lines:
            print(f"model: {line}")
    print("model: mean difference model minus transistors, over the four conversions")
    for line in kind_means(differences):
        print(f"model: {line}")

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
