"""Cell generator: layout recipe, template and rule table in, GDS and LEF out."""

import argparse
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import gdstk

from . import ROOT
from . import recipe as recipes
from . import rules as rule_table
from . import template as templates
from .recipe import GROUND, POWER

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "Via1": (19, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "prBoundary": (189, 4),
}
NM = 1000


class DrawError(Exception):
    pass


def nm(value):
    return int(round(value * NM))


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""
    column: int = -1

    def distance(self, other):
        dx = max(0, other.x0 - self.x1, self.x0 - other.x1)
        dy = max(0, other.y0 - self.y1, self.y0 - other.y1)
        return math.hypot(dx, dy)

    def overlaps_y(self, low, high):
        return self.y0 < high and low < self.y1

    def moved(self, dx):
        return Rect(self.layer, self.x0 + dx, self.y0, self.x1 + dx, self.y1, self.net, self.column)

    def grown(self, x0=None, y0=None, x1=None, y1=None):
        return Rect(self.layer, self.x0 if x0 is None else x0, self.y0 if y0 is None else y0,
                    self.x1 if x1 is None else x1, self.y1 if y1 is None else y1, self.net, self.column)

    @property
    def centre(self):
        return (self.x0 + self.x1) // 2

    @property
    def area(self):
        return (self.x1 - self.x0) * (self.y1 - self.y0)


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: list
    labels: list        # (text, x, y)
    pins: dict          # port name -> (direction, net)

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]


