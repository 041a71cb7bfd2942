import re

import pytest

from brickslice.tech import rules, template
from brickslice.tech.template import TemplateError

TABLE = rules.load()
BS10 = template.load()
BOUNDS = template.bounds(BS10, TABLE)
TEMPLATE_TEXT = template.TEMPLATE.read_text()

# rules that must stay bounded
REQUIRED = {"NW.c", "NW.d", "NW.e", "pSD.c", "pSD.d1", "pSD.i", "pSD.j", "Cnt.e", "Gat.b", "M1.b"}


def past(bound):
    if template.FIELDS[bound.field] is int:
        step = 1
        value = int(bound.value)
    else:
        step = 0.005
        value = bound.value
    return round(value - step if bound.sense == "min" else value + step, 6)


def write_template(tmp_path, text):
    path = tmp_path / "bs10.toml"
    path.write_text(text)
    return path


def test_committed_template_meets_rules():
    assert template.violations(BS10, TABLE) == []
    assert template.check(BS10, TABLE) is BS10


def test_required_rules_are_bounded():
    assert REQUIRED <= {bound.rule for bound in BOUNDS}


@pytest.mark.parametrize("bound", BOUNDS, ids=[f"{b.field}-{b.sense}-{b.rule}" for b in BOUNDS])
def test_one_step_past_bound(bound):
    messages = template.violations(BS10.replaced(bound.field, past(bound)), TABLE)
    assert messages
    assert any(f"breaks {bound.rule} " in message for message in messages)


def test_missing_file(tmp_path):
    path = tmp_path / "none.toml"
    with pytest.raises(TemplateError, match=re.escape(str(path))):
        template.load(path)


@pytest.mark.parametrize("old, new, what", [
    ("[site]\n", "[site\n", "not valid TOML"),
    ("last_track = 9\n", "", "metal1.last_track is missing"),
    ('name = "bs_site"\n', 'name = "bs_site"\ncolour = "red"\n', "unknown field site.colour"),
    ("max_row_sites = 4096\n", "", "slice.max_row_sites is missing"),
    ("max_row_sites = 4096\n", "max_row_sites = 4096.5\n", "slice.max_row_sites must be a whole number"),
], ids=["garbled", "missing", "unknown", "row-missing", "row-fraction"])
def test_bad_file(tmp_path, old, new, what):
    path = write_template(tmp_path, TEMPLATE_TEXT.replace(old, new, 1))
    with pytest.raises(TemplateError, match=re.escape(str(path))) as error:
        template.load(path)
    assert what in str(error.value)


def test_unknown_top_level_field(tmp_path):
    path = write_template(tmp_path, "version = 1\n" + TEMPLATE_TEXT)
    with pytest.raises(TemplateError, match=re.escape(str(path))):
        template.load(path)
