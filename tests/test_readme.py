# README commands

import pathlib
import re
import shlex
import subprocess

import os

import pytest

from udslice.__main__ import command_line
from udslice.errors import UdsliceError

ROOT = pathlib.Path(__file__).resolve().parents[1]
README = ROOT / "README.md"
VENV_FORM = [".venv/bin/python", "-m", "udslice"]


def commands(text):
    """Every make, udslice and signoff command of a README, from its code blocks and inline code."""
    found = [line.strip() for line in text.splitlines() if line.startswith("    ") and line.strip()]
    found += re.findall(r"`([^`\n]+)`", text)
    words = ("make", "signoff", "klayout", "python", "python3", "python3.11", ".venv/bin/python")
    return [command for command in dict.fromkeys(found) if len(command.split()) > 1 and command.split()[0] in words]


def read(path):
    """The commands of the README at path, which must hold some."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise UdsliceError(f"{path}: {error.strerror}") from None
    found = commands(text)
    if not found:
        raise UdsliceError(f"{path} gives no command")
    return found


def problem(command, root=ROOT):
    """What is wrong with one README command on a clean clone, or None."""
    words = shlex.split(command)
    if words[0] == "make":
        result = subprocess.run(["make", "-n", "-C", str(root), *words[1:]], capture_output=True, text=True, timeout=60)
        return None if result.returncode == 0 else result.stderr.strip().splitlines()[-1]
    if words[0] == "klayout":
        missing = [word for word in words[1:] if not word.startswith("-") and not (root / os.path.expandvars(word)).exists()]
        return f"no file {', '.join(missing)}" if missing else None
    if words[0] == "signoff":
        if words[1] not in ("run", "extract"):
            return f"signoff has no command {words[1]} that the project uses"
        if len(words) < 3:
            return None
        result = subprocess.run(["signoff", "validate", words[2]], cwd=root, capture_output=True, text=True, timeout=60)
        return None if result.returncode == 0 else f"signoff validate {words[2]} failed"
    if words[:3] != VENV_FORM:
        return f"not in the form {' '.join(VENV_FORM)} ..., which alone has the packages after make views"
    try:
        command_line().parse_args(words[3:])
    except SystemExit:
        return "the udslice command line refuses it"
    return None


# Read the README's commands
def test_readme_names_its_commands():
    found = read(README)
    print(f"{len(found)} commands in the README")
    assert "make views" in found and "make test" in found
    assert any(command.startswith(".venv/bin/python -m udslice route ") for command in found)


@pytest.mark.parametrize("command", read(README))
def test_readme_command_works_as_written(command):
    assert problem(command) is None, problem(command)


# Run the README's route command on its case
def test_readme_route_command_runs(tmp_path):
    (command,) = [command for command in read(README) if command.startswith(".venv/bin/python -m udslice route ")]
    words = shlex.split(command)
    words[words.index("--gds") + 1] = str(tmp_path / "route.gds")
    result = subprocess.run([str(ROOT / words[0]), *words[1:]], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert "check: every routed net joins exactly its pins" in result.stdout
    assert (tmp_path / "route.gds").stat().st_size > 0


# Refuse commands that do not exist or need another Python
@pytest.mark.parametrize("command, cause", [
    ("make views2", "No rule to make target 'views2'"),
    ("make peers", "No rule to make target 'peers'"),
    ("python -m udslice route tests/cases/router/chain.toml --gds x.gds", "not in the form"),
    (".venv/bin/python -m udslice rout tests/cases/router/chain.toml --gds x.gds", "refuses"),
    (".venv/bin/python -m udslice route tests/cases/router/chain.toml", "refuses"),
    ("signoff run signoff/nothing.toml", "signoff validate"),
    ("signoff check signoff/udslice.toml", "no command check"),
    ("klayout -l $PDK_ROOT/ihp-sg13g2/nothing.lyp", "no file"),
])
def test_broken_command_is_found(command, cause):
    assert cause in (problem(command) or "")


def test_commands_found_in_blocks_and_inline():
    text = "Run\n\n    make views\n\nthen `make test` or `.venv/bin/python -m udslice build` with `make`, not `build/gds`.\n"
    assert commands(text) == ["make views", "make test", ".venv/bin/python -m udslice build"]


# Refuse a README that is missing or gives no command
def test_missing_readme_fails(tmp_path):
    with pytest.raises(UdsliceError, match="README.md: No such file"):
        read(tmp_path / "README.md")


def test_readme_without_commands_fails(tmp_path):
    (tmp_path / "README.md").write_text("A README with `code` but no command.\n")
    with pytest.raises(UdsliceError, match="gives no command"):
        read(tmp_path / "README.md")
