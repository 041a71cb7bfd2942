import pytest

from brickslice.layout import draw
from brickslice.layout import recipe as recipes
from brickslice.layout.geometry import nm
from brickslice.layout.recipe import RecipeError
from brickslice.tech import rules, template
from brickslice.tech.rules import RuleError, RuleTable
from helpers import recipe_variant

TABLE = rules.load()
BS10 = template.load()
INVERTER = recipes.path_of("bs_inv_x1").read_text()
GRID = TABLE.grid
NARROWEST = TABLE["Act.a"]
SHORTEST = TABLE["Gat.a"]

# the inverter's pieces that the shape cases move or cut
CELL = 'name = "bs_inv_x1"\nsites = 3\n'
DEVICES = INVERTER[INVERTER.index("[[device]]"):INVERTER.index("[rows]")]
ROWS = '[rows]\nnmos = "VSS MN0 Y"\npmos = "VDD MP0 Y"\n'
PINS = INVERTER[INVERTER.index("[[pin]]"):]
PIN_Y = INVERTER[INVERTER.rindex("[[pin]]"):]
NMOS_SIZE = "w = 0.74\nl = 0.13"
PMOS_SIZE = "w = 1.12\nl = 0.13"


def um(value):
    return f"{value:.3f}"


def variant(tmp_path, *replacements):
    return recipe_variant(tmp_path, INVERTER, *replacements)


def refused(path, *named, table=TABLE):
    with pytest.raises(RecipeError) as error:
        recipes.load(path, table)
    message = str(error.value)
    assert message.startswith(f"{path}: ")
    for part in named:
        assert part in message
    return message


# width

@pytest.mark.parametrize("text", [
    '"0.74"', '"abc"', "true", "false", "0", "0.0", "-0.74", "nan", "inf",
    um(NARROWEST - GRID), um(NARROWEST - 0.001), "0.743", "0.741", "0.7401",
], ids=["text", "words", "true", "false", "zero", "zero-float", "negative", "nan", "inf",
        "one-step-under-Act.a", "1nm-under-Act.a", "off-grid-3nm", "off-grid-1nm", "off-grid-0.1nm"])
def test_bad_width(tmp_path, text):
    refused(variant(tmp_path, ("w = 0.74", f"w = {text}")), "device MN0: w")


def test_width_messages_name_the_limit(tmp_path):
    assert f"off the {round(GRID * 1000)} nm grid" in refused(variant(tmp_path, ("w = 0.74", "w = 0.743")))
    assert "below Act.a" in refused(variant(tmp_path, ("w = 0.74", f"w = {um(NARROWEST - GRID)}")))
    assert "positive" in refused(variant(tmp_path, ("w = 0.74", "w = 0")))


def test_pmos_width_checked_too(tmp_path):
    refused(variant(tmp_path, ("w = 1.12", "w = 1.123")), "device MP0: w", "grid")


@pytest.mark.parametrize("text, nanometres", [
    (um(NARROWEST), 150), (um(NARROWEST + GRID), 155), ("0.74", 740), ("0.745", 745), ("1", 1000),
], ids=["Act.a", "one-step-over-Act.a", "committed", "on-grid", "integer"])
def test_width_on_grid_loads(tmp_path, text, nanometres):
    recipe = recipes.load(variant(tmp_path, ("w = 0.74", f"w = {text}")), TABLE)
    assert nm(recipe.devices["MN0"].w) == nanometres


def test_width_on_grid_draws(tmp_path):
    layout = draw.build(recipes.load(variant(tmp_path, ("w = 0.74", "w = 0.745"))), BS10, TABLE)
    (active,) = [shape for shape in layout.on("Activ") if shape.net == "nmos"]
    assert active.y1 - active.y0 == 745


# length, changed on both gates of the shared column

@pytest.mark.parametrize("text", [
    '"0.13"', "true", "0", "-0.13", "nan", "0.133", "0.131", um(SHORTEST - GRID),
], ids=["text", "true", "zero", "negative", "nan", "off-grid-3nm", "off-grid-1nm", "one-step-under-Gat.a"])
def test_bad_length(tmp_path, text):
    path = variant(tmp_path, (NMOS_SIZE, f"w = 0.74\nl = {text}"), (PMOS_SIZE, f"w = 1.12\nl = {text}"))
    refused(path, "device MN0: l")


