"""Copier noise breakdown"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import copier_noise  # noqa: E402

NOISE2 = """onoise_total = 4.6904158e-09
onoise_total.m.xb.xmn.msky130_fd_pr__nfet_01v8 = 3.0e-09
onoise_total.m.xb.xmn.msky130_fd_pr__nfet_01v8.1overf = 1.0e-09
onoise_total.m.xb.xmn.msky130_fd_pr__nfet_01v8.id = 2.8284271e-09
onoise_total.m.xa.xmp.msky130_fd_pr__pfet_01v8_lvt.id = 2.0e-09
onoise_total.m.xbias.xcore.xra.msky130_fd_pr__nfet_01v8.id = 2.0e-09
onoise_total_r.xbias.xcore.xrz.rbody = 2.2360680e-09
onoise_total_r.xbias.xcore.xrz.rbody_thermal = 2.0e-09
onoise_total_r.xbias.xcore.xrz.rbody_1overf = 1.0e-09
"""


def test_groups_follow_the_run():
    assert copier_noise.group("m.xa.xmn.msky130_fd_pr__nfet_01v8", "sample") == "sampler memory N"
    assert copier_noise.group("m.xa.xmn.msky130_fd_pr__nfet_01v8", "hold") == "holder memory N"
    assert copier_noise.group("m.xb.xsnn.msky130_fd_pr__nfet_01v8", "hold") == "sampler switches"
    assert copier_noise.group("m.xb.xdpn.msky130_fd_pr__nfet_01v8", "hold") == "sampler switches"
    assert copier_noise.group("m.xb.xbpno.msky130_fd_pr__nfet_01v8", "hold") == "sampler boosters"
    assert copier_noise.group("m.xa.xbpno.msky130_fd_pr__nfet_01v8", "hold") == "holder rest"
    assert copier_noise.group("m.xb.xmn.msky130_fd_pr__nfet_01v8", "sample") == "idle copiers"
    assert copier_noise.group("m.xh.x7.msky130_fd_pr__nfet_01v8", "hold") == "idle copiers"
    assert copier_noise.group("m.xbias.xcore.xpass.msky130_fd_pr__pfet_01v8_lvt", "hold") == "regulator"
    assert copier_noise.group("m.xbias.xcore.xmj3.msky130_fd_pr__pfet_01v8", "hold") == "regulator"
    assert copier_noise.group("m.xbias.xcore.xdbn.msky130_fd_pr__nfet_01v8", "hold") == "bias"
    assert copier_noise.group("m.xref.x12.msky130_fd_pr__nfet_01v8", "hold") == "reference"
    assert copier_noise.group("m.xta.xmn.msky130_fd_pr__nfet_01v8", "hold") == "input and transfer switches"
    assert copier_noise.group("rinb", "sample") == "bench sources"


def test_breakdown_adds_up(tmp_path):
    path = tmp_path / "hold_m20u_100k.txt"
    path.write_text(NOISE2)
    total, groups = copier_noise.breakdown(path, "hold")
    assert total == pytest.approx(math.sqrt(22) * 1e-9)
    assert math.sqrt(groups["sampler memory N"][0]) == pytest.approx(3e-9, rel=1e-6)
    assert math.sqrt(groups["sampler memory N"][1]) == pytest.approx(1e-9)
    assert math.sqrt(groups["regulator"][0]) == pytest.approx(3e-9, rel=1e-6)
    assert math.sqrt(groups["holder memory P"][0]) == pytest.approx(2e-9)


def test_breakdown_stops_on_a_missing_share(tmp_path):
    path = tmp_path / "hold_m20u_100k.txt"
    path.write_text(NOISE2.replace("onoise_total = 4.6904158e-09", "onoise_total = 5.0e-09"))
    with pytest.raises(copier_noise.NoiseError):
        copier_noise.breakdown(path, "hold")


def test_one_pole_transfer():
    corner = 30e6
    frequency = [1e6 * 10 ** (index / 200) for index in range(601)]
    density = [1 / (1 + (f / corner) ** 2) for f in frequency]
    found, peak, _, bandwidth = copier_noise.transfer(frequency, density)
    assert found == pytest.approx(corner, rel=3e-3)
    assert peak == pytest.approx(0.0, abs=1e-6)
    assert bandwidth == pytest.approx(corner * (math.atan(1e9 / corner) - math.atan(1e6 / corner)), rel=0.01)


def test_integral_of_a_flat_density():
    frequency = [1e5 * 10 ** (index / 20) for index in range(101)]
    assert copier_noise.integrate(frequency, [1.0] * 101) == pytest.approx(1e10 - 1e5, rel=1e-2)
    assert copier_noise.integrate(frequency, [1.0] * 101, high=2e6) == pytest.approx(2e6 - 1e5, rel=2e-2)
