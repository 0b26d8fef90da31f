# ------------------------------------------------------------------------------
# test_make.py
# Flow stops on a wrong environment before writing
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def copy(tmp_path):
    """Sources of the project beside the project's own .venv."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    for name in listed.stdout.split():
        source = ROOT / name
        if source.is_file():
            target = tmp_path / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    (tmp_path / ".venv").symlink_to(ROOT / ".venv")
    return tmp_path


def make(folder, **changes):
    env = dict(os.environ)
    for key, value in changes.items():
        if value is None:
            env.pop(key, None)
        else:
            env[key] = value
    return subprocess.run(["make", "views"], cwd=folder, env=env, capture_output=True, text=True)


def assert_stopped(result, folder, words):
    lines = [line for line in result.stderr.splitlines() if line.strip()]
    assert result.returncode != 0
    assert len(lines) == 1, result.stderr
    assert words in lines[0]
    assert not (folder / "build").exists()
    for view in (folder / "cells").rglob("*.*"):
        assert view.read_bytes() == (ROOT / view.relative_to(folder)).read_bytes()


def test_missing_pdk_root(copy):
    assert_stopped(make(copy, PDK_ROOT=None), copy, "PDK_ROOT is not set")


def test_missing_flow_home(copy):
    assert_stopped(make(copy, FLOW_HOME=None), copy, "FLOW_HOME is not set")


def test_missing_platform_file(copy, tmp_path_factory):
    flow = tmp_path_factory.mktemp("flow")
    platform = flow / "platforms" / "sky130hs"
    shutil.copytree(Path(os.environ["FLOW_HOME"]) / "platforms" / "sky130hs", platform)
    (platform / "make_tracks.tcl").unlink()
    assert_stopped(make(copy, FLOW_HOME=str(flow)), copy, "make_tracks.tcl")


def test_garbled_table(copy):
    table = copy / "tech" / "sky130hs.toml"
    table.write_text(table.read_text().replace("height_um        = 3.33", "height_um        = ="))
    assert_stopped(make(copy), copy, "tech/sky130hs.toml")
