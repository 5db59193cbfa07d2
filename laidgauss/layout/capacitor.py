from dataclasses import dataclass

from . import rules
from .shapes import cuts, via3

R = rules.RULES
PLATE = R["capm.3"]
CUT = R["via3.1"]
STRAP = rules.CAP_STRAP_WIDTH
HALF = STRAP // 2
TAB_HALF = CUT // 2 + R["via3.5"]
VIA_DEPTH = rules.CAP_CLEARANCE - rules.CAP_VIA_GAP - CUT // 2


@dataclass
class Side:
    """The channel's edge on a row's side. facing is 1 where the channel lies above the row and -1 below it."""
    edge: int
    facing: int

    def y(self, depth):
        return self.edge - self.facing * depth


@dataclass
class Unit:
    name: str
    finger: int
    device: object
    nets: dict
    left: int
    top_strap: int = 0
    bottom_strap: int = 0

    @property
    def width(self):
        return rules.nm(self.device.w)

    @property
    def length(self):
        return rules.nm(self.device.l)

    @property
    def right(self):
        return self.left + self.width


def footprint(device):
    return rules.nm(device.w) + 2 * PLATE


def depth(device):
    """How far a unit reaches into its row from the channel's edge, bottom plate included."""
    return rules.CAP_CLEARANCE + rules.nm(device.l) + PLATE


def allocate(unit, side, tracks, taken):
    """Strap places for a unit, clear of the straps in taken, or None where the two don't fit side by side."""
    top_span, bottom_span = _spans(unit, side, tracks)
    top = _clear(unit.left + HALF, 1, top_span, taken)
    bottom = _clear(unit.right + PLATE - TAB_HALF, -1, bottom_span, taken)
    if bottom - top < rules.CAP_STRAP_PITCH:
        return None
    unit.top_strap, unit.bottom_strap = top, bottom
    return [(top, *top_span), (bottom, *bottom_span)]


def draw(shapes, unit, side, tracks):
    def add(layer, x0, depth0, x1, depth1):
        shapes.add(layer, x0, side.y(depth0), x1, side.y(depth1))

    near = rules.CAP_CLEARANCE
    far = near + unit.length
    left, right = unit.left, unit.right

    # bottom plate, capm and top plate
    add(rules.MET3, left - PLATE, near - PLATE, right + PLATE, far + PLATE)
    add(rules.CAPM, left, near, right, far)
    add(rules.MET4, left, near, right, far)
    inset = R["capm.4"]
    low, high = sorted((side.y(near + inset), side.y(far - inset)))
    cuts(shapes, rules.VIA3, CUT, R["via3.2"], left + inset, low, right - inset, high)

    # the bottom plate's via3 on a tab toward the channel, off the capm
    x = unit.bottom_strap
    add(rules.MET3, x - TAB_HALF, near - rules.CAP_TAB, x + TAB_HALF, near)
    via3(shapes, x, side.y(VIA_DEPTH))

    # straps across the channel's edge to a via3 on each plate's track
    spans = _spans(unit, side, tracks)
    for x, net, (y0, y1) in zip((unit.top_strap, unit.bottom_strap), (unit.nets["c0"], unit.nets["c1"]), spans):
        shapes.add(rules.MET4, x - HALF, y0, x + HALF, y1)
        via3(shapes, x, tracks[net])


def _spans(unit, side, tracks):
    # the top strap runs a strap width into the top plate
    ends = ((unit.nets["c0"], rules.CAP_CLEARANCE + STRAP), (unit.nets["c1"], VIA_DEPTH + HALF))
    return [tuple(sorted((tracks[net] + side.facing * HALF, side.y(end)))) for net, end in ends]


def _clear(x, step, span, taken):
    spacing = R["met4.2"]
    moved = True
    while moved:
        moved = False
        for other, low, high in taken:
            if low < span[1] + spacing and span[0] < high + spacing and abs(x - other) < rules.CAP_STRAP_PITCH:
                x = other + step * rules.CAP_STRAP_PITCH
                moved = True
    return x
