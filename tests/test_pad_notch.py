import pytest

from brickslice.layout import checks
from brickslice.layout import recipe as recipes
from brickslice.layout.context import Context
from brickslice.layout.geometry import Rect
from brickslice.tech import rules, template

TABLE = rules.load()
BS10 = template.load()
CTX = Context(recipes.load(recipes.path_of("bs_inv_x1")), BS10, TABLE)
SPACE = CTX.rule("M1.b")
STRIPE = Rect("Metal1", 385, 550, 545, 2600, "L_LO", 0)


def pad_at(x0, net="L_LO", layer="Metal1", y0=2390):
    return Rect(layer, x0, y0, x0 + 160, y0 + 260, net, 1)


@pytest.mark.parametrize("gap, free", [
    (0, True),
    (-20, True),
    (10, False),
    (SPACE - CTX.grid, False),
    (SPACE, True),
])
def test_own_net_gap_either_touches_or_keeps_m1b(gap, free):
    pad = pad_at(STRIPE.x1 + gap)
    assert checks.notch_free(CTX, [pad], [STRIPE]) is free
    assert checks.notch_free(CTX, [STRIPE], [pad]) is free


@pytest.mark.parametrize("gap, free", [(SPACE - CTX.grid, False), (SPACE, True)])
def test_gap_above_a_stripe_counts(gap, free):
    above = Rect("Metal1", 385, STRIPE.y1 + gap, 545, STRIPE.y1 + gap + 300, "L_LO", 0)
    assert checks.notch_free(CTX, [above], [STRIPE]) is free


def test_corner_to_corner_is_no_notch():
    pad = pad_at(STRIPE.x1 + 10, y0=STRIPE.y1 + 10)
    assert checks.notch_free(CTX, [pad], [STRIPE]) is True


@pytest.mark.parametrize("net, layer", [("X", "Metal1"), ("L_LO", "GatPoly")])
def test_other_nets_and_layers_are_left_to_spacing(net, layer):
    assert checks.notch_free(CTX, [pad_at(STRIPE.x1 + 10, net=net, layer=layer)], [STRIPE]) is True
