import numbers
from dataclasses import dataclass, field

import gdstk

from .. import netlist
from ..design import DesignError
from . import capacitor, mos, resistor, ring, rules
from .shapes import Shapes, via1, via2

LAYOUT_KEYS = {"rows", "caps", "ground", "spacing", "tracks"}
STUB_TRIES = 2000


@dataclass
class Placed:
    block: object
    x: int = 0
    y: int = 0
    mirrored: bool = False
    stubs: list = field(default_factory=list)

    def strap_y(self, pin):
        middle = (pin.box[1] + pin.box[3]) // 2
        return self.y - middle if self.mirrored else self.y + middle


def cell_name(design, device):
    return f"{design.name}_{device}"


def draw(design, subcircuit):
    terminals = netlist.terminals(design, subcircuit)
    rows = _rows(design)
    caps = _caps(design, rows)
    ground = design.layout.get("ground", "vss")
    if not isinstance(ground, str):
        raise DesignError(f"{design.name}: [layout] ground must be a net name")
    spacing = _spacing(design)

    # blocks and their x places, row 1 clear of row 0's stubs
    taken = []
    placed_rows = []
    for index, row in enumerate(rows):
        cursor = rules.TAP_WIDTH + spacing
        placed_row = []
        for name in row:
            block = _block(name, terminals[name], ground)
            box = block.box
            for _ in range(STUB_TRIES):
                x = cursor - box[0]
                stubs = _allocate(block, x, taken)
                if stubs is not None:
                    break
                cursor += rules.STUB_PITCH
            else:
                raise DesignError(f"{design.name}: no room for the stubs of {name}")
            taken += [spot for _, spot in stubs]
            placed_row.append(Placed(block, x, 0, index == 1, stubs))
            cursor = x + box[2] + spacing
        placed_rows.append(placed_row)
    units = _units(design, terminals, caps, placed_rows, spacing)

    # row 0 on the bottom ring, the channel, row 1 under the top ring, each row deep enough for its capacitors
    for placed in placed_rows[0]:
        placed.y = rules.TAP_WIDTH + spacing - placed.block.box[1]
    nets = _nets(design, subcircuit.ports, placed_rows, units, ground)
    channel = max(max(placed.y + placed.block.box[3] for placed in placed_rows[0]) + spacing,
                  rules.TAP_WIDTH + _depth(units[0]))
    half = rules.TRACK_WIDTH // 2
    tracks = {net: channel + half + index * rules.TRACK_PITCH for index, net in enumerate(nets)}
    top_edge = channel + len(nets) * rules.TRACK_PITCH - rules.RULES["met3.2"]
    sides = [capacitor.Side(channel, 1), capacitor.Side(top_edge, -1)]
    if len(placed_rows) > 1:
        height = max(max(placed.block.box[3] - placed.block.box[1] for placed in placed_rows[1]),
                     _depth(units[1]) - 2 * spacing)
        top_edge += spacing + height
        for placed in placed_rows[1]:
            placed.y = top_edge + placed.block.box[1]
    placed_all = [placed for row in placed_rows for placed in row]
    right = max([placed.x + placed.block.box[2] for placed in placed_all]
                + [unit.right + capacitor.PLATE for row in units for unit in row]) + spacing + rules.TAP_WIDTH
    top = top_edge + spacing + rules.TAP_WIDTH

    shapes = Shapes()
    ring.draw(shapes, 0, 0, right, top)

    # stubs from the straps to the tracks
    reach = {net: [] for net in nets}
    via1_end = rules.RULES["via.1a"] // 2 + rules.RULES["met2.5"]
    via2_end = rules.RULES["via2.1a"] // 2 + rules.RULES["via2.4a"]
    via2_track = rules.RULES["via2.1a"] // 2 + rules.RULES["met3.4"]
    stub_half = rules.STUB_WIDTH // 2
    for placed in placed_all:
        for pin, spot in placed.stubs:
            strap = placed.strap_y(pin)
            track = tracks[pin.net]
            via1(shapes, spot, strap)
            via2(shapes, spot, track)
            if placed.mirrored:
                shapes.add(rules.MET2, spot - stub_half, track - via2_end, spot + stub_half, strap + via1_end)
            else:
                shapes.add(rules.MET2, spot - stub_half, strap - via1_end, spot + stub_half, track + via2_end)
            reach[pin.net].append((spot - via2_track, spot + via2_track))

    # capacitors over the rows, their straps clear of each other in the channel
    strapped = []
    via3_track = rules.RULES["via3.1"] // 2 + rules.RULES["via3.5"]
    for side, row in zip(sides, units):
        for unit in row:
            straps = capacitor.allocate(unit, side, tracks, strapped)
            if straps is None:
                raise DesignError(f"{design.name}: no room for the straps of {unit.name}, unit {unit.finger}")
            strapped += straps
            capacitor.draw(shapes, unit, side, tracks)
            for net, x in ((unit.nets["c0"], unit.top_strap), (unit.nets["c1"], unit.bottom_strap)):
                reach[net].append((x - via3_track, x + via3_track))

    # the ground track lands on both sides of the ring
    for spot in (rules.TAP_WIDTH // 2, right - rules.TAP_WIDTH // 2):
        track = tracks[ground]
        via1(shapes, spot, track)
        via2(shapes, spot, track)
        shapes.add(rules.MET2, spot - stub_half, track - via2_end, spot + stub_half, track + via2_end)
        reach[ground].append((spot - via2_track, spot + via2_track))

    # tracks and port labels
    library = gdstk.Library(design.name, unit=1e-6, precision=1e-9)
    top_cell = gdstk.Cell(design.name)
    for net in nets:
        x0, x1 = min(low for low, _ in reach[net]), max(high for _, high in reach[net])
        if x1 - x0 < rules.TRACK_MINIMUM:
            x1 = x0 + rules.TRACK_MINIMUM
        track = tracks[net]
        shapes.add(rules.MET3, x0, track - half, x1, track + half)
        if net in subcircuit.ports:
            pin_end = x0 + rules.TRACK_MINIMUM
            shapes.add(rules.MET3_PIN, x0, track - half, pin_end, track + half)
            top_cell.add(gdstk.Label(net, (rules.snap((x0 + pin_end) // 2) / 1000, track / 1000),
                                     layer=rules.MET3_LABEL[0], texttype=rules.MET3_LABEL[1]))

    # device cells under the top cell
    for placed in placed_all:
        cell = gdstk.Cell(cell_name(design, placed.block.name))
        placed.block.shapes.write(cell)
        library.add(cell)
        top_cell.add(gdstk.Reference(cell, (placed.x / 1000, placed.y / 1000), x_reflection=placed.mirrored))
    shapes.write(top_cell)
    library.add(top_cell)
    return library


def _rows(design):
    unknown = sorted(set(design.layout) - LAYOUT_KEYS)
    if unknown:
        raise DesignError(f"{design.name}: [layout] has unknown keys {unknown}")
    rows = design.layout.get("rows")
    if (not isinstance(rows, list) or not 1 <= len(rows) <= 2
            or not all(isinstance(row, list) and row and all(isinstance(name, str) for name in row) for row in rows)):
        raise DesignError(f"{design.name}: [layout] rows must be one or two lists of device names")
    names = [name for row in rows for name in row]
    unknown = sorted(set(names) - set(design.devices))
    if unknown:
        raise DesignError(f"{design.name}: [layout] rows name devices the design does not size: {', '.join(unknown)}")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DesignError(f"{design.name}: [layout] rows place {', '.join(twice)} more than once")
    capacitors = sorted(name for name in names if design.devices[name].polarity == "c")
    if capacitors:
        raise DesignError(f"{design.name}: [layout] rows place the capacitors {', '.join(capacitors)}, "
                          f"which [layout] caps draws over the rows")
    missing = [name for name, device in design.devices.items() if device.polarity != "c" and name not in names]
    if missing:
        raise DesignError(f"{design.name}: [layout] rows leave out {', '.join(missing)}")
    return rows


def _caps(design, rows):
    caps = design.layout.get("caps", [[]])
    if (not isinstance(caps, list) or not 1 <= len(caps) <= 2
            or not all(isinstance(row, list) and all(isinstance(name, str) for name in row) for row in caps)):
        raise DesignError(f"{design.name}: [layout] caps must be one or two lists of capacitor names, row 0 first")
    if len(caps) > len(rows):
        raise DesignError(f"{design.name}: [layout] caps has a list for row 1, but rows has only row 0")
    names = [name for row in caps for name in row]
    wrong = sorted({name for name in names if name not in design.devices or design.devices[name].polarity != "c"})
    if wrong:
        raise DesignError(f"{design.name}: [layout] caps name {', '.join(wrong)}, "
                          f"which are not capacitors of the design")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise DesignError(f"{design.name}: [layout] caps draw {', '.join(twice)} more than once")
    missing = [name for name, device in design.devices.items() if device.polarity == "c" and name not in names]
    if missing:
        raise DesignError(f"{design.name}: [layout] caps leave out {', '.join(missing)}")
    return caps + [[] for _ in range(len(rows) - len(caps))]


def _units(design, terminals, caps, placed_rows, spacing):
    """The capacitors' units of each row, left to right in a bay beside both rows."""
    # capm may not straddle diffusion, poly, li, met1 or a well (capm.10), which neither sign-off deck checks,
    # so the units sit beside the devices rather than over them
    start = max(placed.x + placed.block.box[2] for row in placed_rows for placed in row) + spacing
    units = []
    for names in caps:
        cursor, row = start, []
        for name in names:
            terminal = terminals[name]
            for finger in range(terminal.device.fingers):
                row.append(capacitor.Unit(name, finger, terminal.device, terminal.nets, cursor + capacitor.PLATE))
                cursor += capacitor.footprint(terminal.device) + rules.CAP_SPACING
        units.append(row)
    return units


def _depth(units):
    return max((capacitor.depth(unit.device) for unit in units), default=0)


def _spacing(design):
    least = rules.BLOCK_SPACING / 1000
    value = design.layout.get("spacing", rules.DEFAULT_SPACING / 1000)
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or value < least:
        raise DesignError(f"{design.name}: [layout] spacing = {value!r} must be a number of at least {least} um")
    return rules.nm(value)


def _block(name, terminal, ground):
    if terminal.device.polarity == "r":
        return resistor.draw(name, terminal.device, terminal.nets, ground)
    return mos.draw(name, terminal.device, terminal.nets, ground)


def _allocate(block, x, taken):
    """Stub places for each pin of a block at x, clear of the stubs already taken."""
    stubs, used = [], list(taken)
    for pin in block.pins:
        spot = x + pin.box[0] + rules.VIA1_LANDING
        moved = True
        while moved:
            moved = False
            for other in used:
                if abs(spot - other) < rules.STUB_PITCH:
                    spot = other + rules.STUB_PITCH
                    moved = True
        if spot > x + pin.box[2] - rules.VIA1_LANDING:
            return None
        stubs.append((pin, spot))
        used.append(spot)
    return stubs


def _nets(design, ports, placed_rows, units, ground):
    found = {ground} | {pin.net for row in placed_rows for placed in row for pin in placed.block.pins}
    found |= {net for row in units for unit in row for net in unit.nets.values()}
    missing = [port for port in ports if port not in found]
    if missing:
        raise DesignError(f"{design.name}: ports {', '.join(missing)} reach no device")
    return track_order(design, ports, found)


def track_order(design, ports, found):
    """The nets of the channel's tracks, bottom up."""
    # listed nets take the tracks next to the ports in their order, so that the design can keep two nets that must not
    # couple apart; the rest follow by name
    listed = design.layout.get("tracks", [])
    if not isinstance(listed, list) or not all(isinstance(net, str) for net in listed):
        raise DesignError(f"{design.name}: [layout] tracks must be a list of net names")
    wrong = sorted({net for net in listed if net not in found or net in ports})
    if wrong:
        raise DesignError(f"{design.name}: [layout] tracks name {', '.join(wrong)}, which are not inner nets of the cell")
    twice = sorted({net for net in listed if listed.count(net) > 1})
    if twice:
        raise DesignError(f"{design.name}: [layout] tracks name {', '.join(twice)} more than once")
    return list(ports) + listed + sorted(found - set(ports) - set(listed))
