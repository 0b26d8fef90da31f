# ------------------------------------------------------------------------------
# test_probe_step_cost.py
# Step-cost probe deck against the step cap it sets
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parents[1] / "benches" / "probe_step_cost.sp"


def points_per_ns(tmp_path, *defines, env=None):
    command = ["ngspice", "-b"]
    for define in defines:
        command += ["-D", define]
    result = subprocess.run(command + [str(DECK)], cwd=tmp_path, capture_output=True,
                            text=True, env=env, timeout=600)
    found = re.search(r"^points_per_ns = (\S+)", result.stdout, re.M)
    return result, float(found.group(1)) if found else None


# A capped step gives at least one point per cap, so points per ns is close to
# 1/tmax: 1000 at 1 ps and 100 at 10 ps.
@pytest.mark.parametrize("tmax, expected", [("1p", 1000), ("10p", 100)])
def test_points_follow_step_cap(tmp_path, tmax, expected):
    _, value = points_per_ns(tmp_path, "tstop_ns=2", f"tmax={tmax}")
    assert value is not None
    assert expected <= value < 1.2 * expected


def test_missing_kit_fails(tmp_path):
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    result, value = points_per_ns(tmp_path, "tstop_ns=2", env=env)
    assert value is None
    assert "PDK_ROOT" in result.stdout + result.stderr
