#!/usr/bin/env python3
"""Cores this process may keep busy: its CPU affinity, capped by a cgroup CPU quota"""

import math
import os
import sys
from pathlib import Path


def quota_cores(root="/sys/fs/cgroup"):
    """Whole cores granted by a cgroup v2 or v1 quota, or None where no quota is set."""
    root = Path(root)
    version_two = root / "cpu.max"
    if version_two.exists():
        quota, period = version_two.read_text().split()[:2]
        return None if quota == "max" else max(1, math.ceil(int(quota) / int(period)))
    version_one = root / "cpu" / "cpu.cfs_quota_us"
    if version_one.exists():
        quota = int(version_one.read_text())
        period = int((root / "cpu" / "cpu.cfs_period_us").read_text())
        return None if quota <= 0 else max(1, math.ceil(quota / period))
    return None


def usable_cores(root="/sys/fs/cgroup"):
    cores = len(os.sched_getaffinity(0))
    quota = quota_cores(root)
    return cores if quota is None else min(cores, quota)


if __name__ == "__main__":
    print(usable_cores(*sys.argv[1:]))
