"""Cores for the sign-off run"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import usable_cores  # noqa: E402


def test_version_two_quota(tmp_path):
    print("a 2.5-core quota rounds up to 3")
    (tmp_path / "cpu.max").write_text("250000 100000\n")
    assert usable_cores.quota_cores(tmp_path) == 3


def test_version_two_without_quota(tmp_path):
    print("no quota leaves the affinity")
    (tmp_path / "cpu.max").write_text("max 100000\n")
    assert usable_cores.quota_cores(tmp_path) is None
    assert usable_cores.usable_cores(tmp_path) == len(os.sched_getaffinity(0))


def test_version_one_quota(tmp_path):
    print("a cgroup v1 quota of two cores")
    (tmp_path / "cpu").mkdir()
    (tmp_path / "cpu" / "cpu.cfs_quota_us").write_text("200000\n")
    (tmp_path / "cpu" / "cpu.cfs_period_us").write_text("100000\n")
    assert usable_cores.quota_cores(tmp_path) == 2
    assert usable_cores.usable_cores(tmp_path) == min(2, len(os.sched_getaffinity(0)))


def test_no_cgroup_files(tmp_path):
    print("no cgroup files leave the affinity")
    assert usable_cores.usable_cores(tmp_path) == len(os.sched_getaffinity(0))


def test_garbled_quota_fails(tmp_path):
    print("a garbled quota fails")
    (tmp_path / "cpu.max").write_text("lots\n")
    with pytest.raises(ValueError):
        usable_cores.quota_cores(tmp_path)
