import pytest

from brickslice import ROOT
from brickslice.layout import checks, devices, draw, routing
from brickslice.layout import recipe as recipes
from brickslice.layout import placement as placements
from brickslice.layout.context import Context, DrawError
from brickslice.layout.geometry import Rect, islands, merged_area, nm
from brickslice.layout.recipe import RecipeError
from brickslice.tech import rules, template
from helpers import recipe_variant

TABLE = rules.load()
BS10 = template.load()
LATCH = recipes.path_of("bs_latch_x1").read_text()
INVERTER = recipes.path_of("bs_inv_x1").read_text()
FAULT = ROOT / "tests" / "faults" / "latch_feedback_contact.patch"


def build(source):
    return draw.build(recipes.load(source), BS10, TABLE)


def on_track(shape, track):
    return (shape.y0 + shape.y1) // 2 == nm(BS10.track_y(track))


@pytest.fixture(scope="module")
def latch():
    return build(recipes.path_of("bs_latch_x1"))


# committed latch

def test_latch_has_metal2_jumpers(latch):
    assert latch.on("Metal2") and latch.on("Via1")


def test_latch_nets_are_one_piece(latch):
    # x and y are the uncontacted diffusions between the feedback gates
    nets = recipes.load(recipes.path_of("bs_latch_x1")).nets - {"PX", "NY"}
    assert checks.pieces(latch) == {net: 1 for net in nets}


def test_latch_metal1_area(latch):
    need = TABLE["M1.d"] * 1e6
    assert all(merged_area(group) >= need for group in islands(latch.on("Metal1")))


# split gates

def test_split_gates_do_not_touch(latch):
    polys = [shape for shape in latch.on("GatPoly") if shape.column == 3]
    assert {shape.net for shape in polys} == {"G", "GB"}
    lower = [shape for shape in polys if shape.net == "G"]
    upper = [shape for shape in polys if shape.net == "GB"]
    assert min(a.distance(b) for a in lower for b in upper) >= nm(TABLE["Gat.b"])


def test_split_gate_contacts_straddle_contact_track(tmp_path):
    # every gate of G keeps its contact, so column 3 has one of each net
    layout = build(recipe_variant(tmp_path, LATCH, ("contacts = [7]\n", "")))
    track = BS10["gate.contact_track"]
    cuts = {shape.net: shape for shape in layout.on("Cont") if shape.column == 3}
    assert track == 5
    assert on_track(cuts["G"], track - 1)
    assert on_track(cuts["GB"], track + 1)


def test_committed_split_gate_contacts(latch):
    # G keeps only its column-7 contact, so each split column shows GB alone
    cuts = sorted((shape for shape in latch.on("Cont") if shape.column in (3, 11)), key=lambda shape: shape.column)
    assert [(shape.column, shape.net) for shape in cuts] == [(3, "GB"), (11, "GB")]
    assert on_track(cuts[0], 6) and on_track(cuts[1], 4)


# zero contacts on the feedback output

def test_fault_token_keeps_metal(tmp_path, latch):
    lines = FAULT.read_text().splitlines()
    removed = [line[1:] for line in lines if line.startswith("-") and not line.startswith("---")]
    added = [line[1:] for line in lines if line.startswith("+") and not line.startswith("+++")]
    assert len(removed) == len(added) == 2
    bare = build(recipe_variant(tmp_path, LATCH, *zip(removed, added)))

    def sn(layout, layer):
        return {shape for shape in layout.on(layer) if shape.net == "SN"}

    (column,) = {shape.centre for shape in sn(latch, "Metal1") if shape.column == 10}
    lost = sn(latch, "Cont") - sn(bare, "Cont")
    assert lost and {shape.centre for shape in lost} == {column}
    assert not [shape for shape in sn(bare, "Cont") if shape.centre == column]
    assert sn(bare, "Metal1") == sn(latch, "Metal1")
    assert checks.pieces(bare)["SN"] == 1


# recipe errors

@pytest.mark.parametrize("old, new, error, named", [
    ('net = "FB"', 'net = "Z"', RecipeError, "unknown net 'Z'"),
    ("columns = [13, 16]", "columns = [13]", RecipeError, "two or more columns"),
    ("contacts = [7]", "contacts = [8]", RecipeError, "wire of G: contacts"),
    ("columns = [4, 10]", "columns = [4, 12]", DrawError, "no metal in column 12"),
], ids=["unknown-net", "one-column", "contact-off-wire", "metal2-no-metal"])
def test_broken_wire(tmp_path, old, new, error, named):
    with pytest.raises(error, match=named):
        build(recipe_variant(tmp_path, LATCH, (old, new)))


def test_metal1_wire_crosses_stripe(tmp_path):
    wire = '\n[[wire]]\nnet = "A"\nlayer = "Metal1"\ntrack = 3\ncolumns = [1, 2]\n'
    with pytest.raises(DrawError, match="Metal1 of A and Y: short"):
        build(recipe_variant(tmp_path, INVERTER + wire))


# Metal1 wire ends beside gate contacts

def latch_placement():
    ctx = Context(recipes.load(recipes.path_of("bs_latch_x1")), BS10, TABLE)
    return ctx, placements.place(ctx, [0] * len(ctx.columns()))


def test_wire_stubs_sit_on_column_centres():
    ctx, placed = latch_placement()
    (stub,) = devices.wire_stubs(ctx, placed, "FB", 13)
    assert stub.layer == "Metal1" and stub.centre == placed.xs[13]
    assert on_track(stub, 4)
    assert len(devices.wire_stubs(ctx, placed, "FB", 16)) == 1
    assert devices.wire_stubs(ctx, placed, "FB", 12) == []
    assert devices.wire_stubs(ctx, placed, "FB", 17) == []
    # SN runs on Metal2 and GatPoly only
    assert devices.wire_stubs(ctx, placed, "SN", 15) == []


def test_pad_search_keeps_wire_stubs_clear(monkeypatch):
    ctx, placed = latch_placement()
    stripes = routing.route_stripes(ctx, devices.diffusion(ctx, placed)[1])
    polys = devices.gates(ctx, placed)
    assert devices.place_pads(ctx, placed, stripes, polys)[0] != 1

    # a stub across the cell on track 4 meets DB's stripe beside the first gate
    def across(ctx, placement, net, column):
        y = nm(BS10.track_y(4))
        return [Rect("Metal1", 0, y - 80, ctx.width, y + 80, net, column)]

    monkeypatch.setattr(devices, "wire_stubs", across)
    assert devices.place_pads(ctx, placed, stripes, polys)[0] == 1
