import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .design import DesignError

TRANSISTOR = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def _size(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


class Renderer:
    def __init__(self, design):
        self.design = design
        self.used = {}

    def _device(self, name, polarities):
        device = self.design.devices.get(name)
        if device is None:
            raise DesignError(f"the template uses device {name}, which the design file does not size")
        if name in self.used:
            raise DesignError(f"the template draws device {name} twice")
        if device.polarity not in polarities:
            raise DesignError(f"device {name} is a {device.kind}, which the template uses as the wrong kind")
        self.used[name] = device
        return device

    def mos(self, name, d, g, s, b):
        device = self._device(name, "np")
        lines = []
        for finger in range(device.fingers):
            nodes = [s] + [f"{name}_{finger}_{k}" for k in range(1, device.series)] + [d]
            for k in range(device.series):
                lines.append(f"X{name}_{finger}_{k} {nodes[k + 1]} {g} {nodes[k]} {b} {device.model} "
                             f"w={_size(device.w)} l={_size(device.l)}")
        return "\n".join(lines)

    def res(self, name, r0, r1, b):
        device = self._device(name, "r")
        lines = []
        for finger in range(device.fingers):
            nodes = [r0] + [f"{name}_{finger}_{k}" for k in range(1, device.series)] + [r1]
            for k in range(device.series):
                lines.append(f"X{name}_{finger}_{k} {nodes[k]} {nodes[k + 1]} {b} {device.model} l={_size(device.l)}")
        return "\n".join(lines)

    # c0 is the top plate, capm under met4, and c1 the met3 bottom plate, in the order that Magic extracts
    def cap(self, name, c0, c1):
        device = self._device(name, "c")
        return "\n".join(f"X{name}_{finger}_0 {c0} {c1} {device.model} w={_size(device.w)} l={_size(device.l)}"
                         for finger in range(device.fingers))


def render(design, template):
    template = Path(template)
    if not template.is_file():
        raise DesignError(f"template {template} does not exist")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     trim_blocks=True, lstrip_blocks=True)
    renderer = Renderer(design)
    try:
        text = environment.from_string(template.read_text()).render(
            cell=design.name, ports=" ".join(design.ports), mos=renderer.mos, res=renderer.res,
            cap=renderer.cap)
    except jinja2.TemplateError as error:
        raise DesignError(f"{template}: {error}") from None
    unused = sorted(set(design.devices) - set(renderer.used))
    if unused:
        raise DesignError(f"{template} does not draw the design's devices {', '.join(unused)}")
    return text


def parse(text):
    """The subcircuits of a flat SPICE netlist, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DesignError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise DesignError(f"subcircuit {words[1]} opens inside {current.name}")
            current = Subcircuit(words[1], [word for word in words[2:] if "=" not in word])
        elif head == ".ends":
            if current is None:
                raise DesignError(".ends without .subckt")
            cells[current.name] = current
            current = None
        elif head.startswith("x"):
            if current is None:
                raise DesignError(f"instance {words[0]} lies outside a subcircuit")
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise DesignError(f"instance {words[0]} has no model")
            current.instances.append(Instance(words[0], plain[:-1], plain[-1], params))
        elif head.startswith("."):
            continue
        else:
            raise DesignError(f"netlist line not understood: {line}")
    if current is not None:
        raise DesignError(f"subcircuit {current.name} is not closed")
    return cells


def strip_inert(text):
    """The netlist without the transistors whose four terminals share one net, such as the dummies at the ends of
    each array, and how many it dropped; continuation lines come out joined."""
    lines, dropped, cells = [], 0, 0
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise DesignError("netlist begins with a continuation line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    kept = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cells += 1
        plain = [word for word in words[1:] if "=" not in word]
        if words and words[0][0] in "xX" and plain and TRANSISTOR.match(plain[-1]):
            if len(plain) != 5:
                raise DesignError(f"transistor {words[0]} has {len(plain) - 1} terminals, not 4: {line}")
            if len({net.lower() for net in plain[:4]}) == 1:
                dropped += 1
                continue
        kept.append(line)
    if not cells:
        raise DesignError("netlist holds no subcircuit")
    return "\n".join(kept) + "\n", dropped


@dataclass
class Terminals:
    device: object
    nets: dict


def terminals(design, cell):
    """Each design device with the nets at the ends of its chains, read from the rendered netlist."""
    pattern = re.compile(r"^X(?P<name>.+)_(?P<finger>\d+)_(?P<segment>\d+)$")
    found = {}
    for instance in cell.instances:
        match = pattern.match(instance.name)
        if not match or match["name"] not in design.devices:
            raise DesignError(f"instance {instance.name} belongs to no device of the design")
        found.setdefault(match["name"], {})[(int(match["finger"]), int(match["segment"]))] = instance
    result = {}
    for name, device in design.devices.items():
        parts = found.get(name)
        expected = {(f, k) for f in range(device.fingers) for k in range(device.series)}
        if not parts or set(parts) != expected:
            raise DesignError(f"device {name}: the netlist holds {len(parts or {})} of its {len(expected)} segments")
        first, last = parts[(0, 0)], parts[(0, device.series - 1)]
        if device.polarity == "r":
            nets = {"r0": first.nets[0], "r1": last.nets[1], "b": first.nets[2]}
        elif device.polarity == "c":
            nets = {"c0": first.nets[0], "c1": first.nets[1]}
        else:
            nets = {"d": last.nets[0], "g": first.nets[1], "s": first.nets[2], "b": first.nets[3]}
        result[name] = Terminals(device, nets)
    return result
