# Macro tiler tests

import re
import shutil
import subprocess
import sys

import pytest

from udslice import macro, rails, router
from udslice.bench import macro_bench
from udslice.errors import UdsliceError

from conftest import ROOT


@pytest.fixture(scope="module")
def default():
    return macro.Macro(4, 8)


@pytest.fixture(scope="module")
def views(default, tmp_path_factory):
    """GDS, CDL and LEF of the default macro in a folder of their own."""
    return default.write_views(tmp_path_factory.mktemp("macro"), "tests")


# Sizes
@pytest.mark.parametrize("rows, cols, named", [
    (0, 8, "rows 0 is outside 1 to 64"), (65, 8, "rows 65 is outside 1 to 64"),
    (4, 0, "columns 0 is outside 1 to 64"), (4, 65, "columns 65 is outside 1 to 64"),
    ("2.5", 8, "rows '2.5' is not a whole number"), (4, "-1", "columns '-1' is not a whole number"),
    (True, 8, "rows True is not a whole number"), (4, "eight", "columns 'eight' is not a whole number"),
])
def test_bad_size_is_named(rows, cols, named):
    print(f"macro {rows!r} by {cols!r}")
    with pytest.raises(UdsliceError, match=re.escape(named)):
        macro.Macro(rows, cols)


@pytest.mark.parametrize("rows, cols", [(1, 1), (64, 64), (1, 64), (64, 1)])
def test_sizes_at_the_bounds_route(rows, cols, tmp_path):
    array = macro.Macro(rows, cols)
    print(array.summary())
    assert array.check_channels(tmp_path) == []


