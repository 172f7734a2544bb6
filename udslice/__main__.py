# udslice command line

import argparse
import pathlib
import re
import sys
import time

from . import characteriser, connectivity, lef, macro_bench, peer, pitch, puf_study, rails, read_bench, router
from . import macro as tiler
from .characteriser import between as between_check
from .characteriser import liberty as liberty_files
from .characteriser import spice
from .characteriser import verilog as verilog_files
from .characteriser.cells import describe
from .errors import UdsliceError
from .geometry import write_gds
from .netlist import write_cdl
from .primitives import build as primitive
from .slices import SLICES

GENERATOR = "python -m udslice"


def build(out, names):
    """GDS, CDL and LEF of each slice under out."""
    pitch.check()
    unknown = [name for name in names if name not in SLICES]
    if unknown:
        raise UdsliceError(f"unknown slice {', '.join(unknown)}; the slices are {', '.join(SLICES)}")
    lef.write_site(out / "lef" / f"{lef.SITE}.lef", GENERATOR)
    for name in names or SLICES:
        started = time.monotonic()
        piece = SLICES[name]()
        write_gds([piece.draw()], out / "gds" / f"{name}.gds")
        write_cdl([piece.netlist()], out / "cdl" / f"{name}.cdl", GENERATOR)
        lef.write_lef(piece, out / "lef" / f"{name}.lef", GENERATOR)
        print(f"built {name}: {piece.width:g} x {piece.pitch.height:g} um in {time.monotonic() - started:.2f} s")


def macro(arguments):
    """GDS, CDL and LEF of one macro under out, and each channel joined again and compared with its case."""
    started = time.monotonic()
    pitch.check()
    array = tiler.Macro(arguments.rows, arguments.cols)
    array.write_views(arguments.out, GENERATOR)
    problems = array.check_channels(arguments.out / "channels")
    for problem in problems:
        print(f"check: {problem}")
    if problems:
        raise UdsliceError(f"{array.name}: {len(problems)} problems in the routed channels")
    print(f"built {array.summary()} in {time.monotonic() - started:.2f} s")


def rail_check(arguments):
    """The rail and strap check on every built slice and on the macro of the given size; 1 when a signal is found."""
    views = arguments.views
    found = 0
    checked = [(views / "gds" / f"{name}.gds", rails.slice_rows(SLICES[name]().width)) for name in SLICES]
    for size in arguments.macros:
        rows, _, cols = size.partition("x")
        array = tiler.Macro(rows, cols)
        checked.append((views / "macro" / f"{array.name}.gds", tiler.rows_of(array)))
    for path, rows in checked:
        findings = rails.check(path, rows)
        for line in rails.report(path, findings):
            print(line)
        found += len(findings)
    return 1 if found else 0


def characterise(arguments):
    names = arguments.cells or list(SLICES)
    corners = spice.corners(arguments.limits)
    if arguments.corners:
        wanted = arguments.corners.split(",")
        corners = [corner for corner in corners if corner.name in wanted]
        if len(corners) != len(wanted):
            raise UdsliceError(f"corners {arguments.corners} are not all in {arguments.limits}")
    jobs = arguments.jobs or characteriser.default_jobs()
    for path in characteriser.characterise(names, corners, arguments.netlists, arguments.out, jobs, GENERATOR):
        print(f"wrote {path}")


def verilog(arguments):
    try:
        library = liberty_files.read(arguments.lib.read_text())
    except OSError as error:
        raise UdsliceError(f"{arguments.lib}: {error.strerror}") from None
    cells = {group["args"][0]: group for group in library["groups"] if group["name"] == "cell"}
    for name in arguments.cells or list(SLICES):
        if name not in SLICES:
            raise UdsliceError(f"unknown slice {name}")
        ports = SLICES[name]().netlist().ports
        if SLICES[name].latch:
            if name not in cells:
                raise UdsliceError(f"{arguments.lib}: no cell {name}")
            text = verilog_files.latch_module(cells[name], ports, arguments.lib.name)
        elif SLICES[name].functions:
            if name not in cells:
                raise UdsliceError(f"{arguments.lib}: no cell {name}")
            text = verilog_files.module(cells[name], ports, arguments.lib.name)
        elif SLICES[name].idle:
            text = verilog_files.bit_module(name, ports, list(SLICES[name].idle))
        else:
            text = verilog_files.passive_module(name, ports)
        path = arguments.out / f"{name}.v"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")


