"""Model transfer trace against the transistors' transfers"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from camber_figures import FigureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_transfers.txt"
IREF = 20e-6

# The case traces +5 and -13 uA through a model whose acquisition adds 0.5 LSB, steps 1 and 2 add 0.25 LSB,
# step 3 takes 0.5 LSB off its own sampled current, and the reference runs 0.1 % (0.512 LSB) strong either way.
ACQUISITION = 0.5
STEP = 0.25
STEP3_SOURCE = -0.5 + 0.512
STEP3_SINK = -0.5 - 0.512


def case_rows():
    return [model_bench.model_errors(group, IREF)
            for group in model_bench.split_conversions(model_bench.read_transfers(CASE))]


def decided_code(rows):
    """Bits 9 to 1 of the code, from the reference that each step 3 of the model takes; bit 0 stays low."""
    return sum(1 << (9 - row["cycle"]) for row in rows if row.get("sinks"))


def test_trace_known_answer():
    print("reading two traced conversions, +5 and -13 uA, with known errors of each kind")
    conversions = case_rows()
    assert len(conversions) == 2
    for rows, current in zip(conversions, (5e-6, -13e-6)):
        assert len(rows) == 1 + 3 * 9
        assert rows[0]["sampled"] == pytest.approx(current / model_bench.LSB, abs=1e-6)
        assert rows[0]["error"] == pytest.approx(ACQUISITION, abs=1e-6)
        for row in rows[1:]:
            if row["step"] == "3":
                expected = STEP3_SINK if row["sinks"] else STEP3_SOURCE
                assert row["error"] == pytest.approx(expected, abs=1e-6)
                assert row["residue"] == pytest.approx(expected - 2 * STEP, abs=1e-6)
            else:
                assert row["error"] == pytest.approx(STEP, abs=1e-6)

    # copier 3 sinks +5 uA and 0.5 LSB, so step 3 of cycle 0 sinks the reference and samples 2 r - Iref
    first = conversions[0]
    assert first[3]["sinks"] and not first[6]["sinks"]
    assert first[3]["sampled"] == pytest.approx(2 * (128.0 + 0.5) - 2 * STEP - 512.0, abs=1e-6)
    assert first[1]["sampled"] == pytest.approx(-128.5, abs=1e-6)


def test_trace_laws_follow_the_wide_cycles():
    laws = [row["law"] for row in case_rows()[0]]
    assert laws[0] == "acquire"
    assert laws[1:7] == ["step_wide", "step_wide", "step3_wide"] * 2
    assert laws[7:] == ["step_narrow", "step_narrow", "step3_narrow"] * 7


def shifted(rows, changes):
    """Transistor rows on the model's path, each error less a known amount of its step, residues less 0.1 LSB."""
    found = []
    for row in rows:
        row = dict(row)
        row.pop("law")
        row.pop("sinks", None)
        row["error"] -= changes[row["step"]]
        if "residue" in row:
            row["residue"] -= 0.1
        found.append(row)
    return found


CHANGES = {"acquisition": 0.4, "1": 0.1, "2": 0.2, "3": 0.3}


def test_compare_known_answer():
    print("pairing the model with transistors that differ by a known amount in each step")
    differences = []
    for model in case_rows():
        lines, found = model_bench.compare_transfers(shifted(model, CHANGES), model, decided_code(model))
        assert len(lines) == 2 + len(model)
        assert not any(line.endswith("apart") for line in lines)
        differences += found
    assert len(differences) == 2 * (1 + 3 * 9 + 9)
    for step, _, difference in differences:
        assert difference == pytest.approx(0.1 if step == "cycle" else CHANGES[step], abs=1e-6)
    means = model_bench.kind_means(differences)
    print("\n".join(means))
    assert means[0].startswith("acquisition: all +0.400 LSB (2), sampled below zero +0.400 LSB (1)")
    assert means[1].startswith("step 1/2: all +0.150 LSB (36)")
    assert means[2].startswith("step 3: all +0.300 LSB (18)")
    assert means[3].startswith("cycle error: all +0.100 LSB (18)")


def test_compare_stops_where_the_decisions_part():
    print("a transistor code that decides the other way in cycle 3 leaves the later transfers out")
    model = case_rows()[0]
    code = decided_code(model) ^ (1 << 6)
    lines, differences = model_bench.compare_transfers(shifted(model, CHANGES), model, code)
    apart = [line for line in lines if line.endswith("apart")]
    assert len(apart) == len(model) - (1 + 3 * 3 + 2)
    assert len(differences) == 1 + 3 * 3 + 2 + 3


