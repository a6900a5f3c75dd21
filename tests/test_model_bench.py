"""Fit and readers of the model bench"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import model_bench  # noqa: E402
from camber_figures import FigureError  # noqa: E402

LSB = model_bench.LSB


def copier_table(offset, gain, step, drift, order=None):
    """A copier run with a known transfer error o + g x + a x^2 and a known drift of the held current."""
    held = model_bench.COPIER_HELD if order is None else order
    time, iin, node, sampled = [], [], [], []
    for index, x in enumerate(held):
        start = index * model_bench.CYCLE
        error = offset + gain * x + step * x * x
        for moment in np.arange(0, model_bench.CYCLE, 1e-9):
            time.append(start + moment)
            iin.append(x)
            node.append(0.6 + 0.01 * x / 1e-6)
            read = x + error + drift * max(0.0, moment - 297e-9)
            sampled.append(-read)
    return {"time": time, "i(viin)": iin, "v(xa)": node, "sampled_b": sampled}


def test_copier_fit_known_answer():
    print("fitting a transfer of 1 LSB offset, -0.1 % gain and +0.5 LSB of step at full scale")
    step = 0.5 * LSB / 20e-6 ** 2
    coefficients, sampled, errors, residual, node = model_bench.fit_copier(copier_table(LSB, -1e-3, step, -2e-3))
    assert coefficients["copier_offset"] == pytest.approx(LSB, rel=1e-6)
    assert coefficients["copier_gain"] == pytest.approx(-1e-3, rel=1e-6)
    assert coefficients["copier_step"] == pytest.approx(step, rel=1e-6)
    assert coefficients["copier_leak"] == pytest.approx(-2e-3, rel=1e-6)
    assert abs(coefficients["copier_leak_slope"]) < 1e-6
    assert np.max(np.abs(residual)) < 1e-6 * LSB
    assert node[int(np.argmax(sampled))] == pytest.approx(0.8)
    assert node[int(np.argmin(sampled))] == pytest.approx(0.4)


def reference_table(error_at):
    voltage = list(np.arange(0.2, 1.4001, 0.02))
    pin = [19.9e-6] * len(voltage)
    return {"v-sweep": voltage, "sink": [p * (1 + error_at(v)) for v, p in zip(voltage, pin)], "pin": pin}


def test_reference_fit_known_answer():
    print("fitting a sink 0.1 % high at 0.6 V that gains 0.2 % per volt of node")
    sampled = model_bench.COPIER_HELD
    node = [0.6 + 0.01 * x / 1e-6 for x in sampled]
    fit = model_bench.fit_reference(reference_table(lambda v: 1e-3 + 2e-3 * (v - 0.6)), "sink", sampled, node)
    assert fit["sink_error"] == pytest.approx(1e-3, rel=1e-6)
    assert fit["sink_slope"] == pytest.approx(2e-3 * 0.01 / 1e-6, rel=1e-6)
    assert abs(fit["sink_curve"]) * 20e-6 ** 2 < 1e-9
    falling = model_bench.fit_reference(reference_table(lambda v: 1e-3 - 2e-3 * (v - 0.6)), "sink", sampled, node)
    assert falling["sink_slope"] == pytest.approx(-fit["sink_slope"], rel=1e-6)


def test_reference_fit_outside_the_sweep_fails():
    sampled = model_bench.COPIER_HELD
    node = [0.1 + 0.01 * x / 1e-6 for x in sampled]
    with pytest.raises(FigureError, match="outside the sweep"):
        model_bench.fit_reference(reference_table(lambda v: 0.0), "sink", sampled, node)


def test_copier_fit_keeps_the_sign_of_the_gain():
    positive, *_ = model_bench.fit_copier(copier_table(0.0, 2e-3, 0.0, 0.0))
    negative, *_ = model_bench.fit_copier(copier_table(0.0, -2e-3, 0.0, 0.0))
    assert positive["copier_gain"] == pytest.approx(2e-3, rel=1e-6)
    assert negative["copier_gain"] == pytest.approx(-2e-3, rel=1e-6)


def test_copier_fit_reads_each_window():
    print("fitting a copier that is 2 LSB off until 150 ns after A opens and 0.5 LSB off after it")
    table = copier_table(2 * LSB, 0.0, 0.0, 0.0)
    for index, moment in enumerate(table["time"]):
        if moment % model_bench.CYCLE >= 350e-9:
            table["sampled_b"][index] += 1.5 * LSB
    narrow, *_ = model_bench.fit_copier(table)
    wide, *_ = model_bench.fit_copier(table, model_bench.WIDE_READ)
    assert narrow["copier_offset"] == pytest.approx(2 * LSB, rel=1e-6)
    assert wide["copier_offset"] == pytest.approx(0.5 * LSB, rel=1e-6)


def test_copier_fit_rejects_a_run_with_other_inputs():
    order = list(reversed(model_bench.COPIER_HELD))
    with pytest.raises(FigureError, match="expected"):
        model_bench.fit_copier(copier_table(0.0, 0.0, 0.0, 0.0, order=order))


CASES = Path(__file__).resolve().parent / "cases"


def amperes(text):
    return float(text.replace("u", "e-6"))


def noise_lines(law, tables=None, taken=None):
    """Noise lines of every table, each sampled current's rms noise in nA from a variance law in A^2."""
    lines = []
    for kind, state in model_bench.NOISE_TABLES if tables is None else tables:
        for text in model_bench.NOISE_SAMPLED:
            x = amperes(text)
            sigma = law(kind, state, x) ** 0.5 * 1e9
            lines.append(f"noise_na {kind} {state} {text} {sigma:.12g} {x if taken is None else taken(x):.6e}\n")
    return lines


