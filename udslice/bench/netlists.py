# Shared netlist reader

import pathlib

from ..characteriser import spice
from ..errors import UdsliceError


def read_netlist(path, cell, ports=None):
    """The text of the netlist at path, which must hold the subcircuit cell, with exactly ports where given."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise UdsliceError(f"{path}: {error.strerror}") from None
    try:
        found = spice.ports(text, cell)
    except UdsliceError as error:
        raise UdsliceError(f"{path}: {error}") from None
    if ports is not None and (set(found) != set(ports) or len(found) != len(ports)):
        raise UdsliceError(f"{path}: ports {' '.join(found)} of {cell} differ from {' '.join(sorted(ports))}")
    return text


def _devices(text):
    """Device lines of a netlist as (index, fields), with + continuations joined."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        fields = line.split()
        following = index
        while following + 1 < len(lines) and lines[following + 1].startswith("+"):
            following += 1
            fields += lines[following][1:].split()
        if fields and fields[0][0] in "XxMm":
            found.append((index, fields))
    return found


def gate_source(text, volts, drain="q", gate="qb", model="sg13_lv_nmos"):
    """The netlist with a series source of volts between net gate and the gate of the one NMOS on drain."""
    matches = [(index, fields) for index, fields in _devices(text)
               if len(fields) > 5 and model in fields and fields[2] == gate and drain in (fields[1], fields[3])]
    if len(matches) != 1:
        raise UdsliceError(f"the netlist holds {len(matches)} {model} with gate {gate} on {drain}, and the sweep needs exactly one")
    index, fields = matches[0]
    lines = text.splitlines()
    if index + 1 < len(lines) and lines[index + 1].startswith("+"):
        raise UdsliceError(f"the {model} with gate {gate} on {drain} is continued on a + line, which the sweep does not edit")
    fields[2] = f"{gate}_swept"
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"vswept {gate}_swept {gate} {spice.number(volts)}")
    return "\n".join(lines) + "\n"


def instance(name, text, cell, nets):
    """An instance line of cell, its ports joined to nets by name in the netlist's own order."""
    ports = spice.ports(text, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise UdsliceError(f"{cell} has ports {', '.join(missing)} that the study does not drive")
    return f"{name} {' '.join(nets[port] for port in ports)} {cell}"
