"""SINAD, ENOB, DNL and INL of code records"""

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import linearity  # noqa: E402
from camber_figures import FigureError  # noqa: E402

COUNT = 2048
CYCLES = 29
FULL_SCALE = 511.5
MIDDLE = 511.5
SEED = 1241
HITS = 100
END_HITS = 500


def sine_codes(amplitude=FULL_SCALE, noise_rms=0.0, cycles=CYCLES, count=COUNT, extra=None):
    """An ideal 10-bit quantiser's codes for a coherent sine, with optional Gaussian noise and an added waveform."""
    n = np.arange(count)
    signal = MIDDLE + amplitude * np.sin(2 * np.pi * cycles * n / count + 0.3)
    if noise_rms:
        signal = signal + np.random.default_rng(SEED).normal(0.0, noise_rms, count)
    if extra is not None:
        signal = signal + extra(n)
    return np.clip(np.rint(signal), 0, 1023).astype(np.int64)


def fitted_sinad(codes, cycles=CYCLES):
    """SINAD of a three-parameter sine fit at the known frequency, done in time rather than frequency."""
    n = np.arange(len(codes))
    phase = 2 * np.pi * cycles * n / len(codes)
    basis = np.column_stack([np.ones(len(codes)), np.cos(phase), np.sin(phase)])
    coefficients = np.linalg.lstsq(basis, codes.astype(float), rcond=None)[0]
    residual = codes - basis @ coefficients
    return 10 * math.log10((coefficients[1] ** 2 + coefficients[2] ** 2) / 2 / np.mean(residual ** 2))


def predicted_enob(amplitude, noise_rms):
    """ENOB of a sine against uniform quantisation noise plus Gaussian noise."""
    sinad = 10 * math.log10(amplitude ** 2 / 2 / (1 / 12 + noise_rms ** 2))
    return (sinad - 1.76) / 6.02


def ramp_codes(changes=None, end_hits=END_HITS, descending=False):
    """A slow ramp's codes, HITS per inner code except where changes gives other counts."""
    hits = np.full(1024, HITS)
    hits[0] = hits[1023] = end_hits
    for code, count in (changes or {}).items():
        hits[code] = count
    codes = np.repeat(np.arange(1024), hits)
    return codes[::-1] if descending else codes


def at(values, code):
    return values[code - 1]


def write_codes(path, codes, newline=True):
    path.write_text("\n".join(str(int(code)) for code in codes) + ("\n" if newline else ""))
    return path


def run(arguments, capsys):
    status = linearity.main([str(argument) for argument in arguments])
    out = capsys.readouterr()
    printed = {}
    for line in out.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            printed[name] = float(value)
    return status, printed, out


def test_ideal_sine_enob():
    print("ideal full-scale 10-bit sine")
    codes = sine_codes()
    assert codes.min() == 0 and codes.max() == 1023
    result = linearity.sine_figures(codes, CYCLES)
    assert result["sinad_db"] == pytest.approx(fitted_sinad(codes), abs=1e-9)
    assert result["enob_bits"] == pytest.approx((fitted_sinad(codes) - 1.76) / 6.02, abs=1e-9)
    assert 9.9 < result["enob_bits"] < 10.05
    assert result["enob_bits"] == pytest.approx(predicted_enob(FULL_SCALE, 0.0), abs=0.02)


def test_noisy_sine_enob():
    print("sine with 2 LSB rms noise")
    expected = predicted_enob(FULL_SCALE, 2.0)
    enob = linearity.sine_figures(sine_codes(noise_rms=2.0), CYCLES)["enob_bits"]
    assert enob == pytest.approx(expected, abs=0.1)

    # doubled noise or halved amplitude must fall outside the tolerance
    assert abs(linearity.sine_figures(sine_codes(noise_rms=4.0), CYCLES)["enob_bits"] - expected) > 0.5
    assert abs(linearity.sine_figures(sine_codes(FULL_SCALE / 2, 2.0), CYCLES)["enob_bits"] - expected) > 0.5


def test_distortion_and_nyquist_tone_counted():
    print("third harmonic and a tone at Nyquist")
    codes = sine_codes(400.0, extra=lambda n: 6.0 * np.sin(2 * np.pi * 3 * CYCLES * n / COUNT) + 5.0 * (-1.0) ** n)
    sinad = linearity.sine_figures(codes, CYCLES)["sinad_db"]
    assert sinad == pytest.approx(fitted_sinad(codes), abs=1e-9)
    # 400 LSB against 6 LSB and 5 LSB tones (18 + 25 LSB^2) and quantisation
    assert sinad == pytest.approx(10 * math.log10(400.0 ** 2 / 2 / (18 + 25 + 1 / 12)), abs=0.1)


