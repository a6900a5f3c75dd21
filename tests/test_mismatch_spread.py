"""Spread over mismatch samples"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import mismatch_spread  # noqa: E402
from crossing_table import FigureError  # noqa: E402


def write_sample(root, index, seed, text):
    folder = root / f"tt_sample_{index}"
    folder.mkdir()
    (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")
    (folder / "post.log").write_text(text)
    return folder


def test_known_spread():
    print("summarising four known samples")
    summary = mismatch_spread.spread([(1, -0.5), (2, 2.5), (3, 4.5), (4, -3.5)], 3)
    assert summary["count"] == 4
    assert summary["mean"] == pytest.approx(0.75)
    assert summary["sigma"] == pytest.approx(math.sqrt((1.25**2 + 1.75**2 + 3.75**2 + 4.25**2) / 3))
    assert summary["outside"] == [(3, 4.5), (4, -3.5)]


def test_limit_is_inclusive_and_sign_blind():
    print("checking the ±3 LSB edge and both signs")
    summary = mismatch_spread.spread([(7, 3.0), (8, -3.0), (9, 3.01), (10, -3.01)], 3)
    assert summary["outside"] == [(9, 3.01), (10, -3.01)]


def test_extremes_in_both_orders():
    print("picking the extremes in both orders")
    forward = mismatch_spread.spread([(1, -2.0), (2, 1.5)], 3)
    backward = mismatch_spread.spread([(2, 1.5), (1, -2.0)], 3)
    for summary in (forward, backward):
        assert summary["low"] == (1, -2.0)
        assert summary["high"] == (2, 1.5)


def test_samples_are_read_with_their_seeds(tmp_path):
    print("reading sample folders")
    write_sample(tmp_path, 1, 11, "err_lsb = 2.5\n")
    write_sample(tmp_path, 2, 12, "code = 515\nerr_lsb = 3.5\n")
    assert mismatch_spread.main([str(tmp_path), "--limit", "3"]) == 0
    assert mismatch_spread.read_sample(tmp_path / "tt_sample_2", "err_lsb") == (12, 3.5)


def test_missing_figure_fails(tmp_path):
    print("dropping a figure from one sample")
    write_sample(tmp_path, 1, 1, "err_lsb = 0.5\n")
    write_sample(tmp_path, 2, 2, "code = 512\n")
    assert mismatch_spread.main([str(tmp_path), "--limit", "3"]) == 1


def test_garbled_figure_fails(tmp_path):
    print("garbling a figure")
    folder = write_sample(tmp_path, 1, 1, "err_lsb = 0.5.1\n")
    with pytest.raises(FigureError, match="err_lsb"):
        mismatch_spread.read_sample(folder, "err_lsb")


def test_missing_seed_or_samples_fail(tmp_path):
    print("removing the seed, then every sample")
    folder = write_sample(tmp_path, 1, 1, "err_lsb = 0.5\n")
    (folder / "run.sp").write_text("* run at tt\n")
    with pytest.raises(FigureError, match="seed"):
        mismatch_spread.read_sample(folder, "err_lsb")
    assert mismatch_spread.main([str(tmp_path / "none"), "--limit", "3"]) == 1
