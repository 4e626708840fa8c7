#-------------------------------------------------------------------------------
# test_rules.py       rule table against the kit's rule decks
#-------------------------------------------------------------------------------

import re

import pytest

from ignis_cml import rules

OUTPUT_NAME = re.compile(r"""\.output\(\s*(['"])(.+?)\1""")

# grid is the manufacturing grid, not a rule, and has its own test
RULE_NAMES = [name for name in rules.RULES if name != "grid"]

@pytest.fixture(scope="module")
def values():
    return rules.deck_values()


@pytest.fixture(scope="module")
def literals():
    return rules.deck_text_values()


@pytest.fixture(scope="module")
def decks():
    folder = rules.deck_file().parent
    texts = {path: path.read_text(errors="replace") for path in sorted(folder.rglob("*.drc"))}
    assert texts, f"no *.drc rule decks under {folder}"
    return texts


@pytest.fixture(scope="module")
def output_names(decks):
    names = set()
    for text in decks.values():
        names.update(match[1] for match in OUTPUT_NAME.findall(text))
    return names


#=== Values ====================================================================


@pytest.mark.parametrize("name", rules.RULES)
def test_value_matches_kit(values, literals, name):
    problems = rules.compare({name: rules.RULES[name]}, values, literals)
    assert not problems, "; ".join(problems)


@pytest.mark.parametrize("key", sorted(rules.PARAMETERS))
def test_parameter_matches_kit(values, key):
    assert values.get(key) == pytest.approx(rules.PARAMETERS[key]), key


def test_literal_from_rule_text(literals):
    assert "M2.c1" not in rules.METAL_N
    assert literals["M2.c1"] == pytest.approx(0.05)


def test_literal_reader_needs_decks(tmp_path, monkeypatch):
    monkeypatch.setattr(rules, "deck_file", lambda kit=rules.KIT: tmp_path / "values.json")
    with pytest.raises(FileNotFoundError):
        rules.deck_text_values()


def test_grid_matches_offgrid_deck(decks):
    grids = [re.search(r"^\s*GRID\s*=\s*(\d+)\.nm", text, re.M) for text in decks.values()]
    found = [int(match[1]) for match in grids if match]
    assert found, "no GRID = N.nm in the rule decks"
    assert all(value / 1000 == pytest.approx(rules.RULES["grid"]) for value in found)


#=== Names =====================================================================


@pytest.mark.parametrize("name", RULE_NAMES)
def test_name_in_decks(decks, output_names, name):
    if name in output_names:
        return
    assert name in rules.METAL_N, f"{name} is no rule of the kit's decks"

    # Metal2 to Metal5 rules are named at run time from the Mn_* value
    suffix = name.split(".", 1)[1]
    formed = f"M#{{met_no}}.{suffix}"
    reader = f"drc_rules['{rules.METAL_N[name]}']"
    assert any(formed in text and reader in text for text in decks.values()), (
        f"{name}: no deck forms {formed} from {reader}")


def test_metal_n_form():
    suffixes = {}
    for name, key in rules.METAL_N.items():
        match = re.fullmatch(r"M([2-5])\.(\w+)", name)
        assert match, f"{name} is no Metal2 to Metal5 rule"
        assert key == f"Mn_{match[2]}", f"{name} maps to {key}"
        suffixes.setdefault(match[2], set()).add(int(match[1]))
    assert all(metals == {2, 3, 4, 5} for metals in suffixes.values())


@pytest.mark.parametrize("name", sorted(rules.METAL_N))
def test_metal_n_key_in_deck(values, name):
    assert rules.METAL_N[name] in values, f"{name}: {rules.METAL_N[name]} not in the deck"


#=== compare() =================================================================


def test_compare_flags_unknown_name(values):
    table = dict(rules.RULES)
    table["M1.zz"] = 0.1
    problems = rules.compare(table, values, rules.deck_text_values())
    assert any(message.startswith("M1.zz:") for message in problems), problems


def test_compare_flags_changed_value(values):
    table = dict(rules.RULES)
    table["M1.b"] = 0.175
    problems = rules.compare(table, values, rules.deck_text_values())
    assert any(message.startswith("M1.b:") for message in problems), (
        f"compare() gave {problems}")


#=== Kit lookup ================================================================


def test_wrong_kit():
    with pytest.raises(ValueError):
        rules.deck_file("nokit")


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError):
        rules.deck_file()


@pytest.mark.parametrize("text", ['{"drc_rules": {"M1_b": 0.18', '{"rules": {"M1_b": 0.18}}',
                                  '{"drc_rules": {}}', "M1_b 0.18"])
def test_garbled_value_file(monkeypatch, tmp_path, text):
    garbled = tmp_path / "sg13g2_tech_default.json"
    garbled.write_text(text)
    monkeypatch.setattr(rules, "deck_file", lambda kit=rules.KIT: garbled)
    with pytest.raises(ValueError):
        rules.deck_values()