@pytest.mark.parametrize("rows, cols", [(4, 8), (16, 32), (64, 64), (3, 9), (2, 17), (1, 1)])
def test_size_by_hand(rows, cols):
    # Left channel of 3 tracks, or 2 grid steps where every net runs straight; end caps, row_drv and taps; supply column
    width = {1: 0.96, 2: 1.44}.get(rows, 1.92) + 10.56 + 3.84 * cols + 0.96 * ((cols - 1) // 8) + 3.36
    height = 0.96 + 3.84 * (rows + 3) + 0.48
    array = macro.Macro(rows, cols)
    print(f"{rows} x {cols}: {array.width:g} x {array.height:g} um, by hand {width:g} x {height:g} um")
    assert (array.width, array.height) == (pytest.approx(width, abs=1e-6), pytest.approx(height, abs=1e-6))


def test_bad_size_stops_the_command(udslice_cli):
    result = udslice_cli("macro", "--rows", "4", "--cols", "65", "--out", "macro")
    assert result.returncode == 2
    assert "columns 65 is outside 1 to 64" in result.stderr


def test_command_writes_three_views(udslice_cli, tmp_path):
    result = udslice_cli("macro", "--rows", "2", "--cols", "3", "--out", "macro")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    for suffix in ("gds", "cdl", "lef"):
        assert (tmp_path / "macro" / f"udslice_macro_2x3.{suffix}").stat().st_size > 0
    assert "no misses" in result.stdout


# Floorplan
def test_rows_alternate_and_stack(default):
    kinds = [(row.kind, row.index, row.flipped) for row in default.stack]
    assert kinds == [("ring", 0, True), ("sense", 0, False), ("bits", 0, True), ("bits", 1, False),
                     ("bits", 2, True), ("bits", 3, False), ("ring", 1, True)]
    assert all(round(b.y - a.y, 4) == default.pitch.height for a, b in zip(default.stack, default.stack[1:]))


@pytest.mark.parametrize("cols, taps", [(8, []), (9, [8]), (16, [8]), (17, [8, 16])])
def test_guard_tap_after_every_eighth_column(cols, taps):
    array = macro.Macro(1, cols)
    gaps = [column for column in range(1, cols) if round(array.bit_x[column] - array.bit_x[column - 1], 4) > 3.84]
    assert gaps == taps
    cells = [one for one in array.placements() if one.name.startswith("tap_bits0")]
    assert len(cells) == 2 + len(taps)


def test_every_row_ends_with_end_caps(default):
    for row in default.stack:
        tag = f"{row.kind}{row.index}"
        caps = sorted(one.x for one in default.placements() if one.name.startswith(f"cap_{tag}_"))
        assert caps == [default.x_rows, round(default.x_supply - 0.96, 4)]


def test_slices_tile_without_gap_or_overlap(default):
    for row in default.stack:
        spans = sorted((one.x, one.x + default.pieces[one.cell].width) for one in default.placements() if one.y == row.y)
        assert spans[0][0] == default.x_rows
        assert all(abs(a[1] - b[0]) < 1e-6 for a, b in zip(spans, spans[1:])), row


# Array description
def test_description_connects_rows_and_columns(default):
    subckts = default.netlist()
    top = subckts[-1]
    assert top.ports == default.ports()
    placed = {device.name: device for device in top.devices}
    bit = dict(zip(default.pieces["udslice_puf_bit"].netlist().ports, placed["bit_2_5"].connections))
    assert (bit["PRE_N"], bit["EVAL"], bit["RWL"], bit["RBL"]) == ("pre_n_2", "eval_2", "rwl_2", "rbl_5")
    driver = dict(zip(default.pieces["udslice_row_drv"].netlist().ports, placed["drv_2"].connections))
    assert (driver["SEL"], driver["PRE_N_R"], driver["RWL"]) == ("SEL[2]", "pre_n_2", "rwl_2")
    sense = dict(zip(default.pieces["udslice_col_sense"].netlist().ports, placed["sense_5"].connections))
    assert (sense["RBL"], sense["Q"], sense["SAE"]) == ("rbl_5", "Q[5]", "SAE")
    counts = {}
    for device in top.devices:
        counts[device.cell] = counts.get(device.cell, 0) + 1
    assert counts["udslice_puf_bit"] == 32 and counts["udslice_col_sense"] == 8 and counts["udslice_row_drv"] == 4


def test_cdl_holds_each_slice_once(views):
    text = views[1].read_text()
    assert "generated by tests from the array description" in text
    for name in ("udslice_guard_tap", "udslice_end_cap", "udslice_row_drv", "udslice_puf_bit", "udslice_col_sense", "udslice_macro_4x8"):
        assert text.count(f".SUBCKT {name} ") == 1
    assert "Xbit_3_7 VDD VSS VDDQ pre_n_3 eval_3 rwl_3 rbl_7 udslice_puf_bit" in text


# Views
def test_gds_places_slices_by_reference(views, default):
    import gdstk

    library = gdstk.read_gds(str(views[0]))
    top = [cell for cell in library.top_level()]
    assert [cell.name for cell in top] == [default.name]
    (low, high) = top[0].bounding_box()
    assert high[0] <= default.width + 1e-6 and high[1] <= default.height + 1e-6 and low[0] >= 0 and low[1] >= 0
    assert len(top[0].references) == len(default.placements())
    labels = sorted({label.text for label in top[0].labels})
    assert labels == sorted(default.ports())


def test_lef_is_a_block_with_every_port(views, default):
    text = views[2].read_text()
    assert "CLASS BLOCK ;" in text and f"SIZE {default.width:g} BY {default.height:g} ;" in text
    pins = re.findall(r"PIN (\S+)\n\s+DIRECTION (\w+) ;\n\s+USE (\w+) ;\n\s+PORT\n\s+LAYER (\w+) ;", text)
    assert [pin[0] for pin in pins] == default.ports()
    layers = {name: layer for name, _, _, layer in pins}
    assert layers["SEL[0]"] == "Metal3" and layers["Q[7]"] == "Metal2" and layers["VDDQ"] == "Metal4"
    assert {use for name, _, use, _ in pins if name in ("VDD", "VDDQ")} == {"POWER"}
    assert re.search(r"OBS\n(\s+LAYER Metal\d ;\n\s+RECT [^\n]+\n){5}\s+END", text)


def test_channels_join_again(default, tmp_path):
    assert default.check_channels(tmp_path) == []
    assert default.left_result.tracks_used == 3
    assert default.bottom_result.misses == [] and default.left_result.misses == []


def test_router_miss_stops_the_tiler():
    case = router.read_case(ROOT / "tests" / "cases" / "router" / "narrow.toml")
    with pytest.raises(UdsliceError, match=r"the router missed C"):
        macro.Macro._routed(case)


@pytest.mark.parametrize("port, level, found", [
    ("SEL", 2.88 + 0.405, "Metal3 branch to row_drv's EVAL .* from the branch to SEL;"),
    ("SEL", 3.60, "Metal2 branch to row_drv's SEL .* from the Metal2 on SEL of the flipped row;"),
    ("PRE", 1.375, "Metal3 branch to row_drv's PRE .* 0.205 um from the VDDQ strap;"),
    ("PRE", 0.905, "Metal3 branch to row_drv's PRE .* 0.205 um from PRE_N_R;"),
])
def test_branch_too_close_is_refused(default, monkeypatch, port, level, found):
    monkeypatch.setitem(macro.ACCESS, port, level)
    with pytest.raises(UdsliceError, match=found):
        default.check_access()


@pytest.mark.parametrize("port, level", [("SEL", 2.88 + 0.41), ("SEL", 3.59), ("PRE", 1.37), ("PRE", 0.91)])
def test_branch_just_clear_is_taken(default, monkeypatch, port, level):
    monkeypatch.setitem(macro.ACCESS, port, level)
    default.check_access()


# Rails on the macro, clean and with the planted fault
@pytest.mark.parametrize("rows, cols", [(4, 8), (3, 17)])
def test_rails_clean(rows, cols, tmp_path):
    array = macro.Macro(rows, cols)
    path = array.write_gds(tmp_path / f"{array.name}.gds")
    findings = rails.check(path, macro.rows_of(array))
    print("\n".join(rails.report(path, findings)))
    assert findings == []


def test_fault_rwl_on_vddq_is_a_tiler_patch_that_the_rails_check_sees(tmp_path):
    patch = ROOT / "tests" / "faults" / "rwl_on_vddq.patch"
    text = patch.read_text()
    assert text.startswith("Deliberate test bug")
    assert re.findall(r"^\+\+\+ b/(\S+)", text, re.M) == ["udslice/macro.py"]
    shutil.copytree(ROOT / "udslice", tmp_path / "udslice", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "lib", tmp_path / "lib")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    result = subprocess.run([sys.executable, "-m", "udslice", "macro", "--rows", "4", "--cols", "8", "--out", "out"],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    array = macro.Macro(4, 8)
    findings = rails.check(tmp_path / "out" / f"{array.name}.gds", macro.rows_of(array))
    print("\n".join(map(str, findings)))
    assert [(finding.net, finding.layer) for finding in findings] == [("RWL shorted to VDDQ", "Metal3")]


# Read bench
@pytest.mark.parametrize("name, rows, cols", [("macro_read", 4, 8), ("macro_read_3x9", 3, 9)])
def test_committed_bench_is_generated(name, rows, cols):
    assert (ROOT / "benches" / f"{name}.sp").read_text() == macro_bench.deck(rows, cols)


def test_pattern_reads_both_values_everywhere():
    stored = macro_bench.pattern(4, 8)
    assert len({tuple(row) for row in stored}) == 4
    assert all(set(row) == {0, 1} for row in stored)
    assert all({stored[row][column] for row in range(4)} == {0, 1} for column in range(8))


def _fake_macro(stored, wrong, turned):
    """A stand-in for the macro: bits held on capacitors, and each Q[c] a source that reads the bits' QB,
    except at (row, column) in wrong, and the bit at turned holding the opposite of its stored value."""
    rows, cols = len(stored), len(stored[0])
    starts = macro_bench.windows(rows)
    lines = [".subckt fakebit ground", "Rq q ground 1e15", "Cq q ground 1p", "Rqb qb ground 1e15", "Cqb qb ground 1p", ".ends",
             ".subckt fixedbit ground level=0", "Vq q ground {level}", "Vqb qb ground {1.2 - level}", ".ends"]
    ports = " ".join(["VDD VSS VDDQ"] + [f"SEL{row}" for row in range(rows)] + ["PRE EVAL RD PCH_N SAE"]
                     + [f"Q{column}" for column in range(cols)])
    lines.append(f".subckt udslice_macro_{rows}x{cols} {ports}")
    for row in range(rows):
        for column in range(cols):
            if (row, column) == turned:
                lines.append(f"Xbit_{row}_{column} VSS fixedbit level={1.2 * (1 - stored[row][column])}")
            else:
                lines.append(f"Xbit_{row}_{column} VSS fakebit")
    for column in range(cols):
        points = ["0 0"]
        for row, start in enumerate(starts):
            value = 1 - stored[row][column]
            if (row, column) == turned:
                value = stored[row][column]
            if (row, column) in wrong:
                value = 1 - value
            points += [f"{start + 0.5:g}n {1.2 * value:g}", f"{start + 2.5:g}n {1.2 * value:g}"]
        lines.append(f"VQ{column} Q{column} 0 PWL({' '.join(points)})")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("wrong, turned", [([], None), ([(2, 3), (0, 5)], None), ([(3, 7)], (1, 4)), ([(1, 4)], (1, 4))])
def test_bench_counts_errors(tmp_path, wrong, turned):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not installed")
    stored = macro_bench.pattern(4, 8)
    deck = macro_bench.deck(4, 8).splitlines()
    body = [deck[0], ".param vdd=1.2", _fake_macro(stored, wrong, turned)] + deck[1:]
    (tmp_path / "bench.sp").write_text("\n".join(body))
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    print({name: figures.get(name) for name in ("read_errors", "disturbed", "unsplit")})
    assert float(figures["read_errors"]) == len(wrong)
    assert float(figures["disturbed"]) == (1 if turned else 0)
    assert float(figures["unsplit"]) == 0


# RWL load against row_drv's limit
def _liberty_figure(text, cell, pin, name):
    body = text[text.index(f"cell ({cell})"):]
    body = body[body.index(f"pin ({pin})"):]
    return float(re.search(rf"\b{name} : ([0-9.eE+-]+);", body).group(1))


def test_widest_row_by_hand():
    # Sum puf_bit's RWL pin and the wire a column, at the heavier corner, against the lighter limit
    texts = [(ROOT / "lib" / f"udslice_{corner}.lib").read_text() for corner in ("tt", "ss")]
    column = max(_liberty_figure(text, "udslice_puf_bit", "RWL", "capacitance") for text in texts) + macro.RWL_WIRE
    limit = min(_liberty_figure(text, "udslice_row_drv", "RWL", "max_capacitance") for text in texts)
    print(f"{column * 1e3:.3f} fF a column against {limit * 1e3:g} fF: {macro.widest()} columns")
    assert macro.rwl_budget() == (pytest.approx(column), pytest.approx(limit))
    assert macro.widest() == int(limit // column)
    assert 20 < macro.widest() < 64


def test_widest_row_is_drawn_and_one_more_column_stops(tmp_path, udslice_cli):
    widest = macro.widest()
    macro.check_rwl_load(widest)
    with pytest.raises(UdsliceError) as error:
        macro.check_rwl_load(widest + 1)
    print(error.value)
    load = (widest + 1) * macro.rwl_budget()[0] * 1e3
    assert f"loads RWL with {load:.1f} fF" in str(error.value)
    assert "max_capacitance of 130 fF" in str(error.value) and f"at most {widest} columns" in str(error.value)
    result = udslice_cli("macro", "--rows", "1", "--cols", str(widest + 1), "--out", "macro")
    assert result.returncode == 2 and f"at most {widest} columns" in result.stderr
    assert not (tmp_path / "macro" / f"udslice_macro_1x{widest + 1}.gds").exists()


def _corner_lib(folder, corner, pin, limit):
    text = (ROOT / "lib" / "udslice_tt.lib").read_text()
    text = re.sub(r"(pin \(RWL\) \{\s*direction : input;\s*related_power_pin : VDD;\s*related_ground_pin : VSS;\s*)capacitance : [0-9.e-]+;",
                  rf"\g<1>capacitance : {pin};", text, count=1)
    text = text.replace("max_capacitance : 0.13;", f"max_capacitance : {limit};")
    (folder / f"udslice_{corner}.lib").write_text(text)


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_budget_takes_the_worst_corner_either_way(tmp_path, order):
    _corner_lib(tmp_path, order[0], 0.004, 0.12)
    _corner_lib(tmp_path, order[1], 0.003, 0.14)
    assert macro.rwl_budget(tmp_path) == (pytest.approx(0.004 + macro.RWL_WIRE), pytest.approx(0.12))


@pytest.mark.parametrize("damage", ["missing", "no_bit", "garbled"])
def test_budget_without_a_good_liberty_stops(tmp_path, damage):
    text = (ROOT / "lib" / "udslice_tt.lib").read_text()
    if damage == "no_bit":
        (tmp_path / "udslice_tt.lib").write_text(text.replace("cell (udslice_puf_bit)", "cell (other_bit)"))
    elif damage == "garbled":
        (tmp_path / "udslice_tt.lib").write_text(text.replace("max_capacitance : 0.13;", "max_capacitance : wide;"))
    with pytest.raises(UdsliceError, match="udslice_puf_bit|no Liberty|max_capacitance"):
        macro.check_rwl_load(8, tmp_path)


def test_rwl_wire_covers_the_extracted_macro():
    # Read each row's RWL wire from the extracted 4 by 8 macro, less eight puf_bit cells' own
    def wire(path, net):
        total = 0.0
        for line in path.read_text().splitlines():
            fields = line.split()
            if fields and fields[0].startswith("C") and net in fields[1:3]:
                total += float(fields[3])
        return total

    folder = ROOT / "build" / "extracted"
    own = wire(folder / "udslice_puf_bit.spice", "RWL")
    extra = [(wire(folder / "udslice_macro_4x8.spice", f"rwl_{row}") - 8 * own) / 8 for row in range(4)]
    print(f"puf_bit's own RWL wire {own * 1e15:.3f} fF; beyond it a column {', '.join(f'{value * 1e15:.3f}' for value in extra)} fF")
    assert own > 0 and all(0 < value * 1e12 <= macro.RWL_WIRE < 2 * value * 1e12 for value in extra)
