"""The rule table of SG13G2 values that every drawing step reads."""

from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, read_toml

TABLE = ROOT / "rules" / "sg13g2.toml"


class RuleError(Exception):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    value: float | None
    key: str | None
    about: str
    prohibition: str | None = None


class RuleTable:
    def __init__(self, rules, path):
        self.rules = {rule.name: rule for rule in rules}
        self.path = Path(path)

    def __getitem__(self, name):
        try:
            rule = self.rules[name]
        except KeyError:
            raise RuleError(f"{self.path}: no rule {name!r} in the table") from None
        if rule.value is None:
            raise RuleError(f"{self.path}: rule {name} is a prohibition and has no value")
        return rule.value

    def __iter__(self):
        return iter(self.rules.values())

    @property
    def grid(self):
        return self["grid"]

    def snap_up(self, value):
        steps = round(value / self.grid, 6)
        whole = int(steps) if steps == int(steps) else int(steps) + 1
        return round(whole * self.grid, 6)


def load(path=TABLE):
    path = Path(path)
    data = read_toml(path, RuleError, "rule table")

    # rule entries
    rules = []
    for entry in data.get("rule", []):
        name = entry.get("name")
        if not name:
            raise RuleError(f"{path}: a rule entry has no name")
        unknown = set(entry) - {"name", "value", "key", "about", "prohibition"}
        if unknown:
            raise RuleError(f"{path}: rule {name} has unknown fields {sorted(unknown)}")
        value = entry.get("value")
        prohibition = entry.get("prohibition")
        if (value is None) == (prohibition is None):
            raise RuleError(f"{path}: rule {name} needs exactly one of value and prohibition")
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise RuleError(f"{path}: rule {name} has a value that is not a number")
        rules.append(Rule(name, None if value is None else float(value), entry.get("key"),
                          entry.get("about", ""), prohibition))

    # table as a whole
    if not rules:
        raise RuleError(f"{path}: no rules")
    names = [rule.name for rule in rules]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise RuleError(f"{path}: rules listed twice: {duplicates}")
    return RuleTable(rules, path)