def test_length_under_gat_a_is_named(tmp_path):
    path = variant(tmp_path, (NMOS_SIZE, f"w = 0.74\nl = {um(SHORTEST - GRID)}"))
    assert "below Gat.a" in refused(path, "device MN0: l")


@pytest.mark.parametrize("value", [SHORTEST, SHORTEST + GRID], ids=["Gat.a", "one-step-over-Gat.a"])
def test_length_on_grid_loads(tmp_path, value):
    path = variant(tmp_path, (NMOS_SIZE, f"w = 0.74\nl = {um(value)}"), (PMOS_SIZE, f"w = 1.12\nl = {um(value)}"))
    recipe = recipes.load(path, TABLE)
    assert {nm(device.l) for device in recipe.devices.values()} == {nm(value)}


# fingers

@pytest.mark.parametrize("text", ["true", "false", "0", "-1", "1.5", '"2"', "1.0"])
def test_bad_fingers(tmp_path, text):
    path = variant(tmp_path, ('name = "MN0"', f'name = "MN0"\nfingers = {text}'))
    refused(path, "device MN0: fingers")


def test_one_finger_loads(tmp_path):
    recipe = recipes.load(variant(tmp_path, ('name = "MN0"', 'name = "MN0"\nfingers = 1')), TABLE)
    assert recipe.devices["MN0"].fingers == 1


# other device fields

@pytest.mark.parametrize("old, new, named", [
    ('model = "sg13_lv_nmos"', 'model = ["sg13_lv_nmos"]', "device MN0: model"),
    ('gate = "A"', "gate = 1", "device MN0: gate"),
    ('source = "VSS"', "source = true", "device MN0: source"),
    ('name = "MN0"', "name = 3", "device 3"),
    ('name = "MN0"', 'name = "MN0"\nfinger = 2', "device MN0 has unknown fields ['finger']"),
    ("w = 0.74\n", "", "device MN0 lacks ['w']"),
], ids=["model", "gate", "source", "name", "unknown-field", "missing-w"])
def test_bad_device_field(tmp_path, old, new, named):
    refused(variant(tmp_path, (old, new)), named)


# section shapes

@pytest.mark.parametrize("replacements, named", [
    ([("[[device]]", "[device]"), (DEVICES[DEVICES.index('[[device]]\nname = "MP0"'):], "")],
     "[device] is a single table (device MN0)"),
    ([('[[device]]\nname = "MN0"', '[device.MN0]\nname = "MN0"'),
      ('[[device]]\nname = "MP0"', '[device.MP0]\nname = "MP0"')], "[device] is a single table"),
    ([(DEVICES, ""), ("[cell]", "device = 3\n\n[cell]")], "device must be an array of tables"),
    ([(DEVICES, ""), ("[cell]", 'device = ["MN0", "MP0"]\n\n[cell]')], "device entry 1 is not a table"),
    ([(PIN_Y, ""), ("[[pin]]", "[pin]")], "[pin] is a single table (pin A)"),
    ([(PINS, ""), ("[cell]", 'pin = ["A"]\n\n[cell]')], "pin entry 1 is not a table"),
    ([("[rows]", '[wire]\nnet = "A"\nlayer = "Metal1"\ntrack = 5\ncolumns = [0, 2]\n\n[rows]')],
     "[wire] is a single table (wire A)"),
    ([("[cell]", "wire = 5\n\n[cell]")], "wire must be an array of tables"),
    ([("[rows]", "[[rows]]")], "[rows] must be a table"),
    ([("[cell]\n" + CELL, "[[cell]]\n" + CELL)], "[cell] must be a table"),
    ([("[cell]\n" + CELL, 'cell = "bs_inv_x1"\n')], "[cell] must be a table"),
    ([(ROWS, ""), ("[cell]", 'rows = "VSS MN0 Y"\n\n[cell]')], "[rows] must be a table"),
    ([("[rows]", "[[tracks]]\nA = 5\n\n[rows]")], "[tracks] must be a table"),
    ([("[rows]", "[[tracks]]\nA = 5\n\n[[tracks]]\nY = 5\n\n[rows]")], "[tracks] must be a table"),
    ([(ROWS, '[rows]\nnmos = ["VSS", "MN0", "Y"]\npmos = "VDD MP0 Y"\n')], "[rows] nmos must be one string"),
    ([('name = "A"', 'name = ["A"]')], "pin ['A']"),
], ids=["device-table", "device-keyed-tables", "device-scalar", "device-entry-scalar", "pin-table",
        "pin-entry-scalar", "wire-table", "wire-scalar", "rows-array", "cell-array", "cell-scalar",
        "rows-scalar", "tracks-array", "tracks-two-entries", "row-list", "pin-name-list"])
