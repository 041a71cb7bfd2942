import os
import re
import shutil
from pathlib import Path

import pytest

from brickslice.tech import rule_check, rules
from brickslice.tech.rule_check import DeckError

CASES = Path(__file__).parent / "cases" / "rules"
TABLE_TEXT = (CASES / "table.toml").read_text()


def small_deck(tmp_path):
    folder = tmp_path / "deck"
    shutil.copytree(CASES / "deck", folder)
    return folder


def table_from(tmp_path, text):
    path = tmp_path / "table.toml"
    path.write_text(text)
    return rules.load(path)


def test_committed_table_agrees_with_kit():
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the installed PDK"
    assert rule_check.compare(rules.load(), rule_check.read()) == []


def test_small_table_agrees_with_small_deck(tmp_path, capsys):
    assert rule_check.compare(table_from(tmp_path, TABLE_TEXT), rule_check.read(CASES / "deck")) == []
    assert rule_check.main(["--table", str(CASES / "table.toml"), "--deck", str(CASES / "deck")]) == 0
    assert capsys.readouterr().out == "4 rules agree with the deck\n"


@pytest.mark.parametrize("value", [0.175, 0.185])
def test_value_one_grid_step_off(tmp_path, value):
    table = table_from(tmp_path, TABLE_TEXT.replace("value = 0.18\n", f"value = {value}\n"))
    mismatches = rule_check.compare(table, rule_check.read(CASES / "deck"))
    assert mismatches
    assert all(message.startswith("Gat.c:") for message in mismatches)


def test_maximal_text_off(tmp_path):
    folder = small_deck(tmp_path)
    maximal = folder / rule_check.MAXIMAL_FILE
    maximal.write_text(maximal.read_text().replace("(µm²) = 0.122", "(µm²) = 0.127"))
    mismatches = rule_check.compare(table_from(tmp_path, TABLE_TEXT), rule_check.read(folder))
    assert len(mismatches) == 1
    assert mismatches[0].startswith("Act.d:") and "0.127" in mismatches[0]


def test_rule_not_stated(tmp_path, capsys):
    extra = '\n[[rule]]\nname = "Zzz.q"\nvalue = 0.2\nkey = "Zzz_q"\nabout = "made up"\n'
    table = table_from(tmp_path, TABLE_TEXT + extra)
    mismatches = rule_check.compare(table, rule_check.read(CASES / "deck"))
    assert len(mismatches) == 1 and mismatches[0].startswith("Zzz.q:")

    assert rule_check.main(["--table", str(tmp_path / "table.toml"), "--deck", str(CASES / "deck")]) == 1
    assert "Zzz.q" in capsys.readouterr().out


def test_prohibition_text_differs(tmp_path):
    table = table_from(tmp_path, TABLE_TEXT.replace("45-degree and 90-degree", "45-degree"))
    mismatches = rule_check.compare(table, rule_check.read(CASES / "deck"))
    assert len(mismatches) == 1 and mismatches[0].startswith("Gat.f:")


@pytest.mark.parametrize("name, text", [
    (rule_check.VALUES_FILE, None),
    (rule_check.MAXIMAL_FILE, None),
    (rule_check.VALUES_FILE, '{"drc_rules": {"grid": 0.005,'),
    (rule_check.VALUES_FILE, '{"rules": {"grid": 0.005}}'),
    (rule_check.MAXIMAL_FILE, 'end.().output("Gat.c")\n'),
])
def test_broken_deck_names_file(tmp_path, name, text):
    path = small_deck(tmp_path) / name
    if text is None:
        path.unlink()
    else:
        path.write_text(text)
    with pytest.raises(DeckError, match=re.escape(str(path))):
        rule_check.read(path.parent)


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(DeckError, match="PDK_ROOT"):
        rule_check.read()


# entries with no JSON key

@pytest.mark.parametrize("value, agrees", [(0.122, True), (0.127, False)])
def test_keyless_rule_checked_against_maximal_text(tmp_path, value, agrees):
    text = f'[[rule]]\nname = "Act.d"\nvalue = {value}\nabout = "no key"\n'
    mismatches = rule_check.compare(table_from(tmp_path, text), rule_check.read(CASES / "deck"))
    assert (mismatches == []) == agrees


def test_keyless_rule_not_stated(tmp_path):
    extra = '\n[[rule]]\nname = "Zzz.q"\nvalue = 0.2\nabout = "made up, no key"\n'
    mismatches = rule_check.compare(table_from(tmp_path, TABLE_TEXT + extra), rule_check.read(CASES / "deck"))
    assert len(mismatches) == 1 and mismatches[0].startswith("Zzz.q:")
