# Rule table and kit deck

import math

import pytest

from udslice import kit
from udslice.errors import UdsliceError
from udslice.rules import cite, rule


@pytest.fixture(scope="module")
def deck():
    return kit.deck_values()


def write_deck(pdk_root, text):
    path = pdk_root / kit.KIT / kit.DECK_SETTINGS
    path.parent.mkdir(parents=True)
    path.write_text(text)


# Table against the kit's deck
def test_table_agrees_with_kit():
    differ, absent = kit.rule_mismatches()
    assert differ == []
    assert absent == ["Mn.c1"]


@pytest.mark.parametrize("key, value, name", [
    ("Cnt_a", 0.165, "Cnt.a"),
    ("M1_a", 0.165, "M1.a"),
    ("Mn_b", 0.215, "Mn.b"),
    ("LU_a", 19.995, "LU.a"),
    ("Mn_e_w", 0.395, "Mn.e"),
])
def test_changed_deck_value_is_reported(deck, key, value, name):
    differ, _ = kit.rule_mismatches(deck=dict(deck, **{key: value}))
    assert len(differ) == 1
    assert differ[0].startswith(f"{name}:")


def test_rule_missing_from_deck_is_absent(deck):
    trimmed = {key: value for key, value in deck.items() if key != "NW_a"}
    assert kit.rule_mismatches(deck=trimmed)[1] == ["NW.a", "Mn.c1"]


@pytest.mark.parametrize("garbled", ["abc", "", None, [0.16]])
def test_garbled_deck_value_fails(deck, garbled):
    with pytest.raises(UdsliceError, match="Cnt_a"):
        kit.rule_mismatches(deck=dict(deck, Cnt_a=garbled))


def test_garbled_wide_line_threshold_fails(deck):
    with pytest.raises(UdsliceError, match="Mn_e_w"):
        kit.rule_mismatches(deck=dict(deck, Mn_e_w="abc"))


# Rule lookup
def test_known_rule_value():
    assert rule("Cnt.a") == 0.16
    assert rule("Mn.e") == 0.24


@pytest.mark.parametrize("name", ["Cnt.z", "cnt.a", "Cnt_a", ""])
def test_unknown_rule_fails(name):
    with pytest.raises(UdsliceError, match="not in the rule table"):
        rule(name)


def test_cite_names_document_and_section():
    assert cite("M1.a") == "M1.a (SG13G2 Layout Rules, section 5.16: Min. Metal1 width, 0.16)"


def test_cite_unknown_rule_fails():
    with pytest.raises(UdsliceError):
        cite("Cnt.z")


# Kit lookup
def test_kit_root_found():
    root = kit.kit_root()
    assert root.name == kit.KIT
    assert (root / kit.DECK_SETTINGS).is_file()


def test_unknown_kit_fails():
    with pytest.raises(UdsliceError, match="nokit"):
        kit.kit_root("nokit")


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "missing"))
    with pytest.raises(UdsliceError, match="not installed"):
        kit.kit_root()


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(UdsliceError, match="PDK_ROOT"):
        kit.kit_root()


def test_deck_settings_missing_fails(tmp_path):
    (tmp_path / kit.KIT).mkdir()
    with pytest.raises(UdsliceError, match="cannot read"):
        kit.deck_values(pdk_root=tmp_path)


@pytest.mark.parametrize("text", ["{ drc_rules: ", "", '{"rules": {}}'])
def test_deck_settings_garbled_fails(tmp_path, text):
    write_deck(tmp_path, text)
    with pytest.raises(UdsliceError, match="cannot read"):
        kit.deck_values(pdk_root=tmp_path)


def test_deck_settings_of_wrong_shape_fails(tmp_path):
    write_deck(tmp_path, "[0.16, 0.18]")
    with pytest.raises(UdsliceError, match="cannot read"):
        kit.deck_values(pdk_root=tmp_path)


def test_deck_settings_read_from_given_root(tmp_path):
    write_deck(tmp_path, '{"drc_rules": {"Cnt_a": 0.16}}')
    values = kit.deck_values(pdk_root=tmp_path)
    assert math.isclose(values["Cnt_a"], 0.16)
