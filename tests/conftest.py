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


@pytest.fixture
def kit(tmp_path, monkeypatch):
    """A kit folder holding only ngspice's .spiceinit, named by PDK_ROOT."""
    from udslice.characteriser import spice

    models = tmp_path / "pdk" / spice.KIT / "libs.tech" / "ngspice"
    models.mkdir(parents=True)
    (models / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return models


@pytest.fixture
def ngspice(tmp_path, monkeypatch):
    """Place a shell script named ngspice first on PATH, with the given body."""
    folder = tmp_path / "bin"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ.get('PATH', '')}")

    def place(body):
        script = folder / "ngspice"
        script.write_text(f"#!/bin/sh\n{body}\n")
        script.chmod(0o755)
    return place


@pytest.fixture
def plain_deck():
    """Run a deck at tt around one extracted cell with trapezoidal steps, apart from the characteriser's settings.

    Called as run(folder, title, netlist, supplies, body, control); returns every printed name = value.
    """
    import re
    import shutil

    def run(folder, title, netlist, supplies, body, control):
        from udslice.errors import UdsliceError
        from udslice.kit import kit_root

        try:
            kit = kit_root() / "libs.tech" / "ngspice"
        except UdsliceError as error:
            pytest.fail(f"the kit's ngspice models cannot be found: {error}")
        shutil.copy(kit / ".spiceinit", folder / ".spiceinit")
        deck = (f"* {title}\n.lib cornerMOSlv.lib mos_tt\n.include {netlist}\n.temp 25\n{supplies}\n{body}\n"
                f".control\n{control}\n.endc\n.end\n")
        (folder / "deck.sp").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                                env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
        assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
        values = dict(re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE))
        return {name: float(value) for name, value in values.items()}
    return run
