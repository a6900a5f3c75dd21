"""Switch event order and td"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import phase_figures  # noqa: E402
from camber_figures import FigureError, read_table  # noqa: E402

SUPPLY = 1.8
CLOCK = 100e-9
STEP = 0.05e-9
GATE = 0.3e-9
NAMES = list(phase_figures.SLOTS)

# the enables after each edge, from READY through every kind of edge (wake, acquisition, steps 1 to 3, both references)
STATES = [
    {"s1_sw", "s2_sw", "s3_sw", "ind_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s1_sw", "s2_sw", "s3_sw", "in3_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s1_sw", "s2_sw", "t13_sw", "ind_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s2_sw", "t23_sw", "t1c_sw", "ind_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s3_sw", "t13_sw", "t23_sw", "rsnk_sw", "ind_sw", "rsrcd_sw"},
    {"s1_sw", "s2_sw", "t13_sw", "ind_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s2_sw", "t23_sw", "t1c_sw", "ind_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s3_sw", "t13_sw", "t23_sw", "rsrc_sw", "ind_sw", "rsnkd_sw"},
    {"s1_sw", "s2_sw", "t13_sw", "ind_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s2_sw", "t23_sw", "t1c_sw", "ind_sw", "rsrcd_sw", "rsnkd_sw"},
    {"s1_sw", "s2_sw", "s3_sw", "in3_sw", "rsrcd_sw", "rsnkd_sw"},
]


def event_times(td, shift=None):
    """Each enable's transitions as (time, level), td per edge from a list or one value, and optional shifts."""
    tds = td if isinstance(td, list) else [td] * len(STATES)
    shift = shift or {}
    transitions = {name: [] for name in NAMES}
    for index in range(1, len(STATES)):
        edge = CLOCK * (index + 1)
        for name in NAMES:
            before, after = name in STATES[index - 1], name in STATES[index]
            if before != after:
                slot = phase_figures.SLOTS[name][0 if after else 1]
                moment = edge + GATE + slot * tds[index] + shift.get((index, name), 0.0)
                transitions[name].append((moment, after))
    return transitions


def write_table(path, td=1.3e-9, shift=None, ready=True, glitch=None, drop=None, garble=False):
    transitions = event_times(td, shift)
    if glitch:
        name, moment = glitch
        transitions[name] += [(moment, False), (moment + 0.3e-9, True)]
    if drop:
        transitions[drop] = []
    ordered = {name: sorted(transitions[name]) for name in NAMES}
    stop = CLOCK * (len(STATES) + 1)
    rows, time = [], 0.0
    while time <= stop:
        phase = (time - 0.5 * CLOCK) % CLOCK
        clock = SUPPLY if time >= 0.5 * CLOCK and phase >= 0.5 * CLOCK else 0.0
        ready_level = SUPPLY if ready and time >= CLOCK + 0.1e-9 else 0.0
        row = [time, clock, ready_level]
        for name in NAMES:
            passed = [new for moment, new in ordered[name] if moment <= time]
            row.append(SUPPLY * (passed[-1] if passed else name in STATES[0]))
        rows.append(row)
        time += STEP
    names = ["time", "v(clk)", "v(ready)"] + [f"v({name})" for name in NAMES]
    lines = [" ".join(f"{value:.12e}" for value in row) for row in rows]
    if garble:
        lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text(" ".join(names) + "\n" + "\n".join(lines) + "\n")
    return path


def figures_of(path):
    return phase_figures.phase_figures(read_table(path), SUPPLY)


def test_known_order(tmp_path):
    print("every edge in order at td = 1.3 ns")
    figures = figures_of(write_table(tmp_path / "phase.txt"))
    assert figures["misordered"] == 0
    assert figures["gap_min_ns"] == pytest.approx(1.3, abs=0.06)
    assert figures["edges"] == len(STATES) - 1
    assert figures["td_min_ns"] == pytest.approx(1.3, abs=0.06)
    assert figures["td_max_ns"] == pytest.approx(1.3, abs=0.06)