def test_compare_mismatched_rows_fail():
    model = case_rows()[0]
    transistors = shifted(model, CHANGES)
    with pytest.raises(FigureError, match="transfers on transistors"):
        model_bench.compare_transfers(transistors[:-1], model, decided_code(model))
    transistors[1], transistors[2] = transistors[2], transistors[1]
    with pytest.raises(FigureError, match="pairs with"):
        model_bench.compare_transfers(transistors, model, decided_code(model))


def test_kind_without_transfers_fails():
    with pytest.raises(FigureError, match="no step 3"):
        model_bench.kind_means([("acquisition", 1.0, 0.1), ("1", 1.0, 0.1), ("cycle", 1.0, 0.1)])


def garble(lines, index, field, text):
    fields = lines[index].split()
    fields[field] = text
    return lines[:index] + [" ".join(fields)] + lines[index + 1:]


@pytest.mark.parametrize("change, message", [
    (lambda lines: [], "no transfers"),
    (lambda lines: lines[:10] + [""] + lines[10:], "unreadable"),
    (lambda lines: garble(lines, 4, 0, "transfers"), "unreadable"),
    (lambda lines: garble(lines, 4, 2, "3"), "unreadable"),
    (lambda lines: garble(lines, 4, 3, "step4_wide"), "unreadable"),
    (lambda lines: garble(lines, 4, 4, "nan"), "not finite"),
    (lambda lines: garble(lines, 4, 5, "1.0e-5x"), "not a number"),
    (lambda lines: [" ".join(line.split()[:6]) for line in lines], "unreadable"),
    (lambda lines: lines[1:], "starts with"),
    (lambda lines: lines[:5] + lines[6:], "out of sequence"),
    (lambda lines: lines[:-1], "out of sequence"),
    (lambda lines: garble(lines, 3, 3, "step_wide"), "unreadable"),
])
def test_garbled_trace_fails(tmp_path, change, message):
    path = tmp_path / "transfers.txt"
    path.write_text("".join(line + "\n" for line in change(CASE.read_text().splitlines())))
    with pytest.raises(FigureError, match=message):
        model_bench.split_conversions(model_bench.read_transfers(path))


def test_missing_trace_fails(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        model_bench.read_transfers(tmp_path / "absent.txt")


def test_step3_without_reference_fails(tmp_path):
    path = tmp_path / "transfers.txt"
    path.write_text("\n".join(garble(CASE.read_text().splitlines(), 3, 6, "0.0")) + "\n")
    group = model_bench.split_conversions(model_bench.read_transfers(path))[0]
    with pytest.raises(FigureError, match="no reference"):
        model_bench.model_errors(group, IREF)


def run_ideal_model(folder, inputs, trace):
    arguments = ["vvp", "-n", str(folder / "model.vvp"), "+mode=dc", "+codes=codes.txt", "+inputs=inputs.txt",
                 f"+iref={IREF}"]
    (folder / "inputs.txt").write_text("".join(f"{value:.9e}\n" for value in inputs))
    result = subprocess.run(arguments + ([f"+transfers={trace}"] if trace else []), cwd=folder,
                            capture_output=True, text=True, check=True)
    assert "wrote" in result.stdout
    return (folder / "codes.txt").read_text()


def test_ideal_model_traces_its_transfers(tmp_path):
    print("running the ideal model in Icarus with and without its transfer trace")
    subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "model.vvp"), str(ROOT / "benches/model_tb.sv"),
                    str(ROOT / "rtl/camber_model.sv"), str(ROOT / "rtl/camber_sequencer.sv")], check=True)
    inputs = [-18e-6, 8e-6]
    plain = run_ideal_model(tmp_path, inputs, None)
    traced = run_ideal_model(tmp_path, inputs, "transfers.txt")
    assert traced == plain
    conversions = model_bench.split_conversions(model_bench.read_transfers(tmp_path / "transfers.txt"))
    assert len(conversions) == len(inputs)
    for group, current, code in zip(conversions, inputs, plain.split()):
        rows = model_bench.model_errors(group, IREF)
        assert rows[0]["sampled"] * model_bench.LSB == pytest.approx(current, rel=1e-9)
        assert all(abs(row["error"]) < 1e-6 and abs(row.get("residue", 0.0)) < 1e-6 for row in rows)
        assert decided_code(rows) >> 1 == int(code) >> 1
