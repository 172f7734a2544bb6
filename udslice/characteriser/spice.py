# ngspice decks and runs

import dataclasses
import os
import pathlib
import re
import shutil
import subprocess

from ..errors import UdsliceError, read_toml

KIT = "ihp-sg13g2"
SUPPLIES = ("VDD", "VSS", "VDDQ")
GROUNDS = ("VSS",)

# Model sections of the kit, chosen by the devices that a netlist holds
MODEL_FILES = (
    (re.compile(r"\bsg13_lv_[np]mos\b"), "cornerMOSlv.lib", "mos_{process}"),
    (re.compile(r"\bsg13_hv_[np]mos\b"), "cornerMOShv.lib", "mos_{process}"),
    (re.compile(r"\b(rsil|rppd|rhigh)\b"), "cornerRES.lib", "res_{res}"),
    (re.compile(r"\b(cap_cmim|cap_rfcmim)\b"), "cornerCAP.lib", "cap_{cap}"),
)


@dataclasses.dataclass
class Usage:
    """ngspice runs, their CPU seconds, and the transients read from them with the time points they accepted."""
    runs: int = 0
    seconds: float = 0.0
    transients: int = 0
    points: int = 0

    def add(self, other):
        self.runs += other.runs
        self.seconds += other.seconds
        self.transients += other.transients
        self.points += other.points


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners(limits):
    """The corners of a limits file, in its order."""
    data = read_toml(limits)
    if data.get("kit") != KIT:
        raise UdsliceError(f"{limits}: kit {data.get('kit')!r} is not {KIT}")
    found = []
    for entry in data.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise UdsliceError(f"{limits}: corner {entry.get('name', '?')} has no {', '.join(missing)}")
        try:
            vdd, temp = float(entry["vdd"]), float(entry["temp"])
        except (TypeError, ValueError):
            raise UdsliceError(f"{limits}: corner {entry['name']} has a vdd or temp that is not a number") from None
        found.append(Corner(entry["name"], entry["process"], vdd, temp, entry.get("res", "typ"), entry.get("cap", "typ")))
    if not found:
        raise UdsliceError(f"{limits}: no corner")
    return found


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise UdsliceError("PDK_ROOT is not set")
    models = pathlib.Path(root) / KIT / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise UdsliceError(f"{models}: no .spiceinit of the kit")
    return models


def model_lines(netlist_text, corner):
    lines = []
    for pattern, name, section in MODEL_FILES:
        if pattern.search(netlist_text):
            lines.append(f".lib {name} {section.format(process=corner.process, res=corner.res, cap=corner.cap)}")
    if not lines:
        raise UdsliceError("the netlist holds no device of the kit")
    return lines


def ports(netlist_text, cell):
    """Port names of cell's .subckt line, in order."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise UdsliceError(f"the netlist holds no subcircuit {cell}")
    return [port for port in match.group(1).split() if "=" not in port]


def nets(netlist_text, cell):
    """Names of every net that the body of cell's .subckt connects, in upper case: the words of each device line
    between its name and its last positional word, which is its model, subcircuit or value."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?$(.*?)^\.ends", joined, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise UdsliceError(f"the netlist holds no body of subcircuit {cell}")
    found = set()
    for line in match.group(1).splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and not line.startswith("*"):
            found.update(word.upper() for word in words[1:-1])
    return found


def number(value):
    return f"{value:.6g}"


def ramp(levels, times):
    """A PWL source text: levels[k] reached at times[k], straight between them."""
    points = " ".join(f"{number(time)} {number(level)}" for time, level in zip(times, levels))
    return f"pwl({points})"


def run(deck, folder, title, usage=None):
    """Run one deck in folder with one thread; raise with the log's tail on any failure.

    The run and its CPU seconds are added to usage where one is given.
    """
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_models()
    init = (models / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(deck)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    if shutil.which("ngspice") is None:
        raise UdsliceError("ngspice is not on PATH")
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")

    # Wait with wait4, which gives this run's own CPU time where threads run others beside it
    with open(folder / "run.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT)
        _, status, resources = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if usage is not None:
        usage.runs += 1
        usage.seconds += resources.ru_utime + resources.ru_stime
    log = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in log.splitlines()
              if re.search(r"\berror\b|fatal|singular matrix|timestep too small", line, re.IGNORECASE)]
    if process.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-5:])
        raise UdsliceError(f"{title}: ngspice failed in {folder} (exit {process.returncode}):\n{tail}")
    return log
