"""Violations, slacks and tap delays of the routed camber logic"""

import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import flow_figures  # noqa: E402
from camber_figures import FigureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ROUTE = CASES / "flow_route.json"
DRC = CASES / "flow_drc.lyrdb"
SLOW_HOT = CASES / "flow_slow_hot.rpt"
SLOW_COLD = CASES / "flow_slow_cold.rpt"
FAST_COLD = CASES / "flow_fast_cold.rpt"
FAST_HOT = CASES / "flow_fast_hot.rpt"
SLOW = [SLOW_HOT, SLOW_COLD]
FAST = [FAST_COLD, FAST_HOT]


def figures_of(route=ROUTE, drc=DRC, slow=SLOW, fast=FAST):
    return flow_figures.flow_figures(route, drc, {"slow": slow, "fast": fast})


def run(capsys, route=ROUTE, drc=DRC, slow=SLOW, fast=FAST):
    status = flow_figures.main(["--route", str(route), "--drc", str(drc), "--slow", *map(str, slow),
                                "--fast", *map(str, fast)])
    return status, capsys.readouterr().out


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def edited(tmp_path, case, old, new, count=1):
    text = case.read_text()
    assert text.count(old) >= count
    return write(tmp_path, case.name, text.replace(old, new, count))


def section(case, name):
    """The lines of one section of a case, header included."""
    lines = case.read_text().splitlines(keepends=True)
    start = lines.index(f"== {name}\n")
    stop = next(index for index in range(start + 1, len(lines)) if lines[index].startswith("== "))
    return lines, start, stop


def test_known_answer(capsys):
    status, out = run(capsys)
    assert status == 0
    # route 3, KLayout 2, antenna 1 net and 2 pins, slew 1 (slow, hot) and capacitance 2 (fast, cold),
    # 2 unconstrained (slow, hot); each corner's worst slack and extreme taps come from either of its libraries
    for line in ["violations = 13", "route_drc_violations = 3", "klayout_drc_violations = 2", "antenna_violations = 3",
                 "drv_violations_slow = 1", "drv_violations_fast = 2", "check_warnings_slow = 2",
                 "check_warnings_fast = 0", "setup_slack_slow_ns = 2.9288", "setup_slack_fast_ns = 4.335",
                 "hold_slack_slow_ns = 0.6795", "hold_slack_fast_ns = -0.0512", "td_slow_min_ns = 4.2",
                 "td_slow_max_ns = 4.7", "td_fast_min_ns = 1.4", "td_fast_max_ns = 1.6"]:
        assert line + "\n" in out


def test_libraries_in_both_orders():
    forward = figures_of()
    backward = figures_of(slow=list(reversed(SLOW)), fast=list(reversed(FAST)))
    assert backward == forward
    alone = figures_of(slow=[SLOW_HOT], fast=[FAST_COLD])
    assert alone["setup_slack_slow_ns"] == pytest.approx(3.1441)
    assert alone["setup_slack_fast_ns"] == pytest.approx(4.3459)
    assert alone["td_slow_max_ns"] == pytest.approx(4.6)
    assert alone["td_fast_min_ns"] == pytest.approx(1.45)


def test_worst_slack_in_both_orders(tmp_path):
    # the hot slow setup paths come best first, the cold fast ones worst first; swap both
    for case, key, worst in ((SLOW_HOT, "slow", 3.1441), (FAST_COLD, "fast", 4.3459)):
        lines, start, stop = section(case, "setup")
        body = "".join(lines[start + 1:stop])
        paths = [block for block in body.split("Startpoint:") if block]
        swapped = "Startpoint:" + "Startpoint:".join(reversed(paths))
        text = "".join(lines[:start + 1]) + swapped + "".join(lines[stop:])
        path = write(tmp_path, case.name, text)
        assert figures_of(**{key: [path]})[f"setup_slack_{key}_ns"] == pytest.approx(worst)


def test_violated_hold_is_negative():
    assert figures_of()["hold_slack_fast_ns"] == pytest.approx(-0.0512)
    assert figures_of()["hold_slack_slow_ns"] == pytest.approx(0.6795)