def between(arguments):
    corners = [corner for corner in spice.corners(arguments.limits) if corner.name == arguments.corner]
    if not corners:
        raise UdsliceError(f"no corner {arguments.corner} in {arguments.limits}")
    try:
        text = arguments.lib.read_text()
    except OSError as error:
        raise UdsliceError(f"{arguments.lib}: {error.strerror}") from None
    jobs = arguments.jobs or characteriser.default_jobs()
    lines = [f"# Between-point check of {arguments.lib.name}", "",
             f"Generated by {GENERATOR} between at corner {arguments.corner}: ngspice at the midpoint of every grid cell,",
             "against the table interpolated bilinearly, allowed 5% or 2 ps.", "",
             "| Cell | Table | Points | Worst error | Where (slew ns, load pF) | Outside |", "|---|---|---|---|---|---|"]
    failed = 0
    for name in arguments.cells:
        cell = describe(name, arguments.netlists / f"{name}.spice")
        rows = between_check.check(cell, corners[0], text, arguments.out, jobs)
        for table in between_check.TIMING_TABLES:
            chosen = [row for row in rows if row[2][3] == table]
            if not chosen:
                continue
            gaps = [(abs(row[3] - row[4]) / abs(row[4]) * 100, row) for row in chosen]
            gap, row = max(gaps, key=lambda item: item[0])
            outside = [row for row in chosen if not row[5]]
            failed += len(outside)
            lines.append(f"| {name} | {table} | {len(chosen)} | {gap:.2f}% ({abs(row[3] - row[4]) * 1000:.2f} ps) "
                         f"| {row[0]:g}, {row[1]:g} | {len(outside)} |")
            for miss in outside:
                print(f"outside: {name} {miss[2]} at slew {miss[0]:g} ns, load {miss[1]:g} pF: "
                      f"table {miss[3] * 1000:.2f} ps, ngspice {miss[4] * 1000:.2f} ps")
    text = "\n".join(lines) + "\n"
    print(text)
    publish(text, arguments.report)
    if failed:
        raise UdsliceError(f"{failed} table values lie outside 5% or 2 ps of ngspice between grid points")


def publish(text, path):
    """Write a report where a path is given."""
    if path:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"wrote {path}")


def route(arguments):
    """Route one case, write its GDS, join it again and compare; 1 when a net is a miss or the check fails."""
    case = router.read_case(arguments.case)
    started = time.monotonic()
    result = router.route(case)
    elapsed = time.monotonic() - started
    for line in router.report(result):
        print(line)
    write_gds([router.draw(result)], arguments.gds)
    print(f"wrote {arguments.gds} ({elapsed:.2f} s to route)")
    problems = connectivity.compare(case, arguments.gds, result.misses)
    for problem in problems:
        print(f"check: {problem}")
    print(f"check: {'failed' if problems else 'every routed net joins exactly its pins'}")
    return 1 if problems or result.misses else 0


def puf_report(arguments):
    """Offset, idle and power-up currents of the extracted puf_bit, as a Markdown report."""
    started = time.monotonic()
    bit = puf_study.read_netlist(arguments.netlists / "puf_bit.spice", "puf_bit")
    drv = puf_study.read_netlist(arguments.netlists / "row_drv.spice", "row_drv")
    corners = spice.corners(arguments.limits)
    folder = arguments.out
    rows = {}
    for corner in corners:
        print(f"studying puf_bit at {corner.name}", flush=True)
        rows[corner.name] = {"offset": puf_study.offset(bit, corner, folder),
                             "idle": puf_study.idle_currents(bit, drv, corner, folder),
                             "up": puf_study.power_up(bit, drv, corner, folder),
                             "wrong": puf_study.power_up(bit, drv, corner, folder, vddq_first=True)}
    names = [corner.name for corner in corners]
    heading = "| Figure | " + " | ".join(names) + " |\n|---|" + "---|" * len(names)

    def line(label, values):
        return f"| {label} | " + " | ".join(values) + " |"

    def amps(value):
        for scale, unit in ((1e-3, "mA"), (1e-6, "uA"), (1e-9, "nA"), (1e-12, "pA")):
            if abs(value) >= scale:
                return f"{value / scale:.3g} {unit}"
        return f"{value / 1e-15:.3g} fA"

    text = [f"# puf_bit study", "", f"Generated by {GENERATOR} puf-study from the netlists of signoff extract "
            f"({', '.join(f'{corner.name}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C' for corner in corners)}).",
            "", "## Built-in offset", "", "A source in series with the gate of N1 (gate on QB, drain on Q) is swept by bisection, "
            "with no mismatch, to the voltage at which the bit changes its value. The bench's phases are used, and the latch is "
            "read 6.8 ns after EVAL so that it has resolved near the balance point.", "",
            heading, line("Balance voltage on N1's gate", [f"{rows[name]['offset'] * 1e3:.3f} mV" for name in names]), "",
            "## Idle currents per bit", "", "One row_drv with SEL low drives the bit; VDDQ equals VDD and RBL is held at VDD. "
            "Currents flow into the bit.", "", heading]
    for port in ("VDD", "VDDQ", "RBL"):
        text.append(line(f"{port}", [amps(rows[name]["idle"][port]) for name in names]))
    text += ["", "## Power-up currents per bit", "", "Each supply ramps in 1 us, the second 1 us after the first has arrived. "
             "VDD first is the operating condition; VDDQ first is shown to give the reason for it.", "", heading]
    for key in ("VDD peak", "VDDQ peak", "VDD final", "VDDQ final"):
        text.append(line(f"VDD first, {key}", [amps(rows[name]["up"][key]) for name in names]))
    for key in ("VDD peak", "VDDQ peak"):
        text.append(line(f"VDDQ first, {key}", [amps(rows[name]["wrong"][key]) for name in names]))
    text += ["", "With VDDQ first, the PMOS sources on VDDQ forward-bias their junctions to the well on VDD, and only the "
             "ideal sources of the run limit the current.", ""]
    report = "\n".join(text)
    print(report)
    publish(report, arguments.report)
    print(f"puf-study took {time.monotonic() - started:.1f} s")


