#!/usr/bin/env python3
"""Model check of the phase delay's devices"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# process corner, temperature and logic supply of each analog corner
CORNERS = {"tt": (27, 1.8), "ss": (-20, 1.62), "ff": (85, 1.98)}

# signoff simulates with the combined models, and libs.tech/ngspice holds the kit's other set
LIBRARIES = ("ngspice", "combined")

PORTS = 21
FATAL = re.compile(r"^Fatal:", re.M)
CHECKED = re.compile(r"^Checking parameters for .*model (\S+)$", re.M)


def failed_models(log):
    """Models whose parameter check reported a fatal value."""
    headers = list(CHECKED.finditer(log))
    found = []
    for index, header in enumerate(headers):
        end = headers[index + 1].start() if index + 1 < len(headers) else len(log)
        if FATAL.search(log, header.end(), end):
            found.append(header.group(1))
    return found


def deck(library, corner, netlist):
    temp, supply = CORNERS[corner]
    inputs = " ".join(f"in{index}" for index in range(9))
    outputs = " ".join(f"out{index}" for index in range(PORTS - 9))
    lines = [
        f"* phase delay devices at {corner} ({library} models)",
        f".lib {library} {corner}",
        f".include {netlist}",
        f".temp {temp}",
        f"VDDD vddd 0 {supply}",
        *(f"V{index} in{index} 0 0" for index in range(9)),
        f"Xphase {inputs} {outputs} vddd 0 camber_phase_delay",
        ".control",
        "set num_threads=1",
        "op",
        "print v(out0)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="cells/camber_phase_delay.spice")
    parser.add_argument("--out", default="build/phase_models")
    parser.add_argument("--library", choices=LIBRARIES, nargs="+", default=list(LIBRARIES))
    parser.add_argument("--corner", choices=list(CORNERS), nargs="+", default=list(CORNERS))
    options = parser.parse_args()

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech"
    netlist = Path(options.netlist).resolve()
    if not netlist.is_file():
        sys.exit(f"error: no {netlist}")

    failed = 0
    for library in options.library:
        for corner in options.corner:
            folder = Path(options.out) / f"{library}_{corner}"
            folder.mkdir(parents=True, exist_ok=True)
            text = deck(kit / library / "sky130.lib.spice", corner, netlist)
            (folder / "check.sp").write_text(text)

            # Run without ng_nomodcheck, and away from any .spiceinit that sets it
            print(f"checking {library} models at {corner} in {folder}")
            result = subprocess.run(["ngspice", "-b", "-n", "check.sp"], cwd=folder, capture_output=True, text=True)
            log = result.stdout + result.stderr
            (folder / "check.log").write_text(log)

            fatal = len(FATAL.findall(log))
            models = failed_models(log)
            ran = result.returncode == 0 and "v(out0) =" in log and "aborted" not in log
            print(f"  {'ran' if ran else 'did not run'}, {fatal} fatal parameters"
                  + (f" in {', '.join(models)}" if fatal else ""))
            failed += fatal > 0 or not ran

    print("every device passes the model check" if not failed else f"{failed} checks failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