def test_tap_extremes_in_both_orders(tmp_path):
    # the hot slow case's least tap (t23_tap1 rise, 4.2 ns) comes after a longer one; make t13_tap1 rise the least
    path = edited(tmp_path, SLOW_HOT, "   0.0000    5.5692 v phase_delay.t13_tap1_delay4/X",
                  "   0.0000    5.0188 v phase_delay.t13_tap1_delay4/X")
    result = figures_of(slow=[path])
    assert result["td_slow_min_ns"] == pytest.approx(3.8)
    assert result["td_slow_max_ns"] == pytest.approx(4.6)
    # and the greatest first
    path = edited(tmp_path, SLOW_HOT, "   0.0000    5.5692 v phase_delay.t13_tap1_delay4/X",
                  "   0.0000    6.2188 v phase_delay.t13_tap1_delay4/X")
    result = figures_of(slow=[path])
    assert result["td_slow_max_ns"] == pytest.approx(5.0)
    assert result["td_slow_min_ns"] == pytest.approx(4.2)


def test_counts_add_up(tmp_path):
    metrics = json.loads(ROUTE.read_text())
    metrics["detailedroute__route__drc_errors"] = 0
    route = write(tmp_path, "route.json", json.dumps(metrics))
    fast = edited(tmp_path, FAST_COLD, "max_capacitance_violations = 2", "max_capacitance_violations = 0")
    result = figures_of(route=route, fast=[fast, FAST_HOT])
    assert result["violations"] == 8
    assert result["route_drc_violations"] == 0


@pytest.mark.parametrize("old, new", [
    ("== end\n", ""),
    ("== hold\n", "== hold\nNo paths found.\n"),
    ("   3.1441   slack (MET)", "   3.1x41   slack (MET)"),
    ("   3.1441   slack (MET)", "   3.1441   slack (VIOLATED)"),
    ("Warning: There are 2 unconstrained endpoints.", "Warning: unconstrained endpoints"),
    ("max_slew_violations = 1\n", ""),
    ("max_slew_violations = 1", "max_slew_violations = one"),
    ("^ phase_delay.t13_tap1_delay1/A", "^ phase_delay.t13_tap9_delay1/A"),
    ("== checks\n", "Error: cannot read the SPEF\n== checks\n"),
    ("== tap t23_tap1 fall", "== tap t23_tap1 sideways"),
])
def test_garbled_timing_fails(tmp_path, old, new):
    path = edited(tmp_path, SLOW_HOT, old, new)
    with pytest.raises(FigureError):
        figures_of(slow=[path, SLOW_COLD])


def test_truncated_timing_fails(tmp_path):
    text = FAST_HOT.read_text()
    path = write(tmp_path, "fast.rpt", text[:text.index("== hold")])
    with pytest.raises(FigureError):
        figures_of(fast=[FAST_COLD, path])


def test_setup_without_slack_fails(tmp_path):
    lines, start, stop = section(SLOW_COLD, "setup")
    text = "".join(lines[:start + 1]) + "".join(lines[stop:])
    with pytest.raises(FigureError):
        figures_of(slow=[SLOW_HOT, write(tmp_path, "slow.rpt", text)])


def test_different_taps_fail(tmp_path):
    text = FAST_HOT.read_text().replace("t23_tap1", "t23_tap2")
    with pytest.raises(FigureError):
        figures_of(fast=[FAST_COLD, write(tmp_path, "fast.rpt", text)])


def test_corner_without_report_fails():
    with pytest.raises(FigureError):
        figures_of(fast=[])


@pytest.mark.parametrize("text", ["", "{", "[]", '{"detailedroute__route__drc_errors": 0}',
                                  '{"detailedroute__route__drc_errors": -1, "detailedroute__antenna__violating__nets": 0, '
                                  '"detailedroute__antenna__violating__pins": 0}'])
def test_garbled_route_fails(tmp_path, text):
    with pytest.raises(FigureError):
        figures_of(route=write(tmp_path, "route.json", text))


@pytest.mark.parametrize("text", ["", "<report-database>", "<report-database></report-database>"])
def test_garbled_drc_fails(tmp_path, text):
    with pytest.raises(FigureError):
        figures_of(drc=write(tmp_path, "drc.lyrdb", text))


def test_missing_file_fails(tmp_path, capsys):
    status, out = run(capsys, fast=[FAST_COLD, tmp_path / "fast.rpt"])
    assert status == 1
    assert "no such file" in out
    assert " = " not in out.replace("no such file", "")