def read_report(arguments):
    """A puf_bit read through col_sense at every corner, as a Markdown report; 1 when a read fails."""
    started = time.monotonic()
    corners = spice.corners(arguments.limits)
    jobs = arguments.jobs or characteriser.default_jobs()
    rows = read_bench.run(arguments.netlists, corners, arguments.out, jobs)
    report = read_bench.report(rows, corners)
    print(report)
    publish(report, arguments.report)
    print(f"read-bench took {time.monotonic() - started:.1f} s")
    failed = [row for row in rows if not row.passed]
    for row in failed:
        print(f"failed: {row.corner} bit {row.bit}: {', '.join(row.failures)}")
    return 1 if failed else 0


def peer_check(arguments):
    """The primitive comparison with the ihp-gdsfactory peer, as a Markdown report; 1 when a case fails."""
    outcomes, checked, rules, elapsed = peer.run(arguments.cases, arguments.pending, arguments.out, arguments.peer_python,
                                                 arguments.jobs or characteriser.default_jobs())
    text = peer.report(outcomes, checked, rules, GENERATOR)
    print(text)
    publish(text, arguments.report)
    failed = [outcome for outcome in outcomes if outcome.failed]
    for outcome in failed:
        print(f"failed: {outcome.case.name}: {outcome.verdict}")
    for rule, count in sorted(rules.items()):
        print(f"failed: DRC rule {rule}: {count} errors")
    print(f"peer took {elapsed:.1f} s")
    return 1 if failed or rules else 0


