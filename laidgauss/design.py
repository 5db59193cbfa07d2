import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path


class DesignError(Exception):
    pass


KITS = {"sky130A"}

# the specification's devices and the passives, with their ranges in um; pfet_01v8_lvt starts at the
# specification's 0.35 um, not at the model's 0.15 um, and both lvt devices end where the kit's last bin ends, 20 um
# the mim capacitor's model has no bins, so its range is the kit's device generator's (magic/sky130A.tcl)
KINDS = {
    "nfet_03v3_nvt": {"polarity": "n", "l": (0.5, 0.9), "w": (0.42, 100.0), "model": "sky130_fd_pr__nfet_03v3_nvt"},
    "nfet_01v8_lvt": {"polarity": "n", "l": (0.15, 20.0), "w": (0.42, 100.0), "model": "sky130_fd_pr__nfet_01v8_lvt"},
    "pfet_01v8_lvt": {"polarity": "p", "l": (0.35, 20.0), "w": (0.42, 100.0), "model": "sky130_fd_pr__pfet_01v8_lvt"},
    "res_xhigh_po_0p35": {"polarity": "r", "l": (0.5, 1000.0), "w": (0.35, 0.35), "model": "sky130_fd_pr__res_xhigh_po_0p35"},
    "cap_mim_m3_1": {"polarity": "c", "l": (2.0, 30.0), "w": (2.0, 30.0), "model": "sky130_fd_pr__cap_mim_m3_1"},
}

MOS_KINDS = [kind for kind, entry in KINDS.items() if entry["polarity"] in "np"]



@dataclass
class Device:
    name: str
    kind: str
    w: float
    l: float
    fingers: int = 1
    series: int = 1

    @property
    def model(self):
        return KINDS[self.kind]["model"]

    @property
    def polarity(self):
        return KINDS[self.kind]["polarity"]


@dataclass
class Design:
    name: str
    kit: str
    ports: list
    devices: dict
    layout: dict = field(default_factory=dict)
    path: Path | None = None


def _number(table, key, where, integer=False):
    if key not in table:
        raise DesignError(f"{where}: {key} is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: {key} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise DesignError(f"{where}: {key} = {value!r} must be positive")
    if integer and (not isinstance(value, int)):
        raise DesignError(f"{where}: {key} = {value!r} must be a whole number")
    return value


def check_kit(kit):
    if kit not in KITS:
        raise DesignError(f"kit {kit!r} is not supported; this tool draws for {', '.join(sorted(KITS))}")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit's models and rules can't be found")
    if not Path(root, kit).is_dir():
        raise DesignError(f"kit {kit!r} is not installed under PDK_ROOT ({root})")


def parse(text, path=None):
    where = str(path or "design")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{where}: not readable TOML ({error})") from None
    cell = table.get("cell")
    if not isinstance(cell, dict) or "name" not in cell:
        raise DesignError(f"{where}: the [cell] table with its name is missing")
    kit = cell.get("kit")
    if kit is None:
        raise DesignError(f"{where}: [cell] names no kit")
    check_kit(kit)
    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports or not all(isinstance(port, str) for port in ports):
        raise DesignError(f"{where}: [cell] ports must be a list of names")
    entries = table.get("devices")
    if not isinstance(entries, dict) or not entries:
        raise DesignError(f"{where}: no [devices] are given")
    devices = {}
    for name, entry in entries.items():
        here = f"{where}: device {name}"
        if not isinstance(entry, dict):
            raise DesignError(f"{here} is not a table")
        unknown = set(entry) - {"kind", "w", "l", "fingers", "series"}
        if unknown:
            raise DesignError(f"{here}: unknown keys {sorted(unknown)}")
        kind = entry.get("kind")
        if isinstance(kind, str) and kind not in KINDS and re.match(r"[np]fet_", kind):
            raise DesignError(f"{here}: {kind} is not one of the specification's transistors, which are "
                              f"{', '.join(MOS_KINDS)}")
        if kind not in KINDS:
            raise DesignError(f"{here}: kind {kind!r} is none of {sorted(KINDS)}")
        if KINDS[kind]["polarity"] == "c" and "series" in entry:
            raise DesignError(f"{here}: a capacitor takes no series; fingers gives its units in parallel")
        device = Device(name, kind, _number(entry, "w", here), _number(entry, "l", here),
                        _number(entry, "fingers", here, True) if "fingers" in entry else 1,
                        _number(entry, "series", here, True) if "series" in entry else 1)
        for key in ("w", "l"):
            low, high = KINDS[kind][key]
            value = getattr(device, key)
            if not low - 1e-9 <= value <= high + 1e-9:
                source = "the specification's" if (kind, key) == ("pfet_01v8_lvt", "l") and value < low else "the model's"
                raise DesignError(f"{here}: {key} = {value} um is outside {source} range {low} to {high} um")
            if abs(value * 200 - round(value * 200)) > 1e-6:
                raise DesignError(f"{here}: {key} = {value} um is off the 5 nm grid")
        devices[name] = device
    return Design(cell["name"], kit, ports, devices, table.get("layout", {}), path)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    return parse(path.read_text(), path)