def quadratic(zero, slope, curve):
    return lambda kind, state, x: zero + slope * x + curve * x * x


def test_noise_fit_known_answer_in_both_signs():
    print("fitting 20 nA at zero, rising to 40 nA at +20 uA sampled and 28 nA at -20 uA")
    zero = (20e-9) ** 2
    slope = ((40e-9) ** 2 - (28e-9) ** 2) / 40e-6
    curve = ((40e-9) ** 2 + (28e-9) ** 2 - 2 * zero) / 2 / 20e-6 ** 2
    fit = model_bench.fit_noise(model_bench.read_noise(noise_lines(quadratic(zero, slope, curve))))
    assert len(fit) == 3 * len(model_bench.NOISE_LAWS)
    for law in model_bench.NOISE_LAWS:
        print(f"  {law}: {fit[law + '_variance']:.4g} A2, {fit[law + '_slope']:.4g} A, {fit[law + '_curve']:.4g}")
        assert fit[f"{law}_variance"] == pytest.approx(zero, rel=1e-6)
        assert fit[f"{law}_slope"] == pytest.approx(slope, rel=1e-6)
        assert fit[f"{law}_curve"] == pytest.approx(curve, rel=1e-6)
        positive = fit[f"{law}_variance"] + fit[f"{law}_slope"] * 20e-6 + fit[f"{law}_curve"] * 20e-6 ** 2
        negative = fit[f"{law}_variance"] - fit[f"{law}_slope"] * 20e-6 + fit[f"{law}_curve"] * 20e-6 ** 2
        assert positive ** 0.5 == pytest.approx(40e-9, rel=1e-6)
        assert negative ** 0.5 == pytest.approx(28e-9, rel=1e-6)


def test_noise_fit_keeps_each_law_apart():
    print("fitting a law of its own for every table, the odd term mirrored in the narrow state")
    laws = {"acquire": 1.0, "step": 2.0, "step3_sink": 3.0, "step3_source": 5.0}

    def law(kind, state, x):
        mirror = -1.0 if state == "narrow" else 1.0
        return laws[kind] * (1e-16 + mirror * 2e-12 * x + 1e-6 * x * x)

    fit = model_bench.fit_noise(model_bench.read_noise(noise_lines(law)))
    assert fit["noise_acquire_variance"] == pytest.approx(1e-16, rel=1e-6)
    assert fit["noise_step_wide_slope"] == pytest.approx(2 * 2e-12, rel=1e-6)
    assert fit["noise_step_narrow_slope"] == pytest.approx(-2 * 2e-12, rel=1e-6)
    assert fit["noise_step3_wide_variance"] == pytest.approx(4 * 1e-16, rel=1e-6)
    assert fit["noise_step3_narrow_slope"] == pytest.approx(-4 * 2e-12, rel=1e-6)
    assert fit["noise_step3_narrow_curve"] == pytest.approx(4 * 1e-6, rel=1e-6)


