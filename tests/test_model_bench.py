"""Fit and readers of the model bench"""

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


def test_copier_fit_rejects_a_run_with_other_inputs():
    order = list(reversed(model_bench.COPIER_HELD))
    with pytest.raises(FigureError, match="expected"):
        model_bench.fit_copier(copier_table(0.0, 0.0, 0.0, 0.0, order=order))


def noise_lines(values):
    return [f"noise_hold_na {held} {value}\n" for held, value in values.items()]


def test_noise_fit_known_answer():
    print("fitting a noise of 20 nA at zero, 40 nA at either full scale")
    values = {held: (400.0 + 1200.0 * (float(held.replace("u", "")) / 20.0) ** 2) ** 0.5
              for held in model_bench.NOISE_HELD}
    noise = model_bench.read_noise(noise_lines(values))
    fit = model_bench.fit_noise(noise)
    assert fit["noise_variance"] == pytest.approx((20e-9) ** 2, rel=1e-6)
    assert fit["noise_variance_curve"] * 20e-6 ** 2 == pytest.approx((40e-9) ** 2 - (20e-9) ** 2, rel=1e-6)
    assert abs(fit["noise_variance_slope"]) < 1e-6 * (20e-9) ** 2 / 20e-6


def test_noise_slope_sign_in_both_orders():
    rising = {held: 30.0 + 0.5 * float(held.replace("u", "")) for held in model_bench.NOISE_HELD}
    falling = dict(zip(rising, reversed(list(rising.values()))))
    up = model_bench.fit_noise(model_bench.read_noise(noise_lines(rising)))
    down = model_bench.fit_noise(model_bench.read_noise(noise_lines(falling)))
    assert up["noise_variance_slope"] > 0 > down["noise_variance_slope"]
    assert up["noise_variance_slope"] == pytest.approx(-down["noise_variance_slope"], rel=1e-9)


@pytest.mark.parametrize("lines, message", [
    (["noise_hold_na -20u 30\n"], "missing"),
    (["noise_hold_na -20u 30\n", "noise_hold_na -20u 31\n"], "repeated"),
    (["noise_hold_na -20u thirty\n"], "not a number"),
    (["noise_hold_na 7u 30\n"], "unreadable"),
    (["noise_hold_na -20u\n"], "unreadable"),
])
def test_noise_garbled(lines, message):
    with pytest.raises(FigureError, match=message):
        model_bench.read_noise(lines)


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
