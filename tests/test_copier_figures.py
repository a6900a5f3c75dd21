"""Worst-case figures of the copier bench"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import copier_figures  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "copier_bench.log"


def lines():
    return CASE.read_text().splitlines(keepends=True)


def run(path, capsys):
    status = copier_figures.main([str(path)])
    return status, capsys.readouterr()


def figures_of(text_lines):
    return copier_figures.figures(*copier_figures.read_log(text_lines))


def test_known_answer(tmp_path, capsys):
    status, out = run(CASE, capsys)
    assert status == 0
    # least margin 0.0153 V at hold_nc_p_b; largest noise 39.0625 nA = 1 LSB at held 0
    assert "sat_margin_mv = 15.3\n" in out.out
    assert "noise_lsb = 1\n" in out.out
    result = figures_of(lines())
    assert result["sat_margin_at"] == "hold_nc_p_b"
    assert result["noise_at"] == "0"


def test_least_margin_picked_in_both_orders():
    text = lines()
    # a lower margin on copier A of the same window wins, whichever comes first in the log
    low_a = [line.replace("hold_nc_p_a         =  2.000000e-01", "hold_nc_p_a         =  -4.000000e-02") for line in text]
    assert figures_of(low_a)["sat_margin_mv"] == pytest.approx(-40.0)
    assert figures_of(low_a)["sat_margin_at"] == "hold_nc_p_a"
    assert figures_of(list(reversed(low_a)))["sat_margin_mv"] == pytest.approx(-40.0)
    # unequal values swapped between the two copiers
    swapped = [line.replace("hold_nc_p_b         =  1.530000e-02", "hold_nc_p_b         =  2.000000e-01")
               .replace("hold_nc_p_a         =  2.000000e-01", "hold_nc_p_a         =  1.530000e-02") for line in text]
    assert figures_of(swapped)["sat_margin_mv"] == pytest.approx(15.3)
    assert figures_of(swapped)["sat_margin_at"] == "hold_nc_p_a"


def test_largest_noise_picked_in_both_orders():
    text = lines()
    loud_first = [line.replace("noise_hold_na -20u 12.5", "noise_hold_na -20u 78.125") for line in text]
    assert figures_of(loud_first)["noise_lsb"] == pytest.approx(2.0)
    assert figures_of(loud_first)["noise_at"] == "-20u"
    loud_last = [line.replace("noise_hold_na 20u 20", "noise_hold_na 20u 78.125") for line in text]
    assert figures_of(loud_last)["noise_lsb"] == pytest.approx(2.0)
    assert figures_of(loud_last)["noise_at"] == "20u"


def test_sign_of_margin_kept():
    # a negative margin must stay negative (a device out of saturation), not its magnitude
    text = [line.replace("hold_nc_p_b         =  1.530000e-02", "hold_nc_p_b         =  -1.530000e-02") for line in lines()]
    assert figures_of(text)["sat_margin_mv"] == pytest.approx(-15.3)


@pytest.mark.parametrize("garble", [
    lambda text: [line for line in text if not line.startswith("hold_pc_m_b")],  # a margin missing
    lambda text: [line for line in text if "noise_hold_na 0 " not in line],  # a noise missing
    lambda text: [line.replace("2.000000e-01 at", "nan at", 1) if line.startswith("sample_p_m_a") else line for line in text],
    lambda text: [line.replace("12.5", "twelve") for line in text],  # not a number
    lambda text: text[: len(text) // 2],  # truncated log
    lambda text: text + ["noise_hold_na 20u 20\n"],  # repeated
    lambda text: [line.replace("noise_hold_na 20u 20", "noise_hold_na 20u") for line in text],  # short line
])
def test_garbled_log_fails(tmp_path, capsys, garble):
    path = tmp_path / "run.log"
    path.write_text("".join(garble(lines())))
    status, out = run(path, capsys)
    assert status == 1
    assert "Error" in out.err
    assert "sat_margin_mv" not in out.out


def test_missing_file_fails(tmp_path, capsys):
    status, out = run(tmp_path / "absent.log", capsys)
    assert status == 1
    assert "Error" in out.err
