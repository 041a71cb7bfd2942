from dataclasses import replace

import pytest

from brickslice.layout import draw
from brickslice.layout import recipe as recipes
from brickslice.layout.context import DrawError
from brickslice.layout.geometry import nm
from brickslice.tech import rules, template

TABLE = rules.load()
BS10 = template.load()
LATCH = recipes.path_of("bs_latch_x1").read_text()
AOI21 = recipes.path_of("bs_aoi21_x1").read_text()
ACT_C, GAT_D, CNT_C = nm(TABLE["Act.c"]), nm(TABLE["Gat.d"]), nm(TABLE["Cnt.c"])


def widened(tmp_path, device, old, new):
    entry = f'name = "{device}"\nmodel = "sg13_lv_{"nmos" if device.startswith("MN") else "pmos"}"\nw = {old}\n'
    assert LATCH.count(entry) == 1
    path = tmp_path / "layout.toml"
    path.write_text(LATCH.replace(entry, entry.replace(f"w = {old}", f"w = {new}")))
    return path


def build(source, table=TABLE):
    return draw.build(recipes.load(source, table), BS10, table)


def gate(layout, column, row="nmos"):
    """The poly of the gate that crosses the row's band in this column."""
    band = nm(BS10["nmos.bottom"]) if row == "nmos" else nm(BS10["pmos.top"])
    (poly,) = [shape for shape in layout.on("GatPoly") if shape.column == column
               and shape.x1 - shape.x0 == 130 and shape.y0 < band < shape.y1]
    return poly


def activ_at(layout, row, x):
    (area,) = [shape for shape in layout.on("Activ") if shape.net == row and shape.x0 < x < shape.x1]
    return area


def table_with(name, value):
    return rules.RuleTable([replace(rule, value=value) if rule.name == name else rule for rule in TABLE],
                           TABLE.path)


def test_equal_fingers_keep_one_rectangle_a_run():
    # the latch has four runs a row
    layout = build(recipes.path_of("bs_latch_x1"))
    assert sorted(shape.net for shape in layout.on("Activ")) == ["nmos"] * 4 + ["pmos"] * 4


def test_step_on_the_right_wider_gate(tmp_path):
    # MNB2 (column 13) and MNF (column 15) share VSS in column 14
    layout = build(widened(tmp_path, "MNF", 0.64, 0.66))
    narrow, wide = gate(layout, 13), gate(layout, 15)
    bottom = nm(BS10["nmos.bottom"])
    step = wide.x0 - ACT_C
    assert activ_at(layout, "nmos", wide.centre).y1 == bottom + 660
    assert activ_at(layout, "nmos", wide.centre).x0 == step
    assert activ_at(layout, "nmos", narrow.centre).y1 == bottom + 640
    assert activ_at(layout, "nmos", narrow.centre).x1 == step
    assert step - narrow.x1 >= GAT_D


def test_step_on_the_left_wider_gate(tmp_path):
    # MNI (column 1) and MNT (column 3) share DB in column 2
    layout = build(widened(tmp_path, "MNI", 0.64, 0.66))
    wide, narrow = gate(layout, 1), gate(layout, 3)
    step = wide.x1 + ACT_C
    assert activ_at(layout, "nmos", wide.centre).x1 == step
    assert activ_at(layout, "nmos", narrow.centre).x0 == step
    assert activ_at(layout, "nmos", narrow.centre).y1 - activ_at(layout, "nmos", wide.centre).y1 == -20


def test_pmos_step_grows_down(tmp_path):
    layout = build(widened(tmp_path, "MPF", 0.84, 0.86))
    top = nm(BS10["pmos.top"])
    wide = activ_at(layout, "pmos", gate(layout, 15, "pmos").centre)
    narrow = activ_at(layout, "pmos", gate(layout, 13, "pmos").centre)
    assert (wide.y0, wide.y1) == (top - 860, top)
    assert (narrow.y0, narrow.y1) == (top - 840, top)


def test_shared_contacts_fit_the_narrower_finger(tmp_path):
    layout = build(widened(tmp_path, "MNF", 0.64, 0.66))
    narrow_top = nm(BS10["nmos.bottom"]) + 640
    cuts = [cut for cut in layout.on("Cont") if cut.net == "VSS" and gate(layout, 13).x1 < cut.x0
            and cut.x1 < gate(layout, 15).x0]
    assert cuts and max(cut.y1 for cut in cuts) <= narrow_top - CNT_C


@pytest.mark.parametrize("short, fits", [(0, True), (5, False)], ids=["at-gat-d", "past-gat-d"])
def test_step_keeps_gat_d_from_the_narrower_gate(tmp_path, short, fits):
    # MNB1 and MNA1 of the aoi21 share Y at the least contacted pitch, and Act.c moves only the
    # step, so this one puts it exactly Gat.d, or one grid step less, from MNA1
    entry = 'name = "MNB1"\nmodel = "sg13_lv_nmos"\nw = 0.74\n'
    source = tmp_path / "layout.toml"
    source.write_text(AOI21.replace(entry, entry.replace("0.74", "0.76")))
    drawn = build(source)
    between = gate(drawn, 3).x0 - gate(drawn, 1).x1
    assert between == 2 * (nm(TABLE["Cnt.a"]) // 2 + nm(TABLE["Cnt.f"]))
    table = table_with("Act.c", (between - GAT_D + short) / 1000)
    if fits:
        layout = build(source, table)
        assert gate(layout, 3).x0 - activ_at(layout, "nmos", gate(layout, 1).centre).x1 == GAT_D
    else:
        with pytest.raises(DrawError, match="MNB1 and MNA1 differ in width, and diffusion Y"):
            build(source, table)


def test_uncontacted_diffusion_refuses_a_step(tmp_path):
    with pytest.raises(DrawError, match="MNB1 and MNB2 differ in width, and diffusion NY"):
        build(widened(tmp_path, "MNB1", 0.64, 0.66))
