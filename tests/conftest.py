# Shared test fixtures

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


# Give the command line the work tree's package, because it runs outside the work tree
def _run(*arguments, cwd):
    search = os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")]))
    return subprocess.run([sys.executable, "-m", "udslice", *map(str, arguments)], cwd=cwd,
                          env=dict(os.environ, PYTHONPATH=search), capture_output=True, text=True, timeout=60)


@pytest.fixture
def udslice_cli(tmp_path):
    """Run the command line in tmp_path, so that relative outputs never land in the work tree."""
    return lambda *arguments: _run(*arguments, cwd=tmp_path)


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """One full build, shared by the LEF and command-line tests: (output folder, finished process)."""
    out = tmp_path_factory.mktemp("build")
    result = _run("build", "--out", out, cwd=out)
    assert result.returncode == 0, result.stderr
    return out, result


@pytest.fixture(scope="session")
def tt():
    """The typical corner of the limits file."""
    from udslice.characteriser import spice

    return [corner for corner in spice.corners(ROOT / "signoff" / "udslice.limits.toml") if corner.name == "tt"][0]
