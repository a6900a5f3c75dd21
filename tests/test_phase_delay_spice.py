"""Phase delay netlist writer"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import phase_delay_spice  # noqa: E402

EXTRACTED = """* SPICE3 file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A

X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15
C0 VPB Y 0.01774f
C1 A Y 0 **FLOATING
"""

KIT = """.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND A X VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


def test_extracted_devices_and_capacitors(tmp_path):
    path = tmp_path / "inv.spice"
    path.write_text(EXTRACTED)
    lines = phase_delay_spice.read_extracted(path)
    print(f"read {len(lines)} lines")
    assert len(lines) == 4
    assert lines[1].endswith("w=1 l=0.15")
    assert lines[2:] == ["C0 A Y 0", "C1 VPB Y 0.01774f"]


@pytest.mark.parametrize("line", ["R0 A Y 10", "D0 VNB Y sky130_fd_pr__diode_pw2nd_05v5", ".subckt inv A Y"])
def test_unexpected_line_stops(tmp_path, line):
    path = tmp_path / "inv.spice"
    path.write_text(EXTRACTED + line + "\n")
    with pytest.raises(SystemExit):
        phase_delay_spice.read_extracted(path)


def test_no_devices_stops(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\nC0 A Y 1f\n")
    with pytest.raises(SystemExit):
        phase_delay_spice.read_extracted(path)


def test_kit_ports_and_device_counts(tmp_path):
    path = tmp_path / "kit.spice"
    path.write_text(KIT)
    ports, devices = phase_delay_spice.read_kit_cells(path, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"})
    print(f"ports {ports}, devices {devices}")
    assert ports["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert devices == {"sky130_fd_sc_hd__inv_1": 2, "sky130_fd_sc_hd__buf_1": 1}
    with pytest.raises(SystemExit):
        phase_delay_spice.read_kit_cells(path, {"sky130_fd_sc_hd__inv_2"})
