# puf_bit foot tests

import concurrent.futures
import re

import pytest

from udslice.bench import puf_study
from udslice.slices.puf_bit import SIZES, PufBit

def schematic(split):
    """The netlist description as an ngspice subcircuit, with one foot or with a foot for each side."""
    text = PufBit().netlist().cdl()
    text = re.sub(r"^M", "X", text, flags=re.MULTILINE).replace(" ng=1 m=1", "")
    if split:
        text = re.sub(r"^(XN1 q qb) f ", r"\1 f1 ", text, flags=re.MULTILINE)
        text = re.sub(r"^(XN2 qb q) f ", r"\1 f2 ", text, flags=re.MULTILINE)
        foot = re.search(r"^XF f (EVAL VSS VSS .*)$", text, flags=re.MULTILINE)
        text = text.replace(foot.group(0), f"XF1 f1 {foot.group(1)}\nXF2 f2 {foot.group(1)}")
    return text


# Compare the offset of a 1.5 times inverter on Q with one foot and with a foot for each side
def test_one_foot_makes_the_inverters_decide(monkeypatch, tmp_path, tt):
    monkeypatch.setitem(SIZES, "inverter_q", {"nmos": 0.45, "pmos": 0.45})
    texts = {split: schematic(split) for split in (False, True)}
    for split, text in texts.items():
        assert text.count("XF") == (2 if split else 1)

    # Search both netlists at once, each in its own folder
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = dict(zip(texts, pool.map(lambda split: puf_study.offset(texts[split], tt, tmp_path / f"split{split}",
                                                                         bound=0.06, steps=9), texts)))
    for split in texts:
        print(f"{'a foot for each side' if split else 'one foot'}: balance at {found[split] * 1e3:.1f} mV on N1's gate")

    # Expect the wide inverter on Q to pull Q low, so N1 needs a lower gate to balance
    assert found[False] < -0.020
    assert abs(found[True]) < abs(found[False]) / 3


# Check that the symmetric schematic balances within the sweep's resolution
def test_symmetric_schematic_balances(tmp_path, tt):
    bound, steps = 0.02, 8
    found = puf_study.offset(schematic(False), tt, tmp_path, bound=bound, steps=steps)
    print(f"symmetric schematic: balance at {found * 1e3:.3f} mV")
    assert found == pytest.approx(0.0, abs=2 * bound / 2 ** steps)
