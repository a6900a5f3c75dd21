"""Converter figures"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import camber_figures as figures  # noqa: E402

SUPPLY = 1.8
CLOCK = 100e-9
MID = 2.5 * 20e-6 / 512
CONVERT_CODES = [(-18e-6, 51), (-6e-6, 358), (8e-6, 716), (18e-6, 972), (-MID, 509), (MID, 514)]
STEP = 1e-9


def write_table(path, conversions, reference=20e-6, ready_at=None, supply_current=-150e-6, power_down_current=-0.4e-6,
                release=0.0, valid_column=True, input_voltage=lambda time: 0.5):
    """A wrdata file with one acquisition and one VALID pulse for each (input current, code) pair."""
    rows, time, start = [], 0.0, 5 * CLOCK
    windows = []
    for index, (current, code) in enumerate(conversions):
        acquire = start + index * 40 * CLOCK
        windows.append((acquire, acquire + 11 * CLOCK, acquire + 40 * CLOCK, current, code))
    stop = windows[-1][2] + 5 * CLOCK
    while time <= stop:
        in3 = any(first <= time < last for first, last, *_ in windows)
        valid = any(done <= time < done + CLOCK for _, _, done, *_ in windows)
        finished = [code for _, _, done, _, code in windows if time >= done]
        code = finished[-1] if finished else 0
        current = [value for first, _, _, value, _ in windows if time >= first - 20 * CLOCK or first == windows[0][0]][-1]
        ready = ready_at is not None and time >= ready_at
        if time >= release:
            supply = supply_current
        elif callable(power_down_current):
            supply = power_down_current(time)
        else:
            supply = power_down_current
        row = [time, SUPPLY * valid, SUPPLY * ready, SUPPLY * in3] + [SUPPLY * (code >> bit & 1) for bit in range(10)]
        rows.append(row + [input_voltage(time), current, reference, supply])
        time += STEP * 10
    names = ["time", "v(valid)", "v(ready)", "v(in3)"] + [f"v(code{bit})" for bit in range(10)] + ["v(iin)", "i(viin)", "i(viref)", "i(vdda)"]
    if not valid_column:
        names[1] = "v(other)"
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")
    return path


def test_ideal_code_known_points():
    print("ideal codes at mid-scale, full scale and -90 %")
    assert figures.ideal_code(0, 20e-6) == pytest.approx(511.5)
    assert figures.ideal_code(20e-6, 20e-6) == pytest.approx(1023.5)
    assert figures.ideal_code(-18e-6, 20e-6) == pytest.approx(50.7)
    assert figures.ideal_code(18e-6, 20e-6) == pytest.approx(972.3)


def test_ideal_code_rejects_bad_reference():
    with pytest.raises(figures.FigureError):
        figures.ideal_code(1e-6, 0)


def test_convert_errors_from_measured_currents(tmp_path):
    print("four conversions with known codes")
    table = figures.read_table(write_table(tmp_path / "convert.txt", CONVERT_CODES))
    found = figures.convert_figures(table, SUPPLY)
    assert found["code_m90"] == 51 and found["code_p90"] == 972
    assert found["err_m90_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert found["err_m30_lsb"] == pytest.approx(0.1, abs=1e-3)
    assert found["err_p40_lsb"] == pytest.approx(-0.3, abs=1e-3)
    assert found["err_p90_lsb"] == pytest.approx(-0.3, abs=1e-3)
    assert found["iavdd_ua"] == pytest.approx(150, rel=1e-3)


def test_mid_scale_step(tmp_path):
    print("codes 5 LSB apart across zero, then 8 apart, then swapped")
    for below, above, step in ((509, 514, 0.0), (508, 516, 3.0), (514, 509, -10.0)):
        codes = CONVERT_CODES[:4] + [(-MID, below), (MID, above)]
        table = figures.read_table(write_table(tmp_path / "convert.txt", codes))
        assert figures.convert_figures(table, SUPPLY)["mid_step_lsb"] == pytest.approx(step, abs=1e-3)


def test_convert_uses_the_measured_reference(tmp_path):
    print("a reference 1 % low moves the ideal code at +90 %")
    table = figures.read_table(write_table(tmp_path / "convert.txt", CONVERT_CODES,
                                           reference=19.8e-6))
    found = figures.convert_figures(table, SUPPLY)
    assert found["err_p90_lsb"] == pytest.approx(972 - (512 * (18 / 19.8 + 1) - 0.5), abs=1e-3)
    assert found["err_m90_lsb"] == pytest.approx(51 - (512 * (-18 / 19.8 + 1) - 0.5), abs=1e-3)


def test_bit_order_and_sign(tmp_path):
    print("codes with unequal high and low halves in both orders")
    table = figures.read_table(write_table(tmp_path / "convert.txt", [(-18e-6, 1), (-6e-6, 512), (8e-6, 1022), (18e-6, 3), (-MID, 1020), (MID, 2)]))
    found = figures.convert_figures(table, SUPPLY)
    assert [found[f"code_{name}"] for name in figures.CONVERT_INPUTS] == [1, 512, 1022, 3, 1020, 2]


def test_zero_against_mid_scale(tmp_path):
    print("zero input read as 512 and as 511")
    for code, error in ((512, 0.5), (511, -0.5), (514, 2.5)):
        table = figures.read_table(write_table(tmp_path / "zero.txt", [(0.0, code)]))
        assert figures.zero_figures(table, SUPPLY) == {"code": code, "err_lsb": error}


def test_wake_figures(tmp_path):
    print("ready time, first code against the settled one, power-down current")
    release = 200e-9
    path = write_table(tmp_path / "wake.txt", [(-7e-6, 330), (-7e-6, 332), (-7e-6, 333)], ready_at=release + 2.2e-6,
                       release=release)
    found = figures.wake_figures(figures.read_table(path), SUPPLY, release, (50e-9, 150e-9))
    assert found["ready_us"] == pytest.approx(2.2, abs=0.02)
    assert found["first_err_lsb"] == -3
    assert found["ipd_ua"] == pytest.approx(0.4, rel=1e-3)
    assert found["pd_iin_excursion_mv"] == pytest.approx(-500, rel=1e-6)
    path = write_table(tmp_path / "wake2.txt", [(-7e-6, 336), (-7e-6, 330), (-7e-6, 333)], ready_at=release + 2.2e-6,
                       release=release)
    assert figures.wake_figures(figures.read_table(path), SUPPLY, release, (50e-9, 150e-9))["first_err_lsb"] == 3


def test_power_down_worst_window(tmp_path):
    print("power-down current and input excursion, worst of two windows in both orders")
    release = 400e-9
    for low_first in (True, False):
        def current(time):
            first = time < 200e-9
            return -0.3e-6 if first == low_first else -0.9e-6

        def voltage(time):
            first = time < 200e-9
            return -0.08 if first == low_first else SUPPLY + 0.02

        path = write_table(tmp_path / "wake.txt", [(-7e-6, 330), (-7e-6, 332), (-7e-6, 333)], ready_at=release + 2.2e-6,
                           release=release, power_down_current=current, input_voltage=voltage)
        found = figures.wake_figures(figures.read_table(path), SUPPLY, release, (50e-9, 150e-9, 250e-9, 350e-9))
        assert found["ipd_ua"] == pytest.approx(0.9, rel=1e-3)
        assert found["pd_iin_excursion_mv"] == pytest.approx(80, rel=1e-3)


def test_input_above_supply_counts(tmp_path):
    print("an input above the supply is an excursion of the same size as one below VSSA")
    release = 400e-9
    path = write_table(tmp_path / "wake.txt", [(-7e-6, 330), (-7e-6, 332), (-7e-6, 333)], ready_at=release + 2.2e-6,
                       release=release, input_voltage=lambda time: SUPPLY + 0.15)
    found = figures.wake_figures(figures.read_table(path), SUPPLY, release, (50e-9, 150e-9))
    assert found["pd_iin_excursion_mv"] == pytest.approx(150, rel=1e-3)


def test_power_down_windows_are_checked(tmp_path):
    print("an odd count of bounds, an empty window or one past the release fails")
    release = 200e-9
    table = figures.read_table(write_table(tmp_path / "wake.txt", [(-7e-6, 330), (-7e-6, 332), (-7e-6, 333)],
                                           ready_at=release + 2.2e-6, release=release))
    for bounds in ((50e-9,), (150e-9, 50e-9), (50e-9, 250e-9)):
        with pytest.raises(figures.FigureError):
            figures.wake_figures(table, SUPPLY, release, bounds)


def test_crossing_direction():
    time, values = [0, 1, 2, 3, 4], [0, 2, 2, 0, 0]
    assert figures.crossings(time, values, 1) == [0.5]
    assert figures.crossings(time, values, 1, rising=False) == [2.5]


def test_missing_file_fails(tmp_path):
    with pytest.raises(figures.FigureError):
        figures.read_table(tmp_path / "absent.txt")


def test_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "convert.txt", [(-18e-6, 51)])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.FigureError):
        figures.read_table(path)


def test_short_line_fails(tmp_path):
    path = write_table(tmp_path / "convert.txt", [(-18e-6, 51)])
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(figures.FigureError):
        figures.read_table(path)


def test_missing_column_fails(tmp_path):
    table = figures.read_table(write_table(tmp_path / "convert.txt", [(-18e-6, 51)], valid_column=False))
    with pytest.raises(figures.FigureError):
        figures.convert_figures(table, SUPPLY)


def test_too_few_conversions_fail(tmp_path):
    table = figures.read_table(write_table(tmp_path / "convert.txt", [(-18e-6, 51), (-6e-6, 358)]))
    with pytest.raises(figures.FigureError):
        figures.convert_figures(table, SUPPLY)


def test_command_line_prints_figures(tmp_path, capsys):
    path = write_table(tmp_path / "zero.txt", [(0.0, 512)])
    assert figures.main(["zero", str(path), "--supply", str(SUPPLY)]) == 0
    assert "err_lsb = 0.5" in capsys.readouterr().out
    assert figures.main(["zero", str(tmp_path / "absent.txt"), "--supply", str(SUPPLY)]) == 1
