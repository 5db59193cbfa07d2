from collections import defaultdict
from dataclasses import dataclass, field

import gdstk

from . import rules


@dataclass
class Pin:
    terminal: str
    net: str
    box: tuple


@dataclass
class Block:
    name: str
    shapes: "Shapes"
    pins: list = field(default_factory=list)

    @property
    def box(self):
        return self.shapes.bounds()


class Shapes:
    def __init__(self):
        self.boxes = defaultdict(list)

    def add(self, layer, x0, y0, x1, y1):
        box = (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if any(value % rules.GRID for value in box):
            raise ValueError(f"box {box} on layer {layer} is off the {rules.GRID} nm grid")
        self.boxes[layer].append(box)
        return box

    def bounds(self):
        boxes = [box for layer in self.boxes.values() for box in layer]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def write(self, cell):
        for (layer, datatype), boxes in self.boxes.items():
            for x0, y0, x1, y1 in boxes:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                         layer=layer, datatype=datatype))


def positions(start, end, size, space):
    """Lower edges of as many cuts of `size` as fit between start and end, centred."""
    count = max(1, (end - start - size) // (size + space) + 1)
    span = count * size + (count - 1) * space
    first = rules.snap(start + (end - start - span) // 2)
    return [first + index * (size + space) for index in range(count)]


def cuts(shapes, layer, size, space, x0, y0, x1, y1):
    """A centred array of square cuts inside the box; returns the cuts' bounding box."""
    xs = positions(x0, x1, size, space)
    ys = positions(y0, y1, size, space)
    for x in xs:
        for y in ys:
            shapes.add(layer, x, y, x + size, y + size)
    return xs[0], ys[0], xs[-1] + size, ys[-1] + size


def licons(shapes, x0, y0, x1, y1):
    return cuts(shapes, rules.LICON, rules.RULES["licon.1"], rules.RULES["licon.2"], x0, y0, x1, y1)


def mcons(shapes, x0, y0, x1, y1):
    return cuts(shapes, rules.MCON, rules.RULES["ct.1"], rules.RULES["ct.2"], x0, y0, x1, y1)


def via1(shapes, x, y):
    half = rules.RULES["via.1a"] // 2
    shapes.add(rules.VIA1, x - half, y - half, x + half, y + half)


def via2(shapes, x, y):
    half = rules.RULES["via2.1a"] // 2
    shapes.add(rules.VIA2, x - half, y - half, x + half, y + half)


def via3(shapes, x, y):
    half = rules.RULES["via3.1"] // 2
    shapes.add(rules.VIA3, x - half, y - half, x + half, y + half)


def strap_span(left, right, stubs):
    """Strap ends wide enough for `stubs` stubs side by side, centred on left to right."""
    need = (stubs - 1) * rules.STUB_PITCH + 2 * rules.VIA1_LANDING
    if right - left >= need:
        return left, right
    extra = rules.snap((need - (right - left)) // 2 + rules.GRID)
    return left - extra, right + extra
