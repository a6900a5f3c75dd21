"""Fingers and dummies of an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from merge_extracted_devices import NetlistError, lean_netlist  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"
TOOL = ROOT / "tools" / "merge_extracted_devices.py"


def devices(netlist):
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X"):
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[5:] if "=" in field))
    return found


def test_known_fingers():
    print("merging three fingers of one device, one of them drawn with drain and source swapped")
    netlist, counts = lean_netlist(CASE.read_text())
    assert counts == {"devices": 10, "shorted": 2, "kept": 6}
    terminals, parameters = devices(netlist)["X1"]
    assert terminals == ["VCOP", "gp", "dp", "VWELL"]
    assert (parameters["m"], parameters["mult"]) == ("3", "3")

    # VCOP side of X1, X3 (its source) and X5, then the dp side
    assert float(parameters["ad"]) == pytest.approx((0.725 + 0.3 + 0.5) / 3)
    assert float(parameters["pd"]) == pytest.approx((5.29 + 2 + 4) / 3)
    assert float(parameters["as"]) == pytest.approx((0.725 + 1.2 + 2.0) / 3)
    assert float(parameters["ps"]) == pytest.approx((5.29 + 6 + 9) / 3)
    assert parameters["w"] == "5" and parameters["l"] == "1"


def test_unlike_devices_kept_apart():
    print("keeping apart devices of another width, gate, body or model, and a lone device unmultiplied")
    found = devices(lean_netlist(CASE.read_text())[0])
    assert sorted(found) == ["X0", "X1", "X10", "X6", "X7", "X8", "X9"]
    for name in ("X0", "X6", "X7", "X8", "X9"):
        assert "m" not in found[name][1] and "mult" not in found[name][1]
    assert "X2" not in found and "X4" not in found


def test_other_elements_untouched():
    print("passing the capacitors and the subcircuit lines through")
    netlist = lean_netlist(CASE.read_text())[0]
    assert "X10 gn VSSA sky130_fd_pr__cap_mim_m3_1 l=19 w=19" in netlist
    assert "Cw0 gn VSSA 1.96245e-15" in netlist
    assert netlist.splitlines()[1].startswith(".subckt camber_copier")
    assert netlist.rstrip().endswith(".ends")


def test_script_writes_target(tmp_path):
    print("running the script on the case")
    target = tmp_path / "out" / "camber_copier.spice"
    result = subprocess.run([sys.executable, str(TOOL), str(CASE), str(target)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "10 MOSFETs, 2 shorted dummies dropped, 6 instances" in result.stdout
    assert "m=3" in target.read_text()


@pytest.mark.parametrize("text", [
    "",
    "X1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n",
    ".subckt cell a b\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n",
    ".subckt cell a b\nX1 a b a sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n.ends\n",
    ".subckt cell a b\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 w=1 l=1\n.ends\n",
    ".subckt cell a b\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=x pd=1 as=1 ps=1 w=1 l=1\n.ends\n",
    ".subckt cell a b\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2\n.ends\n",
    ".subckt cell a b\nX1 a b c d sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1\n+ sa=0\n.ends\n",
    ".subckt cell a b\nC1 a b 1f\n.ends\n",
])
def test_garbled_netlist_fails(text):
    print("refusing an empty, unended or multiplied netlist, a short or garbled MOSFET, or none")
    with pytest.raises(NetlistError):
        lean_netlist(text)


def test_missing_file_fails(tmp_path):
    print("refusing a missing extraction")
    result = subprocess.run([sys.executable, str(TOOL), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_scale_suffix_read():
    print("reading a perimeter written with a scale suffix")
    text = ".subckt cell a b\nX1 a b c b sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1.5k w=1 l=1\n" \
           "X2 c b a b sky130_fd_pr__nfet_01v8 ad=1 pd=500 as=1 ps=1 w=1 l=1\n.ends\n"
    parameters = devices(lean_netlist(text)[0])["X1"][1]
    assert float(parameters["ps"]) == pytest.approx(1000.0)
    assert float(parameters["pd"]) == pytest.approx(1.0)