def test_dc_excluded_and_fundamental_bin_used():
    print("offset record and a wrong cycle count")
    codes = sine_codes(400.0)
    base = linearity.sine_figures(codes, CYCLES)["sinad_db"]
    assert linearity.sine_figures(codes + 100, CYCLES)["sinad_db"] == pytest.approx(base, abs=1e-9)
    assert linearity.sine_figures(codes, CYCLES + 2)["sinad_db"] < 0


@pytest.mark.parametrize("cycles", [0, 64, 1024, 1031, -29])
def test_sine_bad_cycles_fail(cycles):
    print(f"sine measured at {cycles} cycles")
    with pytest.raises(FigureError):
        linearity.sine_figures(sine_codes(), cycles)


def test_sine_without_signal_fails():
    print("constant record")
    with pytest.raises(FigureError):
        linearity.sine_figures(np.full(COUNT, 512), CYCLES)


def test_flat_ramp():
    print("ramp with equal hits")
    result = linearity.ramp_figures(ramp_codes())
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"):
        assert result[name] == pytest.approx(0.0, abs=1e-12)
    assert result["hits_per_code"] == HITS


# codes 200 and 600 carry a missing code and a wide one, in both orders; 100 and 900 are narrow
@pytest.mark.parametrize("missing, wide, inl_max, inl_max_code, inl_min, inl_min_code", [
    (600, 200, 1.3, 201, -0.2, 101),
    (200, 600, 0.3, 601, -1.2, 201),
])
def test_missing_and_wide_code(missing, wide, inl_max, inl_max_code, inl_min, inl_min_code):
    print(f"missing code {missing}, wide code {wide}")
    codes = ramp_codes({100: 80, 900: 70, missing: 0, wide: 250})
    dnl, inl = linearity.code_density(codes)
    assert at(dnl, missing) == pytest.approx(-1.0)
    assert at(dnl, wide) == pytest.approx(1.5)
    assert at(dnl, 100) == pytest.approx(-0.2)
    assert at(dnl, 900) == pytest.approx(-0.3)

    # INL falls by a whole LSB across the missing code and rises by 1.5 across the wide one
    assert at(inl, missing + 1) - at(inl, missing - 1) == pytest.approx(-1.0)
    assert at(inl, missing) - at(inl, missing - 1) == pytest.approx(-0.5)
    assert at(inl, wide + 1) - at(inl, wide - 1) == pytest.approx(1.5)
    assert at(inl, 1) == pytest.approx(0.0) and at(inl, 1022) == pytest.approx(0.0)

    result = linearity.ramp_figures(codes)
    assert result["dnl_max_lsb"] == pytest.approx(1.5) and result["dnl_max_code"] == wide
    assert result["dnl_min_lsb"] == pytest.approx(-1.0) and result["dnl_min_code"] == missing
    assert result["inl_max_lsb"] == pytest.approx(inl_max) and result["inl_max_code"] == inl_max_code
    assert result["inl_min_lsb"] == pytest.approx(inl_min) and result["inl_min_code"] == inl_min_code


# hits of two wide codes (DNL +0.3 and +0.6) and two narrow ones (-0.2 and -0.7), in both orders
@pytest.mark.parametrize("wide, narrow", [((130, 160), (80, 30)), ((160, 130), (30, 80))])
def test_worst_dnl_picked_in_both_orders(wide, narrow):
    print(f"wide codes of {wide} hits, narrow codes of {narrow} hits")
    codes = ramp_codes({300: wide[0], 700: wide[1], 400: narrow[0], 800: narrow[1]})
    result = linearity.ramp_figures(codes)
    assert result["dnl_max_lsb"] == pytest.approx(0.6)
    assert result["dnl_max_code"] == (300 if wide[0] > wide[1] else 700)
    assert result["dnl_min_lsb"] == pytest.approx(-0.7)
    assert result["dnl_min_code"] == (400 if narrow[0] < narrow[1] else 800)


def test_inl_matches_transition_levels():
    print("random widths against the end-point line through the transition levels")
    hits = np.random.default_rng(SEED).integers(40, 160, 1024)
    codes = np.repeat(np.arange(1024), hits)
    dnl, inl = linearity.code_density(codes)

    # transition k lies between codes k - 1 and k, counted in hits
    transitions = np.concatenate([[0], np.cumsum(hits)])[1:1024]
    step = (transitions[-1] - transitions[0]) / 1022
    centres = (transitions[:-1] + transitions[1:]) / 2
    ideal = transitions[0] + (np.arange(1, 1023) - 0.5) * step
    assert np.allclose(dnl, np.diff(transitions) / step - 1, atol=1e-12)
    assert np.allclose(inl, (centres - ideal) / step, atol=1e-12)


def test_ramp_order_does_not_matter():
    print("rising and falling ramps")
    changes = {100: 80, 200: 0, 600: 250, 900: 70}
    assert linearity.ramp_figures(ramp_codes(changes, descending=True)) == linearity.ramp_figures(ramp_codes(changes))