class Drawer:
    """Turns one recipe into rectangles, in nanometres, from rule and template values only."""

    def __init__(self, recipe, template, rules):
        self.recipe, self.template, self.rules = recipe, template, rules
        self.grid = nm(rules.grid)
        self.height = nm(template.height)
        self.width = recipe.sites * nm(template.site_width)

    def rule(self, name):
        return nm(self.rules[name])

    def up(self, value):
        return -(-value // self.grid) * self.grid

    def tpl(self, field):
        return nm(self.template[field])

    def fail(self, message):
        raise DrawError(f"{self.recipe.path}: {message}")

    # vertical plan

    def finger(self, row, width):
        if row == "nmos":
            low = self.tpl("nmos.bottom")
            high = low + width
            limit = self.tpl("nmos.top")
            return (low, high) if high <= limit else None
        high = self.tpl("pmos.top")
        low = high - width
        return (low, high) if low >= self.tpl("pmos.bottom") else None

    def track_y(self, track):
        try:
            return nm(self.template.track_y(track))
        except templates.TemplateError as error:
            self.fail(str(error))

    # shared layers

    def wells(self):
        overhang = self.up(max(self.rule("NW.c"), self.rule("pSD.c"), self.rule("NW.e")) - self.rule("Act.b") // 2)
        shapes = [
            Rect("NWell", -overhang, self.tpl("nwell.bottom"), self.width + overhang, self.tpl("nwell.top")),
            Rect("pSD", -overhang, self.tpl("psd.bottom"), self.width + overhang, self.tpl("psd.top")),
        ]
        half = nm(self.template["rail.width"]) // 2
        shapes += [
            Rect("Metal1", 0, -half, self.width, half, GROUND),
            Rect("Metal1", 0, self.height - half, self.width, self.height + half, POWER),
            Rect("prBoundary", 0, 0, self.width, self.height),
        ]
        return shapes

    def contacts_along(self, low, high, fixed_low, fixed_high, horizontal, net, limit=0, anchor=None):
        """A line of contacts at minimum pitch in [low, high] with Cnt.c enclosure.

        The line is centred, or packed against the low or high end when a limit leaves room."""
        size, space = self.rule("Cnt.a"), self.rule("Cnt.b")
        span = high - low - 2 * self.rule("Cnt.c")
        if span < size:
            return []
        count = (span - size) // (size + space) + 1
        if limit:
            count = min(count, limit)
        used = count * size + (count - 1) * space
        if anchor == "low":
            start = low + self.rule("Cnt.c")
        elif anchor == "high":
            start = high - self.rule("Cnt.c") - used
        else:
            start = low + self.rule("Cnt.c") + (span - used) // 2 // self.grid * self.grid
        cuts = []
        for index in range(count):
            a = start + index * (size + space)
            if horizontal:
                cuts.append(Rect("Cont", a, fixed_low, a + size, fixed_high, net))
            else:
                cuts.append(Rect("Cont", fixed_low, a, fixed_high, a + size, net))
        return cuts

    # special cells

    def draw_fill(self):
        return Layout(self.recipe.name, self.width, self.height, self.wells(), self.rail_labels(), {})

    def draw_tap(self):
        shapes = self.wells()
        margin = self.up(self.rule("Act.b") // 2)
        x0, x1 = margin, self.width - margin
        half = self.rule("Cnt.a") // 2
        for net, (low, high), centre in (
                (POWER, (self.tpl("ntap.bottom"), self.tpl("ntap.top")), self.height),
                (GROUND, (self.tpl("ptap.bottom"), self.tpl("ptap.top")), 0)):
            tie = Rect("Activ", x0, low, x1, high, net)
            if tie.area < self.rule_area("Act.d"):
                self.fail("the tie diffusion is smaller than Act.d; widen the tap cell")
            shapes.append(tie)
            cuts = self.tie_contacts(x0, x1, centre - half, centre + half, net)
            if not cuts:
                self.fail("no tie contact fits in the tap cell")
            shapes += cuts
            if net == GROUND:
                enclosure = self.rule("pSD.c1")
                shapes.append(Rect("pSD", 0, low - enclosure, self.width, high + enclosure))
        return Layout(self.recipe.name, self.width, self.height, shapes, self.rail_labels(), {})

    def tie_contacts(self, x0, x1, y0, y1, net):
        """Tie contacts sit on site boundaries only.

        Taps of the rows above and below share these rails at any site offset and in either
        flip, so their contacts either coincide or stay a site apart; anywhere else they
        would merge into contact bars."""
        site = nm(self.template.site_width)
        half = self.rule("Cnt.a") // 2
        low, high = x0 + self.rule("Cnt.c") + half, x1 - self.rule("Cnt.c") - half
        centres = range(-(-low // site) * site, high + 1, site)
        return [Rect("Cont", x - half, y0, x + half, y1, net) for x in centres]

    def rail_labels(self):
        return [(GROUND, self.width // 2, 0), (POWER, self.width // 2, self.height)]

    # logic cells

    def columns(self):
        nmos, pmos = self.recipe.rows["nmos"], self.recipe.rows["pmos"]
        return list(zip(nmos, pmos))

    def pitch(self, left, right):
        """Least centre distance between two neighbouring places in one row."""
        contact_half = self.rule("Cnt.a") // 2
        if "empty" in (left.kind, right.kind):
            return 0
        kinds = {left.kind, right.kind}
        if kinds == {"diffusion", "gate"}:
            diffusion = left if left.kind == "diffusion" else right
            gate = left if left.kind == "gate" else right
            half_gate = nm(self.recipe.devices[gate.name].l) // 2
            if diffusion.contacted:
                return contact_half + self.rule("Cnt.f") + half_gate
            return self.rule("Gat.b") // 2 + half_gate
        if kinds == {"diffusion", "break"}:
            return contact_half + self.rule("Cnt.c") + self.up(self.rule("Act.b") // 2)
        self.fail(f"a {left.kind} cannot stand next to a {right.kind}")

    def edge_reach(self, token):
        """How far a place reaches towards a cell side, and the margin it keeps there."""
        if token.kind in ("empty", "break"):
            return 0, 0
        if token.kind == "gate":
            self.fail("a row must start and end with a diffusion")
        if not token.contacted:
            self.fail("a row must start and end with a contacted diffusion")
        return self.rule("Cnt.a") // 2 + self.rule("Cnt.c"), self.up(self.rule("Act.b") // 2)

    def place(self, extra):
        columns = self.columns()
        reach = max(sum(self.edge_reach(token)) for token in columns[0])
        run_gap = 2 * (self.rule("Cnt.a") // 2 + self.rule("Cnt.c")) + self.rule("Act.b")
        xs = [reach]
        last = [0 if columns[0][row].kind != "empty" else None for row in (0, 1)]
        for index in range(1, len(columns)):
            gap = max(self.pitch(columns[index - 1][row], columns[index][row]) for row in (0, 1))
            x = xs[-1] + self.up(gap) + extra[index]
            for row in (0, 1):
                token = columns[index][row]
                # runs that an empty column separates keep Act.b between them
                previous = last[row]
                if token.kind == "diffusion" and previous is not None and previous < index - 1 \
                        and columns[previous][row].kind == "diffusion":
                    x = max(x, xs[previous] + self.up(run_gap))
                if token.kind != "empty":
                    last[row] = index
            xs.append(x)
        right = xs[-1] + max(sum(self.edge_reach(token)) for token in columns[-1])
        return xs, right

    def diffusion(self, xs):
        """Activ, gate poly and diffusion contacts with their Metal1 stripes."""
        shapes, stripes = [], []
        columns = self.columns()
        contact_half = self.rule("Cnt.a") // 2
        for row_index, row in enumerate(("nmos", "pmos")):
            tokens = [column[row_index] for column in columns]
            spans = {}
            for index, token in enumerate(tokens):
                if token.kind == "gate":
                    device = self.recipe.devices[token.name]
                    span = self.finger(row, nm(device.w))
                    if span is None:
                        self.fail(f"device {device.name} is wider than the {row} diffusion band")
                    spans[index] = span
            for index, token in enumerate(tokens):
                if token.kind != "diffusion":
                    continue
                neighbours = [spans[i] for i in (index - 1, index + 1) if i in spans]
                if not neighbours:
                    self.fail(f"diffusion {token.name} in the {row} row touches no gate")
                if len(set(neighbours)) > 1:
                    self.fail(f"devices beside {token.name} in the {row} row differ in width; "
                              f"put a break between them")
                spans[index] = neighbours[0]

            # Activ, one rectangle a run between breaks
            runs, current = [], []
            for index, token in enumerate(tokens):
                if token.kind in ("break", "empty"):
                    if current:
                        runs.append(current)
                    current = []
                else:
                    current.append(index)
            if current:
                runs.append(current)
            for run in runs:
                first, last = run[0], run[-1]
                reach = contact_half + self.rule("Cnt.c")
                low, high = spans[first]
                shapes.append(Rect("Activ", xs[first] - reach, low, xs[last] + reach, high, row))

            # contacts and stripes
            for index, token in enumerate(tokens):
                if token.kind != "diffusion" or not token.contacted:
                    continue
                low, high = spans[index]
                x = xs[index]
                # Supply contacts pack towards their rail, the others towards the gate contacts.
                towards_rail = token.name in (POWER, GROUND)
                anchor = ("low" if towards_rail else "high") if row == "nmos" else \
                    ("high" if towards_rail else "low")
                cuts = self.contacts_along(low, high, x - contact_half, x + contact_half, False, token.name,
                                           token.contacts or 0, anchor if token.contacts else None)
                if not cuts:
                    self.fail(f"no contact fits on {token.name} in the {row} row")
                # A count of zero keeps the column's metal and leaves out only its contacts.
                if token.contacts != 0:
                    shapes += cuts
                half = max(contact_half + self.rule("M1.c"), self.rule("M1.a") // 2)
                stripes.append(Rect("Metal1", x - half, cuts[0].y0 - self.rule("M1.c1"),
                                    x + half, cuts[-1].y1 + self.rule("M1.c1"), token.name, index))
        return shapes, stripes

    def gates(self, xs):
        """Gate poly of each gate column with the height of its contact.

        A column whose two gates have one net gets one poly line and a contact on the contact
        track. Split gates get a poly each, with the NMOS contact one track lower and the PMOS
        contact one track higher."""
        polys = []
        contact_track = self.template["gate.contact_track"]
        pad_half = self.rule("Cnt.a") // 2 + self.rule("Cnt.d")
        for index, (lower, upper) in enumerate(self.columns()):
            devices = [self.recipe.devices[t.name] for t in (lower, upper) if t.kind == "gate"]
            if not devices:
                continue
            for device in devices:
                if nm(device.l) < self.rule("Gat.a"):
                    self.fail(f"device {device.name} is shorter than Gat.a")
            split = len({device.gate for device in devices}) > 1
            groups = [[device] for device in devices] if split else [devices]
            for group in groups:
                track = contact_track
                if split:
                    track += -1 if group[0].row == "nmos" else 1
                y = self.track_y(track)
                low, high = y - pad_half, y + pad_half
                for device in group:
                    span = self.finger(device.row, nm(device.w))
                    clearance = span[0] - (y + self.rule("Cnt.a") // 2) if device.row == "pmos" \
                        else (y - self.rule("Cnt.a") // 2) - span[1]
                    if clearance < self.rule("Cnt.e"):
                        self.fail(f"the gate contact of {device.name} on track {track} comes closer than "
                                  f"Cnt.e to its diffusion; make it narrower")
                    low = min(low, span[0] - self.rule("Gat.c"))
                    high = max(high, span[1] + self.rule("Gat.c"))
                half = nm(group[0].l) // 2
                polys.append((index, Rect("GatPoly", xs[index] - half, low, xs[index] + half, high,
                                          group[0].gate, index), y))
        return self.poly_wires(xs, polys)

    def poly_wires(self, xs, polys):
        """Horizontal GatPoly between the diffusions joins the gates of one net in several columns."""
        half = self.rule("Gat.a") // 2
        for wire in self.recipe.wires:
            if wire.layer != "GatPoly":
                continue
            y = self.track_y(wire.track)
            grown = []
            for index, poly, pad_y in polys:
                if poly.net == wire.net and index in wire.columns:
                    poly = poly.grown(y0=min(poly.y0, y - half), y1=max(poly.y1, y + half))
                    if wire.contacts and index not in wire.contacts:
                        pad_y = None
                grown.append((index, poly, pad_y))
            polys = grown
            joined = {index for index, poly, _ in polys if poly.net == wire.net and index in wire.columns}
            if joined != set(wire.columns):
                missing = sorted(set(wire.columns) - joined)
                self.fail(f"GatPoly wire of {wire.net}: no gate of {wire.net} in columns {missing}")
            x0, x1 = xs[wire.columns[0]] - half, xs[wire.columns[-1]] + half
            polys.append((wire.columns[0], Rect("GatPoly", x0, y - half, x1, y + half, wire.net,
                                                wire.columns[0]), None))
        return polys

    # routes of a net: its joining track, its pin track and the wires through a column

    def pin_of(self, net):
        return next((pin for pin in self.recipe.pins if pin.net == net), None)

    def join_track(self, net):
        """The Metal1 track that joins every piece of a net, if it has one."""
        if net in self.recipe.tracks:
            return self.recipe.tracks[net]
        pin = self.pin_of(net)
        if pin and not any(wire.net == net for wire in self.recipe.wires):
            return pin.track
        return None

    def reaches(self, net, column):
        """(track, lands a Via1) for each track the piece of net in this column must reach."""
        found = []
        join = self.join_track(net)
        if join is not None:
            found.append((join, False))
        for wire in self.recipe.wires:
            if wire.net == net and column in wire.columns:
                found.append((wire.track, wire.layer == "Metal2"))
        return found

    def extend(self, piece):
        """A Metal1 piece grown to every track it must reach, with Via1 landings where needed."""
        grown, landings = piece, []
        wire_half = self.rule("M1.a") // 2
        for track, landing in self.reaches(piece.net, piece.column):
            y = self.track_y(track)
            grown = grown.grown(y0=min(grown.y0, y - wire_half), y1=max(grown.y1, y + wire_half))
            if landing:
                half_x = self.rule("V1.a") // 2 + self.rule("V1.c1")
                half_y = self.rule("V1.a") // 2 + self.rule("V1.c")
                x = piece.centre
                landings.append(Rect("Metal1", x - half_x, y - half_y, x + half_x, y + half_y,
                                     piece.net, piece.column))
        return [grown] + landings

    def pad(self, x, net, y, column):
        """Poly landing, contact and Metal1 of one gate contact centred at x, with its Metal1 routes."""
        half = self.rule("Cnt.a") // 2
        poly_half = half + self.rule("Cnt.d")
        metal_x = max(half + self.rule("M1.c"), self.rule("M1.a") // 2)
        metal_y = half + self.rule("M1.c1")
        metal = Rect("Metal1", x - metal_x, y - metal_y, x + metal_x, y + metal_y, net, column)
        return [
            Rect("GatPoly", x - poly_half, y - poly_half, x + poly_half, y + poly_half, net, column),
            Rect("Cont", x - half, y - half, x + half, y + half, net, column),
        ] + self.extend(metal)

    def clear(self, candidate, obstacles):
        spacing = {"Metal1": self.rule("M1.b"), "GatPoly": self.rule("Gat.b")}
        edge = {"Metal1": self.up(self.rule("M1.b") // 2), "GatPoly": self.up(self.rule("Gat.b") // 2)}
        for shape in candidate:
            if shape.layer not in spacing:
                continue
            if shape.x0 < edge[shape.layer] or shape.x1 > self.width - edge[shape.layer]:
                return False
            for other in obstacles:
                if other.layer == shape.layer and other.net != shape.net \
                        and shape.distance(other) < spacing[shape.layer]:
                    return False
        return True

    def place_pads(self, xs, stripes, polys):
        """Each gate contact goes as near its gate as Metal1 and GatPoly spacing allow."""
        obstacles = list(stripes) + [poly for _, poly, _ in polys]
        pads = []
        reach = self.rule("Cnt.a") + self.rule("Cnt.b") + self.rule("M1.b")
        for index, poly, y in polys:
            if y is None:
                continue
            found = None
            for step in range(0, reach // self.grid + 1):
                for offset in ((0,) if step == 0 else (-step * self.grid, step * self.grid)):
                    candidate = self.pad(xs[index] + offset, poly.net, y, index)
                    # the pad must still land on its own gate
                    if candidate[0].x0 > poly.x0 or candidate[0].x1 < poly.x1:
                        continue
                    if self.clear(candidate, obstacles):
                        found = candidate
                        break
                if found:
                    break
            if found is None:
                return index, pads
            pads += found
            obstacles += found
        return None, pads

    def draw_logic(self):
        columns = self.columns()
        extra = [0] * len(columns)
        for attempt in range(len(columns) * 40):
            xs, right = self.place(extra)
            self.placed = xs
            active, stripes = self.diffusion(xs)
            stripes = self.route_stripes(stripes)
            polys = self.gates(xs)
            blocked, pads = self.place_pads(xs, stripes, polys)
            if blocked is None:
                break
            # widen both sides of a gate whose contact finds no room, then try again
            extra[blocked] += self.grid
            if blocked + 1 < len(columns):
                extra[blocked + 1] += self.grid
        else:
            self.fail("no room for the gate contacts")

        if right > self.width:
            sites = -(-right // nm(self.template.site_width))
            self.fail(f"the devices need {sites} sites, the recipe gives {self.recipe.sites}")
        # Pins must land on Metal2 tracks, so the device group may sit anywhere in the cell's slack.
        slack = self.width - right
        centre = slack // 2 // self.grid * self.grid
        shifts = sorted(range(0, slack + 1, self.grid), key=lambda shift: (abs(shift - centre), shift))
        first_error = None
        for shift in shifts:
            try:
                return self.finish(shift, active, stripes, polys, pads)
            except DrawError as error:
                first_error = first_error or error
        raise first_error

    def finish(self, shift, active, stripes, polys, pads):
        self.xs = [x + shift for x in self.placed]
        active = [shape.moved(shift) for shape in active + [poly for _, poly, _ in polys]]
        stripes = [shape.moved(shift) for shape in stripes]
        pads = [shape.moved(shift) for shape in pads]
        metal, labels = self.connect(stripes, [s for s in pads if s.layer == "Metal1"])
        metal = self.fill_area(metal)
        others = active + [s for s in pads if s.layer != "Metal1"]
        layout = Layout(self.recipe.name, self.width, self.height, self.wells() + others + metal,
                        labels + self.rail_labels(),
                        {pin.name: (pin.direction, pin.net) for pin in self.recipe.pins})
        self.check(layout)
        return layout

    def route_stripes(self, stripes):
        """Supply stripes run to their rail; other stripes join within a column and reach their tracks."""
        half_rail = nm(self.template["rail.width"]) // 2
        routed, by_net = [], {}
        for shape in stripes:
            by_net.setdefault(shape.net, []).append(shape)
        for net, rail_low, rail_high in ((GROUND, -half_rail, half_rail),
                                         (POWER, self.height - half_rail, self.height + half_rail)):
            for shape in by_net.pop(net, []):
                routed.append(shape.grown(y0=min(shape.y0, rail_low), y1=max(shape.y1, rail_high)))
        for net, shapes in sorted(by_net.items()):
            for piece in self.join_columns(shapes):
                routed += self.extend(piece)
        return routed

    def connect(self, stripes, pads):
        """Joining tracks, wires and pin bars."""
        wire_half = self.rule("M1.a") // 2
        result = list(stripes) + list(pads)
        labels, by_net = [], {}
        for shape in stripes + pads:
            if shape.net not in (POWER, GROUND):
                by_net.setdefault(shape.net, []).append(shape)

        for net, shapes in sorted(by_net.items()):
            track = self.join_track(net)
            columns = {shape.column for shape in shapes}
            if track is not None and len(columns) > 1:
                y = self.track_y(track)
                x0 = min(s.x0 for s in shapes)
                x1 = max(s.x1 for s in shapes)
                result.append(Rect("Metal1", x0, y - wire_half, x1, y + wire_half, net))
            pin = self.pin_of(net)
            if pin:
                y = self.track_y(pin.track)
                piece, grown, bar = self.pin_bar(pin, y, shapes)
                result = [grown if shape is piece else shape for shape in result] + [bar]
                labels.append((pin.name, nm(self.template.metal2_x(pin.metal2)), y))

        for wire in self.recipe.wires:
            if wire.layer != "GatPoly":
                result += self.wire(wire, by_net.get(wire.net, []))
        for pin in self.recipe.pins:
            if pin.net not in by_net:
                self.fail(f"pin {pin.name} has no metal in the cell")
        return result, labels

    def wire(self, wire, shapes):
        """A Metal1 bar, or a Metal2 jumper with a Via1 in each column, along one track."""
        y = self.track_y(wire.track)
        if wire.layer == "Metal1":
            # A Metal1 bar spans its columns whether or not each column holds metal of the net.
            half = self.rule("M1.a") // 2
            here = [s for s in shapes if s.column in wire.columns]
            x0 = min([self.xs[wire.columns[0]] - half] + [s.x0 for s in here])
            x1 = max([self.xs[wire.columns[-1]] + half] + [s.x1 for s in here])
            return [Rect("Metal1", x0, y - half, x1, y + half, wire.net)]
        pieces = []
        for column in wire.columns:
            here = [s for s in shapes if s.column == column]
            if not here:
                self.fail(f"wire of {wire.net} on track {wire.track}: the net has no metal in column {column}")
            pieces.append(min(here, key=lambda s: s.x1 - s.x0))
        via_half = self.rule("V1.a") // 2
        shapes = [Rect("Via1", p.centre - via_half, y - via_half, p.centre + via_half, y + via_half, wire.net)
                  for p in pieces]
        half_height = max(self.rule("M2.a") // 2, via_half + self.rule("M2.c"))
        x0 = min(p.centre for p in pieces) - via_half - self.rule("M2.c1")
        x1 = max(p.centre for p in pieces) + via_half + self.rule("M2.c1")
        bar = Rect("Metal2", x0, y - half_height, x1, y + half_height, wire.net)
        while bar.area < self.rule_area("M2.d"):
            bar = bar.grown(x0=bar.x0 - self.grid, x1=bar.x1 + self.grid)
        return shapes + [bar]

    def fill_area(self, shapes):
        """Grow each Metal1 island under M1.d until it meets it, in the first direction with room."""
        metal = [s for s in shapes if s.layer == "Metal1"]
        others = [s for s in shapes if s.layer != "Metal1"]
        need = self.rule_area("M1.d")
        step = self.grid
        directions = ((0, -step, 0, step), (-step, 0, step, 0), (0, 0, 0, step), (0, -step, 0, 0),
                      (-step, 0, 0, 0), (0, 0, step, 0))
        for group in islands(metal):
            if merged_area(group) >= need:
                continue
            rest = [s for s in metal if s not in group]
            for piece in sorted(group, key=lambda s: s.area):
                for dx0, dy0, dx1, dy1 in directions:
                    grown = piece
                    while merged_area([s for s in group if s is not piece] + [grown]) < need:
                        grown = grown.grown(x0=grown.x0 + dx0, y0=grown.y0 + dy0, x1=grown.x1 + dx1,
                                            y1=grown.y1 + dy1)
                        if not self.clear([grown], rest):
                            break
                    else:
                        metal = [grown if s is piece else s for s in metal]
                        break
                else:
                    continue
                break
        return metal + others

    def join_columns(self, shapes):
        joined, done = [], set()
        for index, shape in enumerate(shapes):
            if index in done:
                continue
            for other_index in range(index + 1, len(shapes)):
                other = shapes[other_index]
                if other_index not in done and (other.x0, other.x1) == (shape.x0, shape.x1):
                    shape = shape.grown(y0=min(shape.y0, other.y0), y1=max(shape.y1, other.y1))
                    done.add(other_index)
            joined.append(shape)
        return joined

    def pin_bar(self, pin, y, shapes):
        """A bar on the pin's track that holds a Via1 pad where the Metal2 track crosses it.

        It reaches the nearest piece of the net, and grows taller only where the net would
        otherwise stay under M1.d, so pins on neighbouring Metal2 tracks keep M1.b."""
        x = nm(self.template.metal2_x(pin.metal2))
        if not 0 < x < self.width:
            self.fail(f"pin {pin.name}: Metal2 track {pin.metal2} is not inside the cell")
        half_height = self.rule("V1.a") // 2 + self.rule("V1.c")
        half_length = self.rule("V1.a") // 2 + self.rule("V1.c1")
        x0, x1 = x - half_length, x + half_length
        piece = min(shapes, key=lambda s: (max(0, s.x0 - x, x - s.x1), max(0, s.y0 - y, y - s.y1)))
        # the nearest piece reaches down or up to the pin's track
        wire_half = self.rule("M1.a") // 2
        nearest = piece.grown(y0=min(piece.y0, y - wire_half), y1=max(piece.y1, y + wire_half))
        x0, x1 = min(x0, nearest.x0), max(x1, nearest.x1)
        edge = self.up(self.rule("M1.b") // 2)
        if x0 < edge or x1 > self.width - edge:
            self.fail(f"pin {pin.name}: its Via1 pad on Metal2 track {pin.metal2} comes within "
                      f"half of M1.b of the cell side")
        bar = Rect("Metal1", x0, y - half_height, x1, y + half_height, pin.net)
        while merged_area(shapes + [nearest, bar]) < self.rule_area("M1.d"):
            if bar.y1 - bar.y0 > nm(self.template["metal1.pitch"]):
                self.fail(f"pin {pin.name}: its net cannot reach M1.d within one track")
            bar = bar.grown(y0=bar.y0 - self.grid, y1=bar.y1 + self.grid)
        return piece, nearest, bar

    def rule_area(self, name):
        return int(round(self.rules[name] * NM * NM))

    def check(self, layout):
        """Shorts, spacing and broken nets, which would all be recipe errors."""
        for layer, rule in (("Metal1", "M1.b"), ("GatPoly", "Gat.b"), ("Metal2", "M2.b"), ("Via1", "V1.b")):
            shapes = [s for s in layout.on(layer) if s.net]
            for index, shape in enumerate(shapes):
                for other in shapes[index + 1:]:
                    if other.net != shape.net and shape.distance(other) < self.rule(rule):
                        kind = "short" if shape.distance(other) == 0 else f"closer than {rule}"
                        first, second = sorted((shape.net, other.net))
                        self.fail(f"{layer} of {first} and {second}: {kind} near "
                                  f"x = {shape.x0 / NM:.3f} um, y = {shape.y0 / NM:.3f} um; "
                                  f"choose another track")
        for group in islands(layout.on("Metal1")):
            if merged_area(group) < self.rule_area("M1.d"):
                self.fail(f"Metal1 of {group[0].net} near x = {group[0].x0 / NM:.3f} um is under M1.d")
        for net, count in pieces(layout).items():
            if count > 1:
                self.fail(f"net {net} is drawn in {count} separate pieces of metal; give it a track or a wire")


def touching(a, b):
    """Rectangles that share area or an edge, not only a corner."""
    return a.distance(b) == 0 and (a.x0 < b.x1 and b.x0 < a.x1 or a.y0 < b.y1 and b.y0 < a.y1)


def groups(shapes, joined):
    """Shapes gathered into groups that the relation joined links, directly or through others."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for index, shape in enumerate(shapes):
        for other_index in range(index + 1, len(shapes)):
            if joined(shape, shapes[other_index]):
                parent[root(index)] = root(other_index)
    found = {}
    for index, shape in enumerate(shapes):
        found.setdefault(root(index), []).append(shape)
    return list(found.values())


def islands(shapes):
    """Groups of touching Metal1 rectangles."""
    return groups(shapes, touching)


WIRING = {"GatPoly": {"GatPoly", "Cont"}, "Cont": {"GatPoly", "Metal1"}, "Metal1": {"Metal1", "Via1", "Cont"},
          "Metal2": {"Metal2", "Via1"}, "Via1": {"Metal1", "Metal2"}}


def pieces(layout):
    """How many separate pieces of wiring (GatPoly, Cont, Metal1, Via1, Metal2) each net has."""
    shapes = [s for s in layout.shapes if s.layer in WIRING and s.net]
    found = groups(shapes, lambda a, b: a.net == b.net and b.layer in WIRING[a.layer] and touching(a, b))
    counts = {}
    for group in found:
        counts[group[0].net] = counts.get(group[0].net, 0) + 1
    return counts


def merged_area(shapes):
    """Area of the union of rectangles, in square nanometres."""
    polygons = [gdstk.rectangle((s.x0, s.y0), (s.x1, s.y1)) for s in shapes]
    return int(round(sum(p.area() for p in gdstk.boolean(polygons, [], "or"))))


def build(recipe, template, rules):
    drawer = Drawer(recipe, template, rules)
    if recipe.kind == "fill":
        return drawer.draw_fill()
    if recipe.kind == "tap":
        return drawer.draw_tap()
    return drawer.draw_logic()


def to_gds(layout, path):
    pin_nets = {net for _, net in layout.pins.values()} | {POWER, GROUND}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(layout.name)
    for shape in layout.shapes:
        layer, datatype = LAYERS[shape.layer]
        cell.add(gdstk.rectangle((shape.x0 / NM, shape.y0 / NM), (shape.x1 / NM, shape.y1 / NM),
                                 layer=layer, datatype=datatype))
        if shape.layer == "Metal1" and shape.net in pin_nets:
            layer, datatype = LAYERS["Metal1.pin"]
            cell.add(gdstk.rectangle((shape.x0 / NM, shape.y0 / NM), (shape.x1 / NM, shape.y1 / NM),
                                     layer=layer, datatype=datatype))
    layer, texttype = LAYERS["Metal1.text"]
    for net, x, y in layout.labels:
        cell.add(gdstk.Label(net, (x / NM, y / NM), layer=layer, texttype=texttype))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def cell_names():
    return sorted(path.parent.name for path in recipes.CELLS.glob("*/layout.toml"))


def main(argv=None):
    from .views import lef, tcl

    parser = argparse.ArgumentParser(prog="python -m brickslice.draw")
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every recipe)")
    parser.add_argument("--out", type=Path, default=ROOT / "build")
    arguments = parser.parse_args(argv)

    start = time.monotonic()
    try:
        rules = rule_table.load()
        template = templates.check(templates.load(), rules)
        for name in arguments.cells or cell_names():
            recipe = recipes.load(recipes.path_of(name))
            layout = build(recipe, template, rules)
            to_gds(layout, arguments.out / "gds" / f"{name}.gds")
            lef.write(layout, template, arguments.out / "lef" / f"{name}.lef", recipe.kind)
            print(f"drew {name}: {layout.width / NM:.2f} x {layout.height / NM:.2f} um")
        lef.write_site(template, arguments.out / "lef" / "bs_site.lef")
        tcl.write_template(template, arguments.out / "template.tcl")
    except (DrawError, recipes.RecipeError, rule_table.RuleError, templates.TemplateError) as error:
        print(f"draw: {error}", file=sys.stderr)
        return 1
    print(f"draw: {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
