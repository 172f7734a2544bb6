# Command line

import gdstk
import pytest

from udslice.slices import SLICES


# Full build
def test_build_writes_every_view(built):
    out, _ = built
    written = sorted(str(path.relative_to(out)) for path in out.rglob("*") if path.is_file())
    expected = [f"{folder}/{name}.{folder}" for folder in ("cdl", "gds", "lef") for name in SLICES]
    assert written == sorted(expected + ["lef/udslice_site.lef"])


def test_build_reports_each_slice(built):
    _, result = built
    assert [line.split(":")[0] for line in result.stdout.splitlines()] == [f"built {name}" for name in SLICES]


@pytest.mark.parametrize("name", SLICES)
def test_built_gds_holds_slice(built, name):
    out, _ = built
    (cell,) = gdstk.read_gds(str(out / "gds" / f"{name}.gds")).top_level()
    assert cell.name == name
    assert sorted(label.text for label in cell.labels) == sorted(SLICES[name]().netlist().ports)


# Short names on the command line, prefixed names in the views
def test_short_name_builds_prefixed_cell(udslice_cli, tmp_path):
    result = udslice_cli("build", "row_drv", "--out", "out")
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith("built udslice_row_drv:")
    (cell,) = gdstk.read_gds(str(tmp_path / "out" / "gds" / "udslice_row_drv.gds")).top_level()
    assert cell.name == "udslice_row_drv"


def test_every_cell_carries_the_prefix():
    assert all(name.startswith("udslice_") for name in SLICES)


def test_prefixed_name_is_refused_on_the_command_line(udslice_cli, tmp_path):
    result = udslice_cli("build", "udslice_row_drv", "--out", "out")
    assert result.returncode == 2
    assert "unknown slice udslice_row_drv; the slices are guard_tap, end_cap, row_drv, puf_bit, col_sense" in result.stderr


# Refused requests
def test_unknown_slice(udslice_cli, tmp_path):
    result = udslice_cli("build", "nosuchcell", "--out", tmp_path / "out")
    assert result.returncode == 2
    assert "nosuchcell" in result.stderr
    assert "guard_tap, end_cap, row_drv" in result.stderr
    assert not (tmp_path / "out").exists()


def test_unknown_via_type(udslice_cli, tmp_path):
    result = udslice_cli("primitive", "via_array", "via_type=Via9", "--out", "x.gds")
    assert result.returncode == 2
    assert "Via1, Via2, Via3, Via4, TopVia1, TopVia2" in result.stderr
    assert not (tmp_path / "x.gds").exists()


def test_zero_width(udslice_cli, tmp_path):
    result = udslice_cli("primitive", "nmos", "width=0", "--out", "x.gds")
    assert result.returncode == 2
    assert "width must be positive" in result.stderr
    assert not (tmp_path / "x.gds").exists()


@pytest.mark.parametrize("arguments, cause", [
    (["nosuch"], "unknown primitive"),
    (["nmos", "bogus=1"], "bogus"),
    (["nmos", "width"], "not of the form name=value"),
])
def test_refused_primitive(udslice_cli, arguments, cause):
    result = udslice_cli("primitive", *arguments, "--out", "x.gds")
    assert result.returncode == 2
    assert cause in result.stderr


# One primitive
def test_primitive_written(udslice_cli, tmp_path):
    result = udslice_cli("primitive", "nmos", "width=1.0", "nf=2", "--out", "x.gds")
    assert result.returncode == 0, result.stderr
    (cell,) = gdstk.read_gds(str(tmp_path / "x.gds")).top_level()
    assert cell.name == "nmos_w1_l0.13_nf2_m1"


# Refused characterisation requests
@pytest.mark.parametrize("arguments, named", [
    (["characterise", "nosuchcell", "--netlists", "nets"], "nosuchcell"),
    (["characterise", "row_drv", "--netlists", "nets"], "udslice_row_drv.spice"),
    (["characterise", "row_drv", "--limits", "missing.toml"], "missing.toml"),
    (["characterise", "row_drv", "--corners", "tt,nokit"], "tt,nokit"),
    (["verilog", "--lib", "missing.lib"], "missing.lib"),
    (["between", "row_drv", "--lib", "missing.lib", "--corner", "tt"], "missing.lib"),
    (["between", "row_drv", "--lib", "missing.lib", "--corner", "nokit"], "nokit"),
])
def test_characterisation_refuses(udslice_cli, tmp_path, arguments, named):
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "cells"\nkit = "ihp-sg13g2"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n')
    if arguments[0] != "verilog" and "--limits" not in arguments:
        arguments = arguments + ["--limits", limits]
    result = udslice_cli(*arguments)
    assert result.returncode == 2
    assert named in result.stderr
    assert not (tmp_path / "build").exists()


def test_verilog_of_garbled_liberty(udslice_cli, tmp_path):
    (tmp_path / "bad.lib").write_text("library (udslice_tt) {\n  cell (udslice_row_drv) {\n")
    result = udslice_cli("verilog", "--lib", "bad.lib", "--out", "v")
    assert result.returncode == 2
    assert "not closed" in result.stderr
    assert not (tmp_path / "v").exists()
