"""Phase margins from loop gains"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import loop_figures  # noqa: E402


def two_pole(gain, first, second, sign=1):
    return lambda frequency: sign * gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def sweep(loop, start=10.0, stop=1e10, points_per_decade=20):
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    frequencies = [start * 10 ** (index / points_per_decade) for index in range(count)]
    return frequencies, [loop(frequency) for frequency in frequencies]


def exact_margin(loop, low=1.0, high=1e12):
    """Bisection on log frequency for |T| = 1, then the phase there."""
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    phase = math.degrees(math.atan2(loop(unity).imag, loop(unity).real))
    return 180 + phase, unity


def write(path, loop, **options):
    frequencies, gains = sweep(loop, **options)
    rows = [f"{f:.10e} {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(frequencies, gains)]
    path.write_text("frequency f gain_re gain_im\n" + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("second", [1e6, 1e7, 1e8])
def test_two_pole_margin(second):
    print(f"two poles, the second at {second:g} Hz")
    loop = two_pole(1000, 1e3, second)
    margin, unity = loop_figures.phase_margin(*sweep(loop))
    expected, expected_unity = exact_margin(loop)
    assert margin == pytest.approx(expected, abs=0.5)
    assert unity == pytest.approx(expected_unity, rel=0.02)


def test_single_pole_is_ninety_degrees():
    margin, unity = loop_figures.phase_margin(*sweep(two_pole(1000, 1e3, 1e15)))
    assert margin == pytest.approx(90, abs=0.5)
    assert unity == pytest.approx(1e6, rel=0.02)


def test_third_pole_takes_margin_away():
    loop = lambda f: two_pole(1000, 1e3, 1e6)(f) / (1 + 1j * f / 1e6)
    margin, _ = loop_figures.phase_margin(*sweep(loop))
    expected, _ = exact_margin(loop)
    assert margin == pytest.approx(expected, abs=0.5)
    assert margin < exact_margin(two_pole(1000, 1e3, 1e6))[0] - 20


def test_positive_feedback_fails():
    with pytest.raises(loop_figures.LoopError):
        loop_figures.phase_margin(*sweep(two_pole(1000, 1e3, 1e7, sign=-1)))


def test_gain_below_one_fails():
    with pytest.raises(loop_figures.LoopError):
        loop_figures.phase_margin(*sweep(two_pole(0.5, 1e3, 1e7)))


def test_no_crossing_in_the_sweep_fails():
    with pytest.raises(loop_figures.LoopError):
        loop_figures.phase_margin(*sweep(two_pole(1e6, 1e3, 1e12), stop=1e5))


def write_all(folder, margins):
    for name, second in margins.items():
        write(folder / name, two_pole(1000, 1e3, second))


def test_worst_of_each_loop_in_both_orders(tmp_path):
    print("rail at light and heavy load, each the worse in turn")
    common = {"booster_n_p20.txt": 1e8, "booster_p_m20.txt": 1e8, "comparator.txt": 1e8}
    worse, better = exact_margin(two_pole(1000, 1e3, 1e6))[0], exact_margin(two_pole(1000, 1e3, 1e8))[0]
    write_all(tmp_path, common | {"rail_light.txt": 1e6, "rail_heavy.txt": 1e8})
    assert loop_figures.figures(tmp_path)["pm_rail_deg"] == pytest.approx(worse, abs=0.5)
    write_all(tmp_path, common | {"rail_light.txt": 1e8, "rail_heavy.txt": 1e6})
    found = loop_figures.figures(tmp_path)
    assert found["pm_rail_deg"] == pytest.approx(worse, abs=0.5)
    assert found["pm_booster_n_deg"] == pytest.approx(better, abs=0.5)


def test_missing_file_fails(tmp_path):
    write_all(tmp_path, {"booster_n_p20.txt": 1e8, "booster_p_m20.txt": 1e8, "comparator.txt": 1e8, "rail_light.txt": 1e8})
    with pytest.raises(loop_figures.LoopError):
        loop_figures.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "comparator.txt", two_pole(1000, 1e3, 1e7))
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "q", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(loop_figures.LoopError):
        loop_figures.read_loop(path)
    path.write_text("frequency f gain_re\n1 1 1\n2 2 2\n")
    with pytest.raises(loop_figures.LoopError):
        loop_figures.read_loop(path)


def test_command_line(tmp_path, capsys):
    write_all(tmp_path, {name: 1e8 for name in ("booster_n_p20.txt", "booster_p_m20.txt", "comparator.txt", "rail_light.txt", "rail_heavy.txt")})
    assert loop_figures.main([str(tmp_path)]) == 0
    assert "pm_rail_deg = " in capsys.readouterr().out
    assert loop_figures.main([str(tmp_path / "absent")]) == 1
