# Process kit lookup

import json
import os
import pathlib

from .errors import UdsliceError
from .rules import RULES

KIT = "ihp-sg13g2"
DECK_SETTINGS = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


def kit_root(name=KIT, pdk_root=None):
    """The kit's folder under PDK_ROOT."""
    if name != KIT:
        raise UdsliceError(f"unknown kit {name!r}: udslice is drawn for {KIT} only")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise UdsliceError("PDK_ROOT is not set, so the kit cannot be found")
    root = pathlib.Path(base) / name
    if not root.is_dir():
        raise UdsliceError(f"kit {name} is not installed under {base}")
    return root


def deck_values(name=KIT, pdk_root=None):
    """The rule values that the kit's KLayout DRC deck uses, by deck key (NW_c)."""
    path = kit_root(name, pdk_root) / DECK_SETTINGS
    try:
        values = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise UdsliceError(f"cannot read the kit's rule values from {path}: {error}") from None
    if not isinstance(values, dict):
        raise UdsliceError(f"the kit's rule values in {path} are no table of rules")
    return values


def _number(deck, key):
    try:
        return float(deck[key])
    except (TypeError, ValueError):
        raise UdsliceError(f"the kit's deck gives {key} as {deck[key]!r}, which is no number") from None


def rule_mismatches(table=RULES, deck=None):
    """(entries whose value differs from the kit's deck, names of entries that the deck's settings lack)."""
    deck = deck_values() if deck is None else deck
    differ, absent = [], []
    for entry in table.values():
        key = entry.deck_key()
        if key not in deck:
            absent.append(entry.name)
            continue
        value = _number(deck, key)
        if abs(value - entry.value) > 1e-9:
            differ.append(f"{entry.name}: table {entry.value:g}, kit deck {value:g}")
        wider = f"{key}_w"
        if entry.wider and wider in deck and abs(_number(deck, wider) - entry.wider) > 1e-9:
            differ.append(f"{entry.name}: table applies it above {entry.wider:g} um, kit deck above {_number(deck, wider):g} um")
    return differ, absent
