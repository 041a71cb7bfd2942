"""Rectangles in nanometres, cell layouts and their instances."""

import math
from dataclasses import dataclass, field

import gdstk

NM = 1000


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


@dataclass(frozen=True)
class Instance:
    """A placed copy of another layout. A flipped copy is upside down in the same box, as in a flipped row."""
    name: str
    layout: "Layout"
    x: int
    y: int
    flipped: bool = False


@dataclass
class Layout:
    name: str
    width: int
    height: int
    shapes: list
    labels: list        # (text, x, y)
    pins: dict          # port name -> (direction, net)
    instances: list = field(default_factory=list)

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]


def touching(first, second):
    """Rectangles that share area or an edge, not only a corner."""
    return first.distance(second) == 0 and (first.x0 < second.x1 and second.x0 < first.x1
                                            or first.y0 < second.y1 and second.y0 < first.y1)


def groups(shapes, joined):
    """Shapes gathered into groups that the relation joined links, directly or through others."""
    parent = list(range(len(shapes)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # join every related pair
    for index, shape in enumerate(shapes):
        for other_index in range(index + 1, len(shapes)):
            if joined(shape, shapes[other_index]):
                parent[root(index)] = root(other_index)

    # one group a root
    found = {}
    for index, shape in enumerate(shapes):
        found.setdefault(root(index), []).append(shape)
    return list(found.values())


def islands(shapes):
    """Groups of touching rectangles of one layer."""
    return groups(shapes, touching)


def merged_area(shapes):
    """Area of the union of rectangles, in square nanometres."""
    polygons = [gdstk.rectangle((shape.x0, shape.y0), (shape.x1, shape.y1)) for shape in shapes]
    return int(round(sum(polygon.area() for polygon in gdstk.boolean(polygons, [], "or"))))
