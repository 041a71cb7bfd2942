"""Rule table against the kit's KLayout DRC deck."""

import argparse
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import read_text
from . import rules

DECK_FOLDER = Path("ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks")
VALUES_FILE = "sg13g2_tech_default.json"
MAXIMAL_FILE = "sg13g2_maximal.drc"

# as in output("Gat.c", "Min. GatPoly extension over Activ (end cap) = 0.18")
STATEMENT = re.compile(r'output\(\s*"((?:[^"\\]|\\.)*)"\s*,\s*"((?:[^"\\]|\\.)*)"\s*\)')
COMMENT_LINE = re.compile(r"^\s*#.*$", re.MULTILINE)


class DeckError(Exception):
    pass


@dataclass(frozen=True)
class Statement:
    text: str
    value: float | None


@dataclass
class Deck:
    folder: Path
    values: dict
    statements: dict

    def stated(self, name):
        return self.statements.get(name, [])


def default_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DeckError(f"PDK_ROOT is not set, and the DRC deck is read from $PDK_ROOT/{DECK_FOLDER}")
    return Path(root) / DECK_FOLDER


def stated_value(text):
    _, equals, tail = text.rpartition("= ")
    if not equals:
        return None
    try:
        return float(tail.strip())
    except ValueError:
        return None


def read_values(path):
    try:
        data = json.loads(read_text(path, DeckError, "deck file"))
    except json.JSONDecodeError as error:
        raise DeckError(f"{path}: not valid JSON ({error})") from None
    values = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(values, dict):
        raise DeckError(f"{path}: no drc_rules dict")
    return values


def read_statements(path):
    # Drop commented-out rules, because KLayout never reports them.
    text = COMMENT_LINE.sub("", read_text(path, DeckError, "deck file"))

    statements = {}
    for name, message in STATEMENT.findall(text):
        statements.setdefault(name, []).append(Statement(message, stated_value(message)))
    if not statements:
        raise DeckError(f'{path}: no output("rule", "text") statement found')
    return statements


def read(folder=None):
    folder = default_folder() if folder is None else Path(folder)
    return Deck(folder, read_values(folder / VALUES_FILE), read_statements(folder / MAXIMAL_FILE))


def same(first, second):
    return round(first, 9) == round(second, 9)


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_value(rule, deck):
    mismatches = []
    statements = deck.stated(rule.name)

    # Rules that the JSON file leaves out are checked against the maximal deck's text alone.
    if rule.key is None:
        numbered = [statement for statement in statements if statement.value is not None]
        if not numbered:
            mismatches.append(f"{rule.name}: not stated with a value in {MAXIMAL_FILE}, and the table gives no key")

    # JSON value
    elif rule.key not in deck.values:
        if statements:
            mismatches.append(f"{rule.name}: {VALUES_FILE} has no key {rule.key}")
        else:
            mismatches.append(f"{rule.name}: not stated by the deck "
                              f"(no key {rule.key} in {VALUES_FILE}, no output in {MAXIMAL_FILE})")
    else:
        value = deck.values[rule.key]
        if not is_number(value):
            mismatches.append(f"{rule.name}: {VALUES_FILE} gives {rule.key} = {value!r}, not a number")
        elif not same(value, rule.value):
            mismatches.append(f"{rule.name}: table has {rule.value:g}, "
                              f"{VALUES_FILE} has {rule.key} = {value:g}")

    # maximal deck text
    for statement in statements:
        if statement.value is not None and not same(statement.value, rule.value):
            mismatches.append(f"{rule.name}: table has {rule.value:g}, "
                              f"{MAXIMAL_FILE} states {statement.text!r}")
    return mismatches


def check_prohibition(rule, deck):
    texts = [statement.text for statement in deck.stated(rule.name)]
    if not texts:
        return [f"{rule.name}: not stated in {MAXIMAL_FILE}"]
    if rule.prohibition not in texts:
        return [f"{rule.name}: table has {rule.prohibition!r}, {MAXIMAL_FILE} states "
                + " and ".join(repr(text) for text in texts)]
    return []


def compare(table, deck):
    mismatches = []
    for rule in table:
        if rule.prohibition is not None:
            mismatches += check_prohibition(rule, deck)
        else:
            mismatches += check_value(rule, deck)
    return mismatches


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m brickslice.tech",
                                     description="Compare the rule table with the kit's DRC deck.")
    parser.add_argument("--table", default=rules.TABLE, help="rule table (default: rules/sg13g2.toml)")
    parser.add_argument("--deck", default=None, help="deck folder (default: $PDK_ROOT/" + str(DECK_FOLDER) + ")")
    arguments = parser.parse_args(argv)

    try:
        table = rules.load(arguments.table)
        deck = read(arguments.deck)
    except (rules.RuleError, DeckError) as error:
        print(error, file=sys.stderr)
        return 2

    # mismatches, one a line
    mismatches = compare(table, deck)
    for mismatch in mismatches:
        print(mismatch)
    if mismatches:
        return 1
    print(f"{len(table.rules)} rules agree with the deck")
    return 0