def parameter(text):
    key, _, value = text.partition("=")
    if not key or not value:
        raise UdsliceError(f"parameter {text!r} is not of the form name=value")
    if re.fullmatch(r"[+-]?\d+", value):
        return key, int(value)
    if re.fullmatch(r"[+-]?(\d+\.\d*|\.\d+|\d+)([eE][+-]?\d+)?", value):
        return key, float(value)
    return key, value


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="udslice slice generator")
    commands = parser.add_subparsers(dest="command", required=True)
    slices = commands.add_parser("build", help="write GDS, CDL and LEF of the slices")
    slices.add_argument("cells", nargs="*", help="slices to build (default: all)")
    slices.add_argument("--out", default="build", type=pathlib.Path)
    array = commands.add_parser("macro", help="write GDS, CDL and LEF of a macro of R rows by C bit columns")
    array.add_argument("--rows", required=True, help=f"bit rows, 1 to {tiler.MOST_ROWS}")
    array.add_argument("--cols", required=True, help=f"bit columns, 1 to {tiler.MOST_COLUMNS}")
    array.add_argument("--out", default="build/macro", type=pathlib.Path)
    deck = commands.add_parser("macro-bench", help="write the read bench of a macro of R rows by C bit columns")
    deck.add_argument("--rows", default="4")
    deck.add_argument("--cols", default="8")
    deck.add_argument("--out", default="benches/macro_read.sp", type=pathlib.Path)
    bands = commands.add_parser("rails", help="find signal shapes on a rail band or the strap track of the built views")
    bands.add_argument("--views", default="build", type=pathlib.Path, help="the folder that make views wrote")
    bands.add_argument("--macros", nargs="+", default=["4x8"], help="sizes of the macros to check, as RxC")
    one = commands.add_parser("primitive", help="write one primitive as GDS")
    one.add_argument("name")
    one.add_argument("parameters", nargs="*", help="name=value, such as width=1.0 nf=2")
    one.add_argument("--out", required=True, type=pathlib.Path)
    timing = commands.add_parser("characterise", help="write Liberty at every corner from extracted netlists")
    timing.add_argument("cells", nargs="*", help="slices to enter (default: all)")
    timing.add_argument("--netlists", default="build/extracted", type=pathlib.Path)
    timing.add_argument("--limits", default="signoff/udslice.limits.toml", type=pathlib.Path)
    timing.add_argument("--corners", help="comma-separated corner names (default: all of the limits file)")
    timing.add_argument("--out", default="build/lib", type=pathlib.Path)
    timing.add_argument("-j", "--jobs", type=int, help="ngspice runs at once (default: every core)")
    models = commands.add_parser("verilog", help="write Verilog models with specify delays from Liberty")
    models.add_argument("cells", nargs="*", help="slices to write (default: all)")
    models.add_argument("--lib", default="build/lib/udslice_tt.lib", type=pathlib.Path)
    models.add_argument("--out", default="build/verilog", type=pathlib.Path)
    study = commands.add_parser("between", help="compare Liberty tables with ngspice between their grid points")
    study.add_argument("cells", nargs="+")
    study.add_argument("--lib", required=True, type=pathlib.Path)
    study.add_argument("--corner", required=True)
    study.add_argument("--netlists", default="build/extracted", type=pathlib.Path)
    study.add_argument("--limits", default="signoff/udslice.limits.toml", type=pathlib.Path)
    study.add_argument("--out", default="build/between", type=pathlib.Path, help="run folders")
    study.add_argument("--report", type=pathlib.Path, help="Markdown table of the result")
    study.add_argument("-j", "--jobs", type=int)
    channel = commands.add_parser("route", help="route one channel case and write its GDS")
    channel.add_argument("case", type=pathlib.Path)
    channel.add_argument("--gds", required=True, type=pathlib.Path)
    bits = commands.add_parser("puf-study", help="offset, idle and power-up currents of the extracted puf_bit")
    bits.add_argument("--netlists", default="build/extracted", type=pathlib.Path)
    bits.add_argument("--limits", default="signoff/udslice.limits.toml", type=pathlib.Path)
    bits.add_argument("--out", default="build/puf_study", type=pathlib.Path, help="run folder")
    bits.add_argument("--report", type=pathlib.Path, help="Markdown report")
    reads = commands.add_parser("read-bench", help="read a puf_bit through col_sense at every corner")
    reads.add_argument("--netlists", default="build/extracted", type=pathlib.Path)
    reads.add_argument("--limits", default="signoff/udslice.limits.toml", type=pathlib.Path)
    reads.add_argument("--out", default="build/read_bench", type=pathlib.Path, help="run folders")
    reads.add_argument("--report", type=pathlib.Path, help="Markdown report")
    reads.add_argument("-j", "--jobs", type=int)
    compare = commands.add_parser("peer", help="compare every primitive with the ihp-gdsfactory cell of equal parameters")
    compare.add_argument("--cases", default="tests/cases/peer/cases.toml", type=pathlib.Path)
    compare.add_argument("--pending", default="signoff/pending", type=pathlib.Path, help="the list that names listed misses")
    compare.add_argument("--peer-python", default=".venv-peer/bin/python", type=pathlib.Path)
    compare.add_argument("--out", default="build/peer", type=pathlib.Path, help="run folders")
    compare.add_argument("--report", type=pathlib.Path, help="Markdown report")
    compare.add_argument("-j", "--jobs", type=int)
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "build":
            build(arguments.out, arguments.cells)
        elif arguments.command == "macro":
            macro(arguments)
        elif arguments.command == "macro-bench":
            arguments.out.parent.mkdir(parents=True, exist_ok=True)
            arguments.out.write_text(macro_bench.deck(arguments.rows, arguments.cols))
            print(f"wrote {arguments.out}")
        elif arguments.command == "rails":
            return rail_check(arguments)
        elif arguments.command == "characterise":
            characterise(arguments)
        elif arguments.command == "verilog":
            verilog(arguments)
        elif arguments.command == "between":
            between(arguments)
        elif arguments.command == "route":
            return route(arguments)
        elif arguments.command == "puf-study":
            puf_report(arguments)
        elif arguments.command == "read-bench":
            return read_report(arguments)
        elif arguments.command == "peer":
            return peer_check(arguments)
        else:
            part = primitive(arguments.name, **dict(parameter(text) for text in arguments.parameters))
            write_gds([part], arguments.out)
            print(f"wrote {arguments.out}")
    except (UdsliceError, TypeError) as error:
        print(f"udslice: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