def test_noise_rejects_a_sampler_with_the_other_sign():
    lines = noise_lines(quadratic(1e-16, 0.0, 0.0), taken=lambda x: -x)
    with pytest.raises(FigureError, match="expected"):
        model_bench.read_noise(lines)


def test_noise_missing_table_fails():
    tables = [table for table in model_bench.NOISE_TABLES if table != ("step3_source", "narrow")]
    with pytest.raises(FigureError, match="step3_source narrow is missing"):
        model_bench.read_noise(noise_lines(quadratic(1e-16, 0.0, 0.0), tables=tables))
    noise = model_bench.read_noise(noise_lines(quadratic(1e-16, 0.0, 0.0)))
    del noise[("step", "wide")]
    with pytest.raises(FigureError, match="no table for step wide"):
        model_bench.fit_noise(noise)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:-1], "missing sampled currents 20u"),
    (lambda lines: lines + lines[-1:], "repeated"),
    (lambda lines: [line.replace(" 5u ", " 7u ") for line in lines], "unreadable"),
    (lambda lines: [line.replace("step3_sink", "step4") for line in lines], "unreadable"),
    (lambda lines: [line.replace(" narrow ", " half ") for line in lines], "unreadable"),
    (lambda lines: [" ".join(line.split()[:5]) + "\n" for line in lines], "unreadable"),
    (lambda lines: [" ".join(line.split()[:4] + ["nan"] + line.split()[5:]) + "\n" for line in lines], "not finite"),
    (lambda lines: [], "missing"),
])
def test_noise_garbled(change, message):
    lines = change(noise_lines(quadratic(1e-16, 1e-12, 1e-6)))
    with pytest.raises(FigureError, match=message):
        model_bench.read_noise(lines)


def test_noise_case_from_a_bench_log():
    print("reading the noise lines of a fast_hot model bench log")
    lines = (CASES / "model_noise.log").read_text().splitlines()
    fit = model_bench.fit_noise(model_bench.read_noise(lines))
    for law in model_bench.NOISE_LAWS:
        for x in (-20e-6, 0.0, 20e-6):
            assert fit[f"{law}_variance"] + fit[f"{law}_slope"] * x + fit[f"{law}_curve"] * x * x > 0
    damaged = [line for line in lines if not line.startswith("noise_na acquire wide 0 ")]
    with pytest.raises(FigureError, match="acquire wide is missing sampled currents 0"):
        model_bench.read_noise(damaged)


def test_model_loads_every_coefficient_that_the_bench_writes():
    model = (Path(__file__).resolve().parents[1] / "rtl" / "camber_model.sv").read_text()
    task = model[model.index("task automatic set_coefficient"):model.index("endtask")]
    names = set(re.findall(r'^\s*"(\w+)":', task, re.MULTILINE))
    print(f"the model loads {len(names)} coefficients")
    assert len(names) == model_bench.COEFFICIENT_COUNT
    noise = model_bench.read_noise(noise_lines(quadratic(1e-16, 0.0, 0.0)))
    assert set(model_bench.fit_noise(noise)) | {"noise_comparator"} <= names


def test_measures_known_answer_and_garbled():
    found = model_bench.measures(["offset_lsb = -0.25\n", "decide_wrong = 0\n"], ["offset_lsb", "decide_wrong"], "t")
    assert found == {"offset_lsb": -0.25, "decide_wrong": 0.0}
    with pytest.raises(FigureError, match="missing"):
        model_bench.measures(["offset_lsb = 1\n"], ["offset_lsb", "decide_wrong"], "t")
    with pytest.raises(FigureError, match="twice"):
        model_bench.measures(["offset_lsb = 1\n", "offset_lsb = 2\n"], ["offset_lsb"], "t")
    with pytest.raises(FigureError, match="not finite"):
        model_bench.measures(["offset_lsb = nan\n"], ["offset_lsb"], "t")


def test_command_without_signoff_settings_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "Error" in capsys.readouterr().out