def test_td_doubled(tmp_path):
    print("td of 2.6 ns reads twice 1.3 ns")
    figures = figures_of(write_table(tmp_path / "phase.txt", td=2.6e-9))
    assert figures["td_min_ns"] == pytest.approx(2.6, abs=0.06)
    assert figures["td_max_ns"] == pytest.approx(2.6, abs=0.06)


@pytest.mark.parametrize("order", [(1.2e-9, 1.6e-9), (1.6e-9, 1.2e-9)])
def test_worst_in_both_orders(tmp_path, order):
    print(f"td alternating {order[0] * 1e9:.1f} and {order[1] * 1e9:.1f} ns")
    tds = [order[index % 2] for index in range(len(STATES))]
    figures = figures_of(write_table(tmp_path / "phase.txt", td=tds))
    assert figures["td_min_ns"] == pytest.approx(1.2, abs=0.06)
    assert figures["td_max_ns"] == pytest.approx(1.6, abs=0.06)
    assert figures["gap_min_ns"] == pytest.approx(1.2, abs=0.06)
    assert figures["misordered"] == 0


def test_make_before_break_swapped(tmp_path):
    print("T13 makes before T1C breaks at the step-3 edge")
    shift = {(4, "t13_sw"): -2 * 1.3e-9}
    figures = figures_of(write_table(tmp_path / "phase.txt", shift=shift))
    assert figures["misordered"] == 1
    assert figures["gap_min_ns"] == pytest.approx(-1.3, abs=0.06)


def test_event_too_close(tmp_path):
    print("T23 makes 0.39 ns after S1 opens at the step-2 edge")
    shift = {(3, "t23_sw"): -0.7 * 1.3e-9}
    figures = figures_of(write_table(tmp_path / "phase.txt", shift=shift))
    assert figures["misordered"] == 1
    assert figures["gap_min_ns"] == pytest.approx(0.39, abs=0.06)


def test_sample_opens_late(tmp_path):
    print("S3 opens after IND makes at the acquisition edge")
    shift = {(2, "s3_sw"): 1.5e-9}
    assert figures_of(write_table(tmp_path / "phase.txt", shift=shift))["misordered"] == 1


def test_glitch_counts(tmp_path):
    print("T23 drops for 0.3 ns after the step-3 edge, where it stays closed")
    glitch = ("t23_sw", 5 * CLOCK + 2e-9)
    assert figures_of(write_table(tmp_path / "phase.txt", glitch=glitch))["misordered"] >= 1


def test_stray_event_counts(tmp_path):
    print("T23 breaks 40 ns after its edge")
    shift = {(5, "t23_sw"): 40e-9}
    assert figures_of(write_table(tmp_path / "phase.txt", shift=shift))["misordered"] == 1


def test_no_ready_fails(tmp_path):
    print("READY never rises")
    with pytest.raises(FigureError):
        figures_of(write_table(tmp_path / "phase.txt", ready=False))


def test_missing_event_fails(tmp_path):
    print("RSRC never switches")
    with pytest.raises(FigureError):
        figures_of(write_table(tmp_path / "phase.txt", drop="rsrc_sw"))


def test_garbled_fails(tmp_path):
    print("a garbled number")
    with pytest.raises(FigureError):
        figures_of(write_table(tmp_path / "phase.txt", garble=True))


def test_missing_file_fails(tmp_path):
    print("no file")
    assert phase_figures.main([str(tmp_path / "none.txt"), "--supply", "1.8"]) == 1


def test_main_prints(tmp_path, capsys):
    print("main prints every figure")
    assert phase_figures.main([str(write_table(tmp_path / "phase.txt")), "--supply", "1.8"]) == 0
    printed = capsys.readouterr().out
    for name in ("misordered = 0", "td_min_ns", "td_max_ns", "edges"):
        assert name in printed
