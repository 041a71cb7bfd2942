import difflib

import layout_digest


def test_every_cell_matches_its_digest():
    expected = layout_digest.DIGEST.read_text().splitlines()
    actual = layout_digest.digest().splitlines()
    changed = list(difflib.unified_diff(expected, actual, "committed", "drawn", n=0, lineterm=""))
    assert not changed, (f"the drawn layout differs from {layout_digest.DIGEST.name} "
                         f"(regenerate with {layout_digest.COMMAND} if the change is meant):\n"
                         + "\n".join(changed[:40]))


def test_digest_sees_one_grid_step():
    layout = layout_digest.draw.build(
        layout_digest.recipes.load(layout_digest.recipes.path_of("bs_inv_x1")),
        layout_digest.template.load(), layout_digest.rules.load())
    before = layout_digest.cell_lines(layout)
    layout.shapes[0] = layout.shapes[0].grown(x1=layout.shapes[0].x1 + 5)
    assert layout_digest.cell_lines(layout) != before
