"""Recipe, template and rule table in nanometres for the drawing steps."""

from ..tech import template as templates
from .geometry import NM, nm


class DrawError(Exception):
    pass


class Context:
    def __init__(self, recipe, template, rules):
        self.recipe, self.template, self.rules = recipe, template, rules
        self.grid = nm(rules.grid)
        self.height = nm(template.height)
        self.width = recipe.sites * nm(template.site_width)

    def rule(self, name):
        return nm(self.rules[name])

    def rule_area(self, name):
        return int(round(self.rules[name] * NM * NM))

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def template_nm(self, field):
        return nm(self.template[field])

    def fail(self, message):
        raise DrawError(f"{self.recipe.path}: {message}")

    def columns(self):
        return list(zip(self.recipe.rows["nmos"], self.recipe.rows["pmos"]))

    def track_y(self, track):
        try:
            return nm(self.template.track_y(track))
        except templates.TemplateError as error:
            self.fail(str(error))

    def metal2_x(self, track):
        return nm(self.template.metal2_x(track))

    def finger(self, row, width):
        """Bottom and top of a finger of this width in its diffusion band, or None if it does not fit."""
        if row == "nmos":
            low = self.template_nm("nmos.bottom")
            high = low + width
            return (low, high) if high <= self.template_nm("nmos.top") else None
        high = self.template_nm("pmos.top")
        low = high - width
        return (low, high) if low >= self.template_nm("pmos.bottom") else None
