# puf_bit study

import pathlib

from ..characteriser import measure, spice
from ..characteriser.engine import deck_header
from ..errors import UdsliceError
from .netlists import gate_source, instance

# Phases, as in the bench puf_bias: precharge, release and evaluate. The latch is read later than the bench reads it,
# because near its balance point it takes longer to resolve, at ss in particular.
PRE_RISE, EVAL_RISE, EDGE, READ_AT, STOP = 1.0e-9, 1.1e-9, 0.05e-9, 7.9e-9, 8e-9

# Share of vdd by which Q and QB must be apart when the latch is read
RESOLVED = 0.8


def _header(title, texts, corner, folder):
    paths = []
    for index, text in enumerate(texts):
        paths.append(pathlib.Path(folder) / f"cell{index}.spice")
        paths[-1].parent.mkdir(parents=True, exist_ok=True)
        paths[-1].write_text(text)
    return deck_header(f"udslice puf_bit study: {title}", corner, paths)


# Offset
def resolve(text, corner, folder, volts=0.0):
    """1 when the bit resolves to Q high with volts in series with N1's gate, else 0."""
    vdd = corner.vdd
    title = f"resolve at {corner.name} with {volts * 1e3:.4f} mV on N1's gate"
    lines = _header(title, [gate_source(text, volts)], corner, folder)
    nets = {"VDD": "vdd", "VSS": "0", "VDDQ": "vdd", "PRE_N": "pre_n", "EVAL": "eval", "RWL": "0", "RBL": "vdd"}
    lines += [instance("xdut", text, "udslice_puf_bit", nets), f"vvdd vdd 0 {spice.number(vdd)}",
              f"vpre pre_n 0 {spice.ramp([0, 0, vdd], [0, PRE_RISE, PRE_RISE + EDGE])}",
              f"veval eval 0 {spice.ramp([0, 0, vdd], [0, EVAL_RISE, EVAL_RISE + EDGE])}",
              f".tran 5p {spice.number(STOP)}",
              f".meas tran q_end FIND v(xdut.q) AT={spice.number(READ_AT)}",
              f".meas tran qb_end FIND v(xdut.qb) AT={spice.number(READ_AT)}", ".end"]
    log = spice.run("\n".join(lines) + "\n", pathlib.Path(folder), title)
    found = measure.printed(log, ["q_end", "qb_end"], title)
    if abs(found["q_end"] - found["qb_end"]) < RESOLVED * vdd:
        raise UdsliceError(f"{title}: Q and QB are only {abs(found['q_end'] - found['qb_end']):.3f} V apart when read")
    return int(found["q_end"] > found["qb_end"])


def offset(text, corner, folder, bound=0.1, steps=16):
    """The series voltage on N1's gate at which the bit changes its value, by bisection within +-bound, in V."""
    low, high = -bound, bound
    low_bit, high_bit = resolve(text, corner, folder, low), resolve(text, corner, folder, high)
    if low_bit == high_bit:
        raise UdsliceError(f"the bit resolves to {low_bit} at both -{bound * 1e3:g} and +{bound * 1e3:g} mV on N1's gate, "
                           f"so it has no balance point within that bound")
    for _ in range(steps):
        middle = (low + high) / 2
        if resolve(text, corner, folder, middle) == low_bit:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# Supply currents beside a row driver
def _row(bit, row_drv, corner, folder, title, supplies, extra):
    """Deck lines of one row_drv driving one puf_bit; the bit has its own VDD, VDDQ and RBL sources."""
    lines = _header(title, [bit, row_drv], corner, folder)
    lines.append(instance("xdrv", row_drv, "udslice_row_drv", {"VDD": "drv_vdd", "VSS": "0", "VDDQ": "drv_vddq", "SEL": "0", "PRE": "0",
                                                        "EVAL": "0", "RD": "0", "PRE_N_R": "pre_n", "EVAL_R": "eval", "RWL": "rwl"}))
    lines.append(instance("xbit", bit, "udslice_puf_bit", {"VDD": "bit_vdd", "VSS": "0", "VDDQ": "bit_vddq", "PRE_N": "pre_n",
                                                   "EVAL": "eval", "RWL": "rwl", "RBL": "rbl"}))
    for node, source in supplies.items():
        lines.append(f"v{node} {node} 0 {source}")
    return lines + list(extra)


def idle_currents(bit, row_drv, corner, folder, extra=()):
    """Currents into the bit's VDD, VDDQ and RBL with the row idle and VDDQ equal to VDD, in A."""
    vdd = spice.number(corner.vdd)
    title = f"idle currents at {corner.name}"
    supplies = {"drv_vdd": vdd, "drv_vddq": vdd, "bit_vdd": vdd, "bit_vddq": vdd, "rbl": vdd}
    lines = _row(bit, row_drv, corner, folder, title, supplies, extra)
    lines += [".control", "op", "print i(vbit_vdd) i(vbit_vddq) i(vrbl)", ".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", pathlib.Path(folder), title)
    found = measure.printed(log, ["i(vbit_vdd)", "i(vbit_vddq)", "i(vrbl)"], title)
    return {"VDD": -found["i(vbit_vdd)"], "VDDQ": -found["i(vbit_vddq)"], "RBL": -found["i(vrbl)"]}


def power_up(bit, row_drv, corner, folder, vddq_first=False, ramp=1e-6, extra=()):
    """Peak and final currents into the bit's VDD and VDDQ while both supplies rise one after the other, in A.

    Each supply ramps in ramp seconds, the second one ramp seconds after the first has arrived. RBL follows VDD, as
    col_sense holds it, and PRE_N comes from the row driver's VDDQ stage with SEL low.
    """
    vdd = corner.vdd
    title = f"power-up at {corner.name}, {'VDDQ' if vddq_first else 'VDD'} first"
    first = spice.ramp([0, vdd], [0, ramp])
    second = spice.ramp([0, 0, vdd], [0, 2 * ramp, 3 * ramp])
    early, late = (second, first) if vddq_first else (first, second)
    supplies = {"drv_vdd": early, "bit_vdd": early, "rbl": early, "drv_vddq": late, "bit_vddq": late}
    stop = 4 * ramp
    lines = _row(bit, row_drv, corner, folder, title, supplies, extra)
    lines += [f".tran {spice.number(ramp / 1000)} {spice.number(stop)}"]
    names = []
    for source in ("bit_vdd", "bit_vddq"):
        for kind, how in (("peak", "MAX"), ("floor", "MIN")):
            names.append(f"{kind}_{source}")
            lines.append(f".meas tran {kind}_{source} {how} i(v{source})")
        names.append(f"end_{source}")
        lines.append(f".meas tran end_{source} FIND i(v{source}) AT={spice.number(stop)}")
    lines.append(".end")
    log = spice.run("\n".join(lines) + "\n", pathlib.Path(folder), title)
    found = measure.printed(log, names, title)

    # Take the largest current in either sense, since a source that sinks current reads negative
    result = {}
    for source, port in (("bit_vdd", "VDD"), ("bit_vddq", "VDDQ")):
        result[f"{port} peak"] = max(abs(found[f"peak_{source}"]), abs(found[f"floor_{source}"]))
        result[f"{port} final"] = -found[f"end_{source}"]
    return result