@pytest.mark.parametrize("end", [0, 1023])
def test_ramp_short_of_an_end_fails(end):
    print(f"ramp that never reaches code {end}")
    with pytest.raises(FigureError, match=f"never reaches code {end}"):
        linearity.code_density(ramp_codes({end: 0}))


@pytest.mark.parametrize("codes", [[], np.array([0.0, 5.0, 1023.0]), [-1, 5, 1023], [0, 5, 1024], [0, 1023]],
                         ids=["empty", "not integers", "negative", "out of range", "ends only"])
def test_ramp_bad_codes_fail(codes):
    print(f"ramp of codes {codes}")
    with pytest.raises(FigureError):
        linearity.ramp_figures(codes)


def test_sine_cli(tmp_path, capsys):
    print("sine through the command line")
    codes = sine_codes(noise_rms=2.0)
    status, printed, _ = run(["sine", write_codes(tmp_path / "sine.txt", codes, newline=False), "--cycles", CYCLES], capsys)
    assert status == 0
    expected = linearity.sine_figures(codes, CYCLES)
    assert printed["sinad_db"] == pytest.approx(expected["sinad_db"], rel=1e-5)
    assert printed["enob_bits"] == pytest.approx(expected["enob_bits"], rel=1e-5)


def test_ramp_cli(tmp_path, capsys):
    print("ramp through the command line")
    codes = ramp_codes({100: 80, 900: 70, 200: 0, 600: 250})
    status, printed, _ = run(["ramp", write_codes(tmp_path / "ramp.txt", codes), "--count", len(codes)], capsys)
    assert status == 0
    assert printed["dnl_min_lsb"] == pytest.approx(-1.0) and printed["dnl_min_code"] == 200
    assert printed["dnl_max_lsb"] == pytest.approx(1.5) and printed["dnl_max_code"] == 600
    assert printed["inl_min_lsb"] == pytest.approx(-1.2) and printed["inl_min_code"] == 201
    assert printed["inl_max_lsb"] == pytest.approx(0.3) and printed["inl_max_code"] == 601


def garbled_sine(tmp_path, text):
    path = tmp_path / "sine.txt"
    path.write_text(text)
    return ["sine", path, "--cycles", CYCLES]


GOOD_SINE = "\n".join(str(code) for code in sine_codes()) + "\n"


@pytest.mark.parametrize("arguments", [
    lambda tmp_path: ["sine", tmp_path / "absent.txt", "--cycles", CYCLES],
    lambda tmp_path: ["ramp", tmp_path / "absent.txt"],
    lambda tmp_path: garbled_sine(tmp_path, ""),
    lambda tmp_path: garbled_sine(tmp_path, "\n"),
    lambda tmp_path: garbled_sine(tmp_path, GOOD_SINE.replace("\n", "\nx\n", 1)),
    lambda tmp_path: garbled_sine(tmp_path, "511.0\n" + GOOD_SINE.split("\n", 1)[1]),
    lambda tmp_path: garbled_sine(tmp_path, "-1\n" + GOOD_SINE.split("\n", 1)[1]),
    lambda tmp_path: garbled_sine(tmp_path, " 511\n" + GOOD_SINE.split("\n", 1)[1]),
    lambda tmp_path: garbled_sine(tmp_path, "1024\n" + GOOD_SINE.split("\n", 1)[1]),
    lambda tmp_path: garbled_sine(tmp_path, GOOD_SINE.replace("\n", "\n\n", 1)),
    lambda tmp_path: garbled_sine(tmp_path, GOOD_SINE + "\n"),
    lambda tmp_path: garbled_sine(tmp_path, GOOD_SINE.replace("\n", "\r\n")),
    lambda tmp_path: garbled_sine(tmp_path, GOOD_SINE.rsplit("\n", 2)[0] + "\n"),
    lambda tmp_path: garbled_sine(tmp_path, GOOD_SINE + "512\n"),
    lambda tmp_path: garbled_sine(tmp_path, GOOD_SINE[: len(GOOD_SINE) // 2]),
    lambda tmp_path: ["ramp", write_codes(tmp_path / "ramp.txt", ramp_codes()[:-700]), "--count", len(ramp_codes())],
    lambda tmp_path: ["ramp", write_codes(tmp_path / "ramp.txt", ramp_codes()[:-500])],
], ids=["no sine file", "no ramp file", "empty", "blank", "word", "decimal", "negative", "space", "out of range",
        "blank line", "two newlines", "carriage returns", "one short", "one over", "truncated", "ramp short", "ramp cut"])
def test_garbled_input_fails(tmp_path, capsys, arguments):
    arguments = arguments(tmp_path)
    print(f"garbled input {arguments[:2]}")
    status, printed, out = run(arguments, capsys)
    assert status == 1
    assert "Error" in out.err
    assert not printed