def test_bad_shape(tmp_path, replacements, named):
    refused(variant(tmp_path, *replacements), named)


@pytest.mark.parametrize("entry, named", [
    ('net = "A"\nlayer = "Metal1"\ntrack = 5\ncolumns = [true, false]', "columns must list"),
    ('net = "A"\nlayer = "GatPoly"\ntrack = 5\ncolumns = [0, 2]\ncontacts = 1', "contacts must list"),
    ('net = "A"\nlayer = "GatPoly"\ntrack = 5\ncolumns = [0, 2]\ncontacts = [true]', "contacts must list"),
    ('net = ["A"]\nlayer = "Metal1"\ntrack = 5\ncolumns = [0, 2]', "unknown net ['A']"),
], ids=["columns-bool", "contacts-scalar", "contacts-bool", "net-list"])
def test_bad_wire_field(tmp_path, entry, named):
    refused(variant(tmp_path, ("[rows]", f"[[wire]]\n{entry}\n\n[rows]")), "wire", named)


@pytest.mark.parametrize("token", ["VDD:²", "VDD:٣", "VDD:1.5"])
def test_contact_count_is_ascii_digits(tmp_path, token):
    refused(variant(tmp_path, ('pmos = "VDD MP0 Y"', f'pmos = "{token} MP0 Y"')), "contact count")


# the rule table

def test_width_limit_comes_from_the_table(tmp_path):
    raised = RuleTable([rule if rule.name != "Act.a" else rules.Rule("Act.a", 0.80, "Act_a", "")
                        for rule in TABLE], TABLE.path)
    path = variant(tmp_path)
    refused(path, "device MN0: w = 0.74 um is below Act.a (0.8 um)", table=raised)
    assert recipes.load(path, TABLE).devices["MN0"].w == 0.74


@pytest.mark.parametrize("missing", ["Act.a", "Gat.a", "grid"])
def test_table_without_the_rule_fails(tmp_path, missing):
    table = RuleTable([rule for rule in TABLE if rule.name != missing], TABLE.path)
    with pytest.raises(RuleError, match=missing):
        recipes.load(variant(tmp_path), table)


def test_default_table_is_the_kit_table(tmp_path):
    with pytest.raises(RecipeError, match="below Act.a"):
        recipes.load(variant(tmp_path, ("w = 0.74", f"w = {um(NARROWEST - GRID)}")))
    assert recipes.load(variant(tmp_path, ("w = 0.74", f"w = {um(NARROWEST)}"))).devices["MN0"].w == NARROWEST


# the generator's command line

def test_main_reports_bad_width(tmp_path, monkeypatch, capsys):
    folder = tmp_path / "cells" / "bs_inv_x1"
    folder.mkdir(parents=True)
    path = folder / "layout.toml"
    path.write_text(INVERTER.replace("w = 0.74", "w = 0.743", 1))
    monkeypatch.setattr(recipes, "CELLS", tmp_path / "cells")

    assert draw.main(["bs_inv_x1", "--out", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    assert f"{path}: device MN0: w = 0.743 um is off the {round(GRID * 1000)} nm grid" in error
    assert "Traceback" not in error
    assert not (tmp_path / "build" / "gds").exists()
