import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
VIEWS = ["lef/cimeta.lef", "verilog/cimeta.v", "lib/cimeta_ss_100C_1v60.lib", "lib/cimeta_tt_025C_1v80.lib"]
SOURCES = ["cells/cimeta_inv_2/cimeta_inv_2.cdl", "cimeta/liberty.py", "Makefile", "pyproject.toml"]
SOURCE_TIME = 1_700_000_000
BUILD_TIME = SOURCE_TIME + 100


def make(folder, *args):
    # A make that calls this test passes its own flags down, so they are cleared.
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    env["PYTHON_SYSTEM"] = "false"      # any attempt to build the venv fails
    return subprocess.run(["make", *args], cwd=folder, env=env, capture_output=True, text=True)


@pytest.fixture
def tree(tmp_path):
    """A copy of the Makefile with one file a source folder, committed views and a fresh build."""
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    (tmp_path / "pyproject.toml").write_text("[project]\nname = \"nokit\"\n")
    for source in SOURCES[:2]:
        (tmp_path / source).parent.mkdir(parents=True)
        (tmp_path / source).write_text("source\n")
    for view in VIEWS:
        (tmp_path / view).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / view).write_text(f"committed {view}\n")
        (tmp_path / "build" / view).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / view).write_text(f"built {view}\n")
        os.utime(tmp_path / "build" / view, (BUILD_TIME, BUILD_TIME))
    for source in SOURCES:
        os.utime(tmp_path / source, (SOURCE_TIME, SOURCE_TIME))
    return tmp_path


def committed(folder):
    return {view: (folder / view).read_text() for view in VIEWS}


def test_publish_builds_nothing():
    plan = make(ROOT, "-n", "publish")
    assert plan.returncode == 0, plan.stderr
    for step in ("cimeta.build", "signoff", "cimeta.characterize", "venv", "pip"):
        assert step not in plan.stdout


def test_fresh_build_is_published_without_a_warning(tree):
    # bytecode newer than the build is no source
    (tree / "cimeta" / "__pycache__").mkdir()
    (tree / "cimeta" / "__pycache__" / "liberty.cpython-311.pyc").write_bytes(b"")
    result = make(tree, "publish")
    assert result.returncode == 0, result.stderr
    assert "warning" not in result.stdout + result.stderr
    assert committed(tree) == {view: f"built {view}\n" for view in VIEWS}
    assert not (tree / ".venv").exists()


@pytest.mark.parametrize("view", ["verilog/cimeta.v", "lib/cimeta_ss_100C_1v60.lib"])
def test_missing_built_view_fails_and_copies_nothing(tree, view):
    (tree / "build" / view).unlink()
    result = make(tree, "publish")
    assert result.returncode != 0
    assert f"built views missing: build/{view}" in result.stderr
    assert committed(tree) == {view: f"committed {view}\n" for view in VIEWS}


def test_no_liberty_at_all_fails(tree):
    for view in VIEWS[2:]:
        (tree / view).unlink()
        (tree / "build" / view).unlink()
    result = make(tree, "publish")
    assert result.returncode != 0
    assert "built views missing: build/lib/cimeta_*.lib" in result.stderr


@pytest.mark.parametrize("source", SOURCES)
def test_stale_build_is_reported(tree, source):
    # Only the typical Liberty was built before the source changed.
    stale = "lib/cimeta_tt_025C_1v80.lib"
    os.utime(tree / "build" / stale, (BUILD_TIME - 50, BUILD_TIME - 50))
    os.utime(tree / source, (BUILD_TIME - 20, BUILD_TIME - 20))
    result = make(tree, "publish")
    assert result.returncode == 0, result.stderr
    warnings = [line for line in result.stderr.splitlines() if "warning" in line]
    assert warnings == [f"publish: warning: build/{stale} is older than its sources (1 newer, first {source})"]
    assert committed(tree) == {view: f"built {view}\n" for view in VIEWS}
