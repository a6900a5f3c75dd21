#!/usr/bin/env python3
"""Copier noise breakdown"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

LSB_NA = 39.0625
BOLTZMANN = 1.380649e-23
HELD = ["20u", "-20u"]
RUNS = ["sample", "hold"]
STARTS = {"100k": 1e5, "2meg": 2e6}
CLOCKS = [100e-9, 200e-9]

GROUPS = [
    "sampler memory N", "sampler memory P", "sampler cascodes", "sampler switches", "sampler boosters",
    "holder memory N", "holder memory P", "holder rest", "idle copiers", "input and transfer switches",
    "bias", "regulator", "reference", "bench sources",
]
REGULATOR = {"xrt", "xra", "xrb", "xrld", "xrlo", "xpass", "xsleep", "xrz", "xupg", "xgcop", "xrp", "xrn",
             "xgj"} | {"xmj%d" % unit for unit in range(1, 11)}
SOURCE = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(thermal|1overf)$")
MODELS = {"xmn": "nfet_01v8", "xmp": "pfet_01v8_lvt", "xmnc": "nfet_01v8", "xmpc": "pfet_01v8_lvt"}


class NoiseError(Exception):
    pass


def device(copier, name):
    return "@m.%s.%s.msky130_fd_pr__%s" % (copier, name, MODELS[name])


# set the sample and hold runs as the copier bench does
SAMPLE = """alter @vsa[pulse] = [ {high} {high} 0 1n 1n 1 2 ]
alter @vein[pulse] = [ {high} {high} 0 1n 1n 1 2 ]
alter @veind[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vta[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vsb[pulse] = [ {high} {high} 0 1n 1n 1 2 ]
alter @vsh[pulse] = [ {high} {high} 0 1n 1n 1 2 ]
alter @vth[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @iinb[pwl] = [ 0 {held} 1 {held} ]
alter rkn = 1e15
alter rkp = 1e15
op
set gate_n = $&v(gna)
set gate_p = $&v(gpa)
alter @gna[gain] = $&{an}[gm]
alter @gpa[gain] = $&{ap}[gm]
"""

HOLD = """alter vkn dc = $gate_n
alter vkp dc = $gate_p
alter rkn = 1e9
alter rkp = 1e9
alter @vsa[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vein[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @veind[pulse] = [ {high} {high} 0 1n 1n 1 2 ]
alter @vta[pulse] = [ {high} {high} 0 1n 1n 1 2 ]
op
alter @gnb[gain] = $&{bn}[gm]
alter @gpb[gain] = $&{bp}[gm]
"""

# Opening the sampler's switches would float its gates, so keepers hold them at the sampled voltages.
PROBES = """* capacitance probes and keepers for copier B
IXA 0 xa DC 0 AC 0
IXB 0 xb DC 0 AC 0
IGNA 0 gna DC 0 AC 0
IGPA 0 gpa DC 0 AC 0
IGNB 0 gnb DC 0 AC 0
IGPB 0 gpb DC 0 AC 0
RKNB gnb keepb_n 1e15 noisy=0
VKNB keepb_n 0 0
RKPB gpb keepb_p 1e15 noisy=0
VKPB keepb_p 0 0
"""


def sampler(run):
    return "xa" if run == "sample" else "xb"


def tag(run, held):
    return "%s_%s" % (run, held.replace("-", "m"))


def setup(run, held, high):
    names = dict(an=device("xa", "xmn"), ap=device("xa", "xmp"), bn=device("xb", "xmn"), bp=device("xb", "xmp"))
    text = SAMPLE.format(high=high, held=held, **names)
    if run == "hold":
        text += HOLD.format(high=high, **names)
    copier = sampler(run)
    for name in ("xmn", "xmp"):
        for value in ("gm", "id", "vds", "vdsat", "gds"):
            text += "echo op %s %s.%s %s $&%s[%s]\n" % (tag(run, held), copier, name, value, device(copier, name), value)
    return text


def noise_deck(netlist, high, sweep, write_spectra, starts, conditions):
    lines = [netlist, ".control", "set num_threads=1", "set filetype=ascii"]
    for run, held in conditions:
        lines.append(setup(run, held, high))
        out = "held_a" if run == "sample" else "held_b"
        for index, start in enumerate(starts):
            lines.append("noise v(%s) iinb %s %s 10g 1" % (out, sweep, start) if start else
                         "noise v(%s) iinb %s 1" % (out, sweep))
            lines.append("print all > %s_%s.txt" % (tag(run, held), start or "loop"))
            if write_spectra and index == 0:
                lines.append("setplot previous")
                lines.append("write %s.raw" % tag(run, held))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(netlist, high):
    lines = [netlist + PROBES, ".control", "set num_threads=1"]
    for held in HELD:
        for run in RUNS:
            copier = sampler(run)
            letter = copier[1]
            lines.append(setup(run, held, high))
            keep = ("n", "p") if run == "sample" else ("nb", "pb")

            # open the sampler's switches with its gates kept where they sampled
            lines.append("alter vk%s dc = $&v(gn%s)" % (keep[0], letter))
            lines.append("alter vk%s dc = $&v(gp%s)" % (keep[1], letter))
            lines.append("alter rk%s = 1e9\nalter rk%s = 1e9" % keep)
            lines.append("alter @vs%s[pulse] = [ 0 0 0 1n 1n 1 2 ]\nop" % letter)
            for probe, node in (("ix", "x"), ("ign", "gn"), ("igp", "gp")):
                lines.append("alter @%s%s[acmag] = 1" % (probe, letter))
                lines.append("ac lin 1 10meg 10meg")
                lines.append("let c = imag(1/v(%s%s))/(2*pi*1e7)" % (node, letter))
                lines.append("echo cap %s %s $&c" % (tag(run, held), node))
                lines.append("alter @%s%s[acmag] = 0" % (probe, letter))
            lines.append("alter rk%s = 1e15\nalter rk%s = 1e15" % keep)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def quiet_models(netlist, cells):
    """Copies of the memory devices with channel and flicker noise off, and copiers that use them."""
    models = re.search(r"^\.include\s+(\S*models_fet\.spice)", netlist, re.M)
    if not models:
        raise NoiseError("the run deck includes no models_fet.spice")
    kit = Path(models.group(1)).read_text()
    blocks = []
    for name in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt"):
        start = re.search(r"^\.subckt\s+%s\s" % name, kit, re.M).start()
        end = kit.index(".ends %s" % name, start) + len(".ends %s" % name)
        block = kit[start:end]
        block = re.sub(r"^(\.subckt\s+)%s\s" % name, r"\g<1>%s_quiet " % name, block, flags=re.M)
        block = block.replace(".ends %s" % name, ".ends %s_quiet" % name)

        # Switch the channel noise off by tnoimod 0 with ntnoi 0, and the flicker noise by noia, noib and noic 0.
        # Only noise parameters change, so the operating point is that of the kit's device.
        block = re.sub(r"\btnoimod\s*=\s*\S+", "tnoimod = 0", block)
        block = re.sub(r"\bntnoi\s*=\s*\S+", "ntnoi = 0", block)
        for parameter in ("noia", "noib", "noic"):
            block = re.sub(r"\b%s\s*=\s*\S+" % parameter, "%s = 0" % parameter, block)
        blocks.append(block)
    start = cells.index(".subckt camber_copier_open ")
    copier = cells[start:cells.index(".ends", start) + len(".ends")]
    for side, line, model in (("n", "XMN", "nfet_01v8"), ("p", "XMP", "pfet_01v8_lvt")):
        block = copier.replace("camber_copier_open", "camber_copier_open_quiet_" + side)
        block = re.sub(r"^(%s .*?sky130_fd_pr__%s) " % (line, model), r"\1_quiet ", block, flags=re.M)
        blocks.append(block)
    return "\n".join(blocks) + "\n"


def read_noise2(path):
    """The integrated total and each device's sources, in A rms, from 'print all' of a noise2 plot."""
    total, devices = None, {}
    for line in Path(path).read_text().splitlines():
        found = re.match(r"(onoise_total\S*)\s*=\s*(\S+)", line)
        if not found:
            continue
        name, value = found.group(1), float(found.group(2))
        if name == "onoise_total":
            total = value
            continue
        key = name[len("onoise_total"):].lstrip("._")
        source = SOURCE.search(key)
        if source:
            devices.setdefault(key[:source.start()], {})[source.group(1) or source.group(2)] = value
        else:
            devices.setdefault(key, {})["all"] = value
    if total is None:
        raise NoiseError("%s: no onoise_total" % path)
    return total, devices


def group(name, run):
    """The group of a noise source for the sampler of this run."""
    path = name.split(".")
    if path[0] in ("m", "r"):
        path = path[1:]
    top, leaf = path[0], path[1] if len(path) > 1 else ""
    role = "sampler" if top == sampler(run) else "holder" if run == "hold" and top == "xa" else None
    if role:
        if leaf in ("xmn", "xmp"):
            return "%s memory %s" % (role, leaf[-1].upper())
        if role == "holder":
            return "holder rest"
        if leaf in ("xmnc", "xmpc"):
            return "sampler cascodes"
        if leaf.startswith(("xs", "xw")) or re.match(r"xd([np][np]|[123][np])$", leaf):
            return "sampler switches"
        if leaf.startswith("xb"):
            return "sampler boosters"
        raise NoiseError("no group for %s" % name)
    if top in ("xa", "xb", "xh"):
        return "idle copiers"
    if top == "xbias":
        return "regulator" if path[2] in REGULATOR else "bias"
    if top == "xref":
        return "reference"
    if top in ("xin", "xind", "xta", "xth"):
        return "input and transfer switches"
    return "bench sources"


def breakdown(path, run):
    """Variance and flicker variance by group; stops if the groups do not add up to the total."""
    total, devices = read_noise2(path)
    groups = {}
    for name, sources in devices.items():
        if "all" in sources:
            variance = sources["all"] ** 2
        else:
            variance = sum(value ** 2 for value in sources.values())
        flicker = sources.get("1overf", 0.0) ** 2
        entry = groups.setdefault(group(name, run), [0.0, 0.0])
        entry[0] += variance
        entry[1] += flicker
    summed = sum(entry[0] for entry in groups.values())
    if abs(math.sqrt(summed) / total - 1) > 0.01:
        raise NoiseError("%s: groups add up to %.3g A, total %.3g A" % (path, math.sqrt(summed), total))
    return total, groups


def read_raw(path):
    """Names and rows of an ascii raw file of real vectors."""
    lines = Path(path).read_text().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    rows = [values[index:index + count] for index in range(0, len(values), count)]
    return names, rows


def spectra(path, run):
    """Frequencies, the total density and each group's density (A^2/Hz), and each device source's density."""
    names, rows = read_raw(path)
    frequency = [row[0] for row in rows]
    total = [row[names.index("onoise_spectrum")] ** 2 for row in rows]
    groups, sources = {}, {}
    for column, name in enumerate(names):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        key = name[len("onoise"):].lstrip("._")
        density = [row[column] ** 2 for row in rows]
        if SOURCE.search(key):
            sources[key] = density
            continue
        name_group = group(key, run)
        groups[name_group] = [a + b for a, b in zip(groups.get(name_group, [0.0] * len(rows)), density)]
    return frequency, total, groups, sources


def integrate(frequency, density, low=0.0, high=math.inf, weight=None):
    """Trapezoids in log frequency of f S(f), between low and high."""
    result = 0.0
    for index in range(1, len(frequency)):
        f0, f1 = frequency[index - 1], frequency[index]
        if f0 < low * 0.999 or f1 > high * 1.001:
            continue
        s0, s1 = density[index - 1], density[index]
        if weight:
            s0, s1 = s0 * weight(f0), s1 * weight(f1)
        result += 0.5 * (s0 * f0 + s1 * f1) * math.log(f1 / f0)
    return result


def transfer(frequency, density):
    """-3 dB frequency, peak (dB) and its frequency, and noise bandwidth of density / density[0]."""
    gain = [value / density[0] for value in density]
    peak = max(range(len(gain)), key=lambda index: gain[index])
    below = next(index for index, value in enumerate(gain) if value < 0.5)
    f0, f1 = math.log(frequency[below - 1]), math.log(frequency[below])
    corner = math.exp(f0 + (f1 - f0) * (gain[below - 1] - 0.5) / (gain[below - 1] - gain[below]))
    bandwidth = sum(0.5 * (gain[index] + gain[index - 1]) * (frequency[index] - frequency[index - 1])
                    for index in range(1, len(gain)))
    return corner, 10 * math.log10(gain[peak]), frequency[peak], bandwidth


def ngspice(deck, folder, name, init):
    (folder / ".spiceinit").write_text(init)
    (folder / name).write_text(deck)
    with open(folder / (name + ".log"), "w") as log:
        subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT, check=True)
    return (folder / (name + ".log")).read_text()


def table(rows, header):
    lines = ["| " + " | ".join(header) + " |", "|---|" + "---:|" * (len(header) - 1)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the copier bench's run folder at one corner (run.sp, cells.spice)")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    run_folder = Path(args.run).resolve()
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    deck = (run_folder / "run.sp").read_text()
    cells = (run_folder / "cells.spice").read_text()
    netlist = deck.split(".control")[0].replace(".include cells.spice", ".include %s" % (run_folder / "cells.spice"))
    celsius = float(re.search(r"^\.temp\s+(\S+)", deck, re.M).group(1))
    high = re.search(r"^\.param vdd=(\S+)", deck, re.M).group(1)
    kt = BOLTZMANN * (273.15 + celsius)

    # Run ngspice with the settings that signoff gave the bench, because ngbehavior hsa changes the figures.
    init = next((folder / "spice" / ".spiceinit" for folder in run_folder.parents
                 if (folder / "spice" / ".spiceinit").is_file()), None)
    if not init:
        raise NoiseError("no spice/.spiceinit above %s" % run_folder)
    init = init.read_text()
    if not re.search(r"^set num_threads=1$", init, re.M):
        raise NoiseError("the bench's .spiceinit does not set one thread")
    conditions = [(run, held) for held in HELD for run in RUNS]
    report = []

    # break the held noise down from 100 kHz and from 2 MHz
    print("breakdown", flush=True)
    ngspice(noise_deck(netlist, high, "dec 20", True, list(STARTS), conditions), out, "breakdown.sp", init)
    columns, results = [], {}
    for run, held in conditions:
        for start in STARTS:
            column = "%s %s from %s" % (run, held, "0.1 MHz" if start == "100k" else "2 MHz")
            columns.append(column)
            results[column] = breakdown(out / ("%s_%s.txt" % (tag(run, held), start)), run)
    rows = []
    for name in GROUPS:
        rows.append([name] + ["%.1f" % (1e9 * math.sqrt(results[column][1][name][0])) if name in results[column][1]
                              else "" for column in columns])
    rows.append(["total"] + ["%.1f" % (1e9 * results[column][0]) for column in columns])
    rows.append(["memory devices' 1/f"] + ["%.1f" % (1e9 * math.sqrt(sum(
        entry[1] for name, entry in results[column][1].items() if "memory" in name))) for column in columns])
    report.append("Held noise by group (nA rms)\n\n" + table(rows, ["group"] + columns))

    # silence the sampler's non-conducting memory device
    print("quiet non-conducting device", flush=True)
    quiet = quiet_models(netlist, cells)
    rows = []
    for run, held in conditions:
        copier = sampler(run).upper()
        side = "p" if (held == "20u") == (run == "sample") else "n"
        text = re.sub(r"^(%s .*)camber_copier_open$" % copier, r"\1camber_copier_open_quiet_%s" % side,
                      netlist + quiet, flags=re.M)
        name = "quiet_%s.sp" % tag(run, held)
        folder = out / "quiet"
        folder.mkdir(exist_ok=True)
        ngspice(noise_deck(text, high, "dec 20", False, list(STARTS), [(run, held)]), folder, name, init)
        for start in STARTS:
            total, _ = read_noise2(folder / ("%s_%s.txt" % (tag(run, held), start)))
            before = results["%s %s from %s" % (run, held, "0.1 MHz" if start == "100k" else "2 MHz")][0]
            rows.append(["%s %s" % (run, held), "%s.XM%s" % (copier, side.upper()),
                         "0.1 MHz" if start == "100k" else "2 MHz", "%.2f" % (1e9 * before), "%.2f" % (1e9 * total)])
    report.append("Sampler's non-conducting memory device quiet (nA rms)\n\n" +
                  table(rows, ["condition", "quiet device", "from", "as drawn", "quiet"]))

    # measure the sampling loop's capacitances and its memory device's noise transfer
    print("capacitances", flush=True)
    log = ngspice(capacitance_deck(netlist, high), out, "capacitance.sp", init)
    capacitance = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "cap":
            capacitance[(fields[1], fields[2])] = float(fields[3])
    print("loop", flush=True)
    loop = out / "loop"
    loop.mkdir(exist_ok=True)
    log = ngspice(noise_deck(netlist, high, "dec 50 1meg 1g", True, [None], conditions), loop, "loop.sp", init)
    ops = {}
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 5 and fields[0] == "op":
            ops[(fields[1], fields[2], fields[3])] = float(fields[4])
    rows = []
    for run, held in conditions:
        name, copier = tag(run, held), sampler(run)
        gm_n, gm_p = ops[(name, copier + ".xmn", "gm")], ops[(name, copier + ".xmp", "gm")]
        conducting = "xmn" if ops[(name, copier + ".xmn", "id")] > ops[(name, copier + ".xmp", "id")] else "xmp"
        c_n, c_p, c_x = (capacitance[(name, node)] for node in ("gn", "gp", "x"))
        tau = (c_n + c_p + c_x) / (gm_n + gm_p)
        names, rows_raw = read_raw(loop / (name + ".raw"))
        frequency = [row[0] for row in rows_raw]
        thermal = {}
        for member in ("xmn", "xmp"):
            column = names.index("onoise." + device(copier, member)[1:] + ".id")
            thermal[member] = [row[column] ** 2 for row in rows_raw]
        corner, peak, at, bandwidth = transfer(frequency, thermal[conducting])
        gamma_n = thermal["xmn"][0] / (4 * kt * gm_n)
        gamma_p = thermal["xmp"][0] / (4 * kt * gm_p)
        floor = (gm_n + gm_p) * math.sqrt(0.9 * kt / (c_n + c_p + c_x))
        rows.append(["%s %s" % (run, held), conducting.upper(), "%.0f" % (1e6 * gm_n), "%.0f" % (1e6 * gm_p),
                     "%.3f" % (1e12 * c_n), "%.3f" % (1e12 * c_p), "%.3f" % (1e12 * c_x),
                     "%.1f" % (1e-6 / (2 * math.pi * tau)), "%.1f" % (corner / 1e6),
                     "%.2f at %.0f MHz" % (peak, at / 1e6) if peak > 0.01 else "none",
                     "%.1f" % (1e-6 / (4 * tau)), "%.1f" % (bandwidth / 1e6),
                     "%.2f" % gamma_n, "%.2f" % gamma_p, "%.1f" % (1e9 * floor)])
    report.append("Sampling loop: the conducting memory device's drain noise to the held current\n\n" + table(rows, [
        "condition", "conducting", "gm_n uS", "gm_p uS", "Cn pF", "Cp pF", "Cx pF", "1/(2 pi tau) MHz",
        "-3 dB MHz", "peak dB", "1/(4 tau) MHz", "noise bandwidth MHz", "gamma N", "gamma P",
        "gm sqrt(0.9 kT/C) nA"]))

    # weigh the memory devices' noise by 2 sin^2(pi f dt) for each time the bench counts it
    rows = []
    for run, held in conditions:
        frequency, total, groups, _ = spectra(out / (tag(run, held) + ".raw"), run)
        memory = [sum(values) for values in zip(*(groups[name] for name in groups if "memory" in name))]
        whole = integrate(frequency, total)
        own = integrate(frequency, memory)
        row = ["%s %s" % (run, held), "%.1f" % (1e9 * math.sqrt(whole)),
               "%.1f" % (100 * integrate(frequency, total, high=2e6) / whole),
               "%.1f" % (1e9 * math.sqrt(own)), "%.1f" % (100 * integrate(frequency, memory, high=2e6) / own)]
        for clock in CLOCKS:
            cancelled = integrate(frequency, memory, weight=lambda f, dt=clock: 2 * math.sin(math.pi * f * dt) ** 2)
            row.append("%.1f" % (1e9 * math.sqrt(whole - own + cancelled)))
        rows.append(row)
    report.append("Held noise below 2 MHz, and with the memory devices' noise weighted by 2 sin^2(pi f dt)\n\n" +
                  table(rows, ["condition", "total nA", "below 2 MHz %", "memory devices nA", "theirs below 2 MHz %",
                               "weighted, dt 100 ns, nA", "weighted, dt 200 ns, nA"]))

    text = "\n\n".join(report) + "\n"
    (out / "tables.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (NoiseError, subprocess.CalledProcessError) as error:
        print("copier_noise: %s" % error, file=sys.stderr)
        sys.exit(1)
