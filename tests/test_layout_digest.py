import difflib

import pytest

import layout_digest

REGENERATE = f"regenerate with {layout_digest.COMMAND} if the change is meant"


@pytest.fixture(scope="module")
def committed():
    return layout_digest.committed()


@pytest.mark.parametrize("cell", layout_digest.draw.cell_names())
def test_cell_matches_its_digest(cell, committed):
    expected = dict(committed[1]).get(cell)
    assert expected is not None, f"{cell} has no part in {layout_digest.DIGEST.name} ({REGENERATE})"
    changed = list(difflib.unified_diff(expected, layout_digest.drawn(cell), "committed", "drawn", n=0, lineterm=""))
    assert not changed, (f"the drawn layout of {cell} differs from its part of {layout_digest.DIGEST.name} "
                         f"({REGENERATE}):\n" + "\n".join(changed[:40]))


def test_digest_holds_every_cell_once_in_order(committed):
    title, parts = committed
    assert title == layout_digest.TITLE
    assert [name for name, _ in parts] == layout_digest.draw.cell_names(), REGENERATE
    lines = [title] + [line for _, part in parts for line in part]
    assert "\n".join(lines) + "\n" == layout_digest.DIGEST.read_text()


def test_digest_sees_one_grid_step():
    layout = layout_digest.draw.build(
        layout_digest.recipes.load(layout_digest.recipes.path_of("bs_inv_x1")),
        layout_digest.template.load(), layout_digest.rules.load())
    before = layout_digest.cell_lines(layout)
    layout.shapes[0] = layout.shapes[0].grown(x1=layout.shapes[0].x1 + 5)
    assert layout_digest.cell_lines(layout) != before
