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
    path = write_table(tmp_path / "convert.txt", CONVERT_CODES)
    assert figures.main(["convert", str(path), "--supply", str(SUPPLY)]) == 0
    assert "code_p90 = 972" in capsys.readouterr().out
    assert figures.main(["zero", str(tmp_path / "absent.txt"), "--supply", str(SUPPLY)]) == 1


LSB = 39.0625e-9
REFERENCE = 20e-6


def sequence():
    """Phases of one conversion in clocks: acquisition 5, two clocks a step in cycles 0 and 1, one after."""
    phases = [("acquisition", None, 5)]
    for cycle in range(10):
        clocks = 2 if cycle < 2 else 1
        steps = ("1", "2") if cycle == 9 else ("1", "2", "3")
        phases += [(step, cycle, clocks) for step in steps]
    return phases


def write_transfer_table(path, errors, input_current=0.4 * LSB, droop=0.0, drop=(), stuck_s2=False, both_references=False):
    """A wrdata file of one conversion in which each copier holds its sampled current plus a known error.

    errors maps "acquisition", "1", "2", "3" and "comparator" to a function of the sampled current giving the
    held-minus-sampled error in A; copier 3 also loses droop between steps 1 and 2.
    """
    start = 5 * CLOCK
    intervals, moment = [], start
    for step, cycle, clocks in sequence():
        intervals.append((moment, moment + clocks * CLOCK, step, cycle))
        moment += clocks * CLOCK
    done = moment

    # currents of every phase, from the recurrence with the errors
    currents = []
    residue = input_current + errors["acquisition"](input_current)
    sampled1 = sampled2 = 0.0
    for _, _, step, cycle in intervals:
        flow = {"t13": 0.0, "t23": 0.0, "t1c": 0.0, "in3": 0.0}
        reference = (False, False)
        if step == "acquisition":
            flow["in3"] = input_current
        elif step == "1":
            flow["t13"] = residue
            sampled1 = -residue
        elif step == "2":
            flow["t23"] = residue - droop
            sampled2 = -(residue - droop)
            flow["t1c"] = -(sampled1 + errors["comparator"](sampled1))
        else:
            sink = residue > 0
            flow["t13"] = -(sampled1 + errors["1"](sampled1))
            flow["t23"] = -(sampled2 + errors["2"](sampled2))
            into = flow["t13"] + flow["t23"] + (-REFERENCE if sink else REFERENCE)
            residue = into + errors["3"](into)
            reference = (not sink, sink)
        currents.append((flow, reference))

    names = ["time", "v(valid)", "v(ready)", "v(in3)"] + [f"v(code{bit})" for bit in range(10)] + ["i(viin)", "i(viref)", "i(vdda)"]
    names += ["v(s1)", "v(s2)", "v(s3)", "v(rsrc)", "v(rsnk)"]
    for name in ("t13", "t23", "t1c", "in3"):
        names += [f"{name}_i", f"{name}_v"]
    rows = []
    time = 0.0
    while time <= done + 3 * CLOCK:
        # enables switch at the interval edges, currents 2 ns later
        phase = next((index for index, (first, last, *_) in enumerate(intervals) if first <= time < last), None)
        lagged = next((index for index, (first, last, *_) in enumerate(intervals) if first <= time - 2e-9 < last), None)
        step = intervals[phase][2] if phase is not None else "idle"
        s1 = step in ("idle", "acquisition", "1")
        s2 = step != "3" or stuck_s2
        s3 = step in ("idle", "acquisition", "3")
        flow = currents[lagged][0] if lagged is not None else dict.fromkeys(("t13", "t23", "t1c", "in3"), 0.0)
        source, sink = currents[phase][1] if phase is not None else (False, False)
        if step == "3" and both_references:
            source = sink = True
        valid = done <= time < done + CLOCK
        row = [time, SUPPLY * valid, SUPPLY, SUPPLY * (step == "acquisition")] + [SUPPLY * (bit == 9) for bit in range(10)]
        row += [input_current, REFERENCE, -150e-6, SUPPLY * s1, SUPPLY * s2, SUPPLY * s3, SUPPLY * source, SUPPLY * sink]
        for name in ("t13", "t23", "t1c", "in3"):
            row += [abs(flow[name]), 0.01 if flow[name] > 0 else -0.01 if flow[name] < 0 else 0.0]
        rows.append(row)
        time += STEP
    keep = [index for index, name in enumerate(names) if name not in drop]
    path.write_text(" ".join(names[index] for index in keep) + "\n"
                    + "\n".join(" ".join(f"{row[index]:.12e}" for index in keep) for row in rows) + "\n")
    return path


def signed(even, odd):
    """An error of even + odd times the sign of the sampled current, both in LSB."""
    return lambda current: (even + (odd if current > 0 else -odd)) * LSB


KNOWN_ERRORS = {"acquisition": signed(0.1, 0.0), "1": signed(0.3, 0.0), "2": signed(-0.2, 0.0),
                "3": signed(0.5, 0.25), "comparator": signed(0.05, 0.0)}


def transfer_rows(path):
    table = figures.read_table(path)
    found = figures.conversions(table, SUPPLY)
    return figures.transfer_errors(table, SUPPLY, found[0])


def test_transfer_errors_known_answer(tmp_path):
    print("known held-minus-sampled errors of each copier, read back for every cycle, in both branches")
    for input_current, third in ((0.4 * LSB, 0.25), (-0.4 * LSB, 0.75)):
        rows = transfer_rows(write_transfer_table(tmp_path / "zero.txt", KNOWN_ERRORS, input_current))
        assert len(rows) == 1 + 3 * 9
        assert rows[0]["step"] == "acquisition" and rows[0]["error"] == pytest.approx(0.1, abs=1e-6)
        for row in rows[1:]:
            expected = {"1": 0.3, "2": -0.2, "3": third}[row["step"]]
            assert row["error"] == pytest.approx(expected, abs=1e-6)
        for row in rows[3::3]:
            assert row["residue"] == pytest.approx(third - 0.3 + 0.2, abs=1e-6)
        assert rows[1]["comparator"] == pytest.approx(0.05, abs=1e-6)
        sampled = [row["sampled"] for row in rows if row["step"] == "3"]
        assert all((value < -100) if input_current > 0 else (value > 500) for value in sampled)


def test_transfer_droop_counts_in_the_cycle_error(tmp_path):
    print("copier 3 losing 1 LSB between steps 1 and 2 adds 1 LSB to each cycle's residue error only")
    rows = transfer_rows(write_transfer_table(tmp_path / "zero.txt", KNOWN_ERRORS, droop=LSB))
    assert rows[2]["error"] == pytest.approx(-0.2, abs=1e-6)
    assert rows[3]["residue"] == pytest.approx(0.25 - 0.3 + 0.2 - 1.0, abs=1e-6)


def test_transfer_table_lines(tmp_path):
    print("the printed table has a line for each transfer and the input-referred sum")
    lines = figures.transfer_table(transfer_rows(write_transfer_table(tmp_path / "zero.txt", KNOWN_ERRORS)))
    assert len(lines) == 2 + 1 + 27 + 1
    referred = 0.1 + sum(0.15 / 2 ** (cycle + 1) for cycle in range(9))
    assert lines[-1].endswith(f"{referred:+.3f} LSB")


def test_transfer_missing_column_fails(tmp_path):
    print("a table without one switch's current fails")
    with pytest.raises(figures.FigureError):
        transfer_rows(write_transfer_table(tmp_path / "zero.txt", KNOWN_ERRORS, drop=("t23_i",)))


def test_transfer_garbled_sequence_fails(tmp_path):
    print("a sample enable that never falls, or both references on, fails")
    with pytest.raises(figures.FigureError):
        transfer_rows(write_transfer_table(tmp_path / "zero.txt", KNOWN_ERRORS, stuck_s2=True))
    with pytest.raises(figures.FigureError):
        transfer_rows(write_transfer_table(tmp_path / "zero.txt", KNOWN_ERRORS, both_references=True))


def test_zero_command_line_prints_transfers(tmp_path, capsys):
    path = write_transfer_table(tmp_path / "zero.txt", KNOWN_ERRORS)
    assert figures.main(["zero", str(path), "--supply", str(SUPPLY)]) == 0
    output = capsys.readouterr().out
    assert "code = 512" in output and "err_lsb = 0.5" in output
    assert "transfer errors, held minus sampled" in output
