import argparse
import itertools
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

TERMINALS = {"drain": 0, "gate": 1, "source": 2, "body": 3}
SIDES = ("receiving", "sending")
KIND = re.compile(r"[np]fet_\w+")
MOS = re.compile(r"^sky130_fd_pr__([np]fet_\w+)$")
POINTS = (-3, 0, 3)
SUPPLY_MARGIN = 0.2
MOST_WIRES = 4
NEGLIGIBLE = 0.1
NEAR_ONE = 0.1
# the runs write nine digits, and a condition number above 1e8 leaves an inverse less than one of them
SINGULAR = 1e8


class LoopError(Exception):
    pass


@dataclass
class Device:
    kind: str
    moves: str
    on: dict = field(default_factory=dict)
    off: dict = field(default_factory=dict)

    def matches(self, model, nodes, net):
        return (model == self.kind and nodes[TERMINALS[self.moves]] == net
                and all(nodes[TERMINALS[terminal]] == other for terminal, other in self.on.items())
                and all(nodes[TERMINALS[terminal]] != other for terminal, other in self.off.items()))

    def describe(self, net):
        terms = [f"its {self.moves} on {net}"]
        terms += [f"its {terminal} on {other}" for terminal, other in self.on.items()]
        terms += [f"its {terminal} not on {other}" for terminal, other in self.off.items()]
        return f"{self.kind} with {' and '.join(terms)}"


@dataclass
class Wire:
    net: str
    side: str
    devices: list


@dataclass
class Loop:
    name: str
    wires: list
    holds: str = ""

    def tags(self):
        """The names of the wires' sources and nets: the loop's own name for one wire, numbered for more."""
        if len(self.wires) == 1:
            return [self.name]
        return [f"{self.name}_{number}" for number in range(1, len(self.wires) + 1)]


@dataclass
class Margins:
    phase_deg: float
    gain_db: float
    unity_hz: float


@dataclass
class Reading:
    """The margins of each eigen-locus of one loop at one point, the largest at the lowest frequency first, and the
    clockwise encirclements of the origin by det(I + L)."""
    loci: list
    encirclements: int

    @property
    def phase_deg(self):
        return min(locus.phase_deg for locus in self.loci)

    @property
    def gain_db(self):
        return min(locus.gain_db for locus in self.loci)

    @property
    def unity_hz(self):
        return self.loci[0].unity_hz


def _net(value):
    return isinstance(value, str) and re.fullmatch(r"\w+", value)


def _device(entry, where):
    if not isinstance(entry, dict):
        raise LoopError(f"{where}: a device must be a table of kind, moves and the nets of its other terminals")
    unknown = set(entry) - {"kind", "moves", *TERMINALS}
    if unknown:
        raise LoopError(f"{where}: unknown device keys {sorted(unknown)}")
    kind, moves = entry.get("kind"), entry.get("moves")
    if not isinstance(kind, str) or not KIND.fullmatch(kind):
        raise LoopError(f"{where}: device kind {kind!r} is not a kit transistor such as nfet_01v8_lvt")
    if moves not in TERMINALS:
        raise LoopError(f"{where}: moves {moves!r} is none of {', '.join(TERMINALS)}")
    if moves in entry:
        raise LoopError(f"{where}: the moved {moves} lies on the wire's net and can't be given a net of its own")
    device = Device(kind, moves)
    for terminal in TERMINALS:
        if terminal not in entry:
            continue
        value = entry[terminal]
        if _net(value):
            device.on[terminal] = value
        elif isinstance(value, dict) and set(value) == {"not"} and _net(value["not"]):
            device.off[terminal] = value["not"]
        else:
            raise LoopError(f"{where}: {terminal} = {value!r} is neither a net nor {{ not = \"net\" }}")
    return device


def _wire(entry, where):
    if not isinstance(entry, dict):
        raise LoopError(f"{where}: a wire must be a table of net, side and devices")
    unknown = set(entry) - {"net", "side", "devices"}
    if unknown:
        raise LoopError(f"{where}: unknown wire keys {sorted(unknown)}")
    net, side, devices = entry.get("net"), entry.get("side"), entry.get("devices")
    if not _net(net):
        raise LoopError(f"{where}: a wire needs the net it is cut at")
    where = f"{where}, wire {net}"
    if side not in SIDES:
        raise LoopError(f"{where}: side {side!r} is neither receiving nor sending")
    if not isinstance(devices, list) or not devices:
        raise LoopError(f"{where}: no devices are given to move")
    return Wire(net, side, [_device(device, where) for device in devices])


def read_loops(path):
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"loop table {path} does not exist")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LoopError(f"{path}: not readable TOML ({error})") from None
    entries = table.get("loop")
    if not isinstance(entries, list) or not entries:
        raise LoopError(f"{path}: no [[loop]] is given")
    loops = []
    for entry in entries:
        unknown = set(entry) - {"name", "holds", "wire"}
        if unknown:
            raise LoopError(f"{path}: unknown keys {sorted(unknown)}")
        name, wires = entry.get("name"), entry.get("wire")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z]\w*", name):
            raise LoopError(f"{path}: loop name {name!r} must be a lower-case word")
        if name in [loop.name for loop in loops]:
            raise LoopError(f"{path}: loop {name} is given twice")
        count = len(wires) if isinstance(wires, list) else 0
        if not 1 <= count <= MOST_WIRES:
            raise LoopError(f"{path}: loop {name} needs from 1 to {MOST_WIRES} [[loop.wire]], not {count}")
        loops.append(Loop(name, [_wire(wire, f"{path}: loop {name}") for wire in wires], entry.get("holds", "")))
    tags = [tag for loop in loops for tag in loop.tags()]
    twice = sorted({tag for tag in tags if tags.count(tag) > 1})
    if twice:
        raise LoopError(f"{path}: the wire name {twice[0]} belongs to two loops; rename one of them")
    return loops


def _joined(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def cut(text, cell, loops):
    """The netlist with each wire of each loop cut, fed by a 0 V source Vloop_WIRE and a current source Iloop_WIRE,
    whose moved terminals lie on the new net loop_WIRE."""
    lines = _joined(text)
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)\.subckt\s+{re.escape(cell)}(\s|$)", line)]
    if len(starts) != 1:
        raise LoopError(f"the netlist holds {len(starts)} definitions of subcircuit {cell}")
    end = next((index for index in range(starts[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise LoopError(f"subcircuit {cell} is not closed")
    wires = [(loop, tag, wire) for loop in loops for tag, wire in zip(loop.tags(), loop.wires)]
    nets = set()
    found = {(tag, number): 0 for _, tag, wire in wires for number in range(len(wire.devices))}
    for index in range(starts[0] + 1, end):
        words = lines[index].split()
        if not words or words[0][0] in "*.":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        nets.update(plain[:-1] if words[0][0].lower() == "x" else plain[:2])
        model = MOS.match(plain[-1]) if words[0][0].lower() == "x" and len(plain) == 5 else None
        if not model:
            continue
        nodes, claimed = plain[:4], {}
        for loop, tag, wire in wires:
            for number, device in enumerate(wire.devices):
                if not device.matches(model[1], nodes, wire.net):
                    continue
                found[tag, number] += 1
                earlier = claimed.setdefault(device.moves, tag)
                if earlier != tag:
                    raise LoopError(f"the {device.moves} of {words[0]} is moved by both wire {earlier} and wire {tag}")
                plain[TERMINALS[device.moves]] = f"loop_{tag}"
        lines[index] = " ".join([words[0], *plain, *[word for word in words[1:] if "=" in word]])

    for loop, tag, wire in wires:
        place = f"loop {loop.name}" + (f" at {wire.net}" if len(loop.wires) > 1 else "")
        if wire.net not in nets:
            pieces = sorted(net for net in nets if net.startswith(f"{wire.net}__"))
            split = f"; it is split into {', '.join(pieces[:3])} by wire resistance" if pieces else ""
            raise LoopError(f"{place}: subcircuit {cell} has no net {wire.net}{split}")
        for number, device in enumerate(wire.devices):
            if not found[tag, number]:
                raise LoopError(f"{place}: subcircuit {cell} has no {device.describe(wire.net)}")

    # the series source runs from the sending side to the receiving side, and the current goes into the sending side
    sources = []
    for _, tag, wire in wires:
        sending, receiving = (wire.net, f"loop_{tag}") if wire.side == "receiving" else (f"loop_{tag}", wire.net)
        sources += [f"Vloop_{tag} {sending} {receiving} dc 0 ac 0", f"Iloop_{tag} 0 {sending} dc 0 ac 0"]
    return "\n".join(lines[:end] + sources + lines[end:]) + "\n"


def sensed_net(tag, wire):
    """The net beyond the cut, on its receiving side."""
    return f"loop_{tag}" if wire.side == "receiving" else wire.net


def return_ratio(sensed, through):
    """Tian's return ratio from the voltage beyond the cut with 1 V in series, and the current through the cut with 1 A shunt."""
    # (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -(sensed + 1) / sensed and Ti = (1 - through) / through, cleared of
    # fractions so that an ideal source on either side of the cut (sensed or through of 0) divides by nothing
    return (through - sensed - 1) / (sensed - through)


def _crossing(x, y, level, index):
    """Where y, linear in x, passes level between samples index and index + 1."""
    share = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + share * (x[index + 1] - x[index]), share


def margins(frequency, ratio):
    """Least phase margin over the unity-gain crossings and least gain margin over the -180 degree crossings."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 3 or ratio.shape != frequency.shape:
        raise LoopError("the loop gain needs at least three frequencies, one value at each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))) or np.any(ratio == 0):
        raise LoopError("the loop gain holds a value that is not a finite, non-zero number")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise LoopError("the frequencies must rise from above zero")
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    # above the last point over -20 dB no unity crossing can lie and a gain margin exceeds 20 dB, so the phase
    # need not be followed there
    steps = np.abs(np.diff(phase))[:_followed(gain)]
    if len(steps) and steps.max() > 90:
        at = int(steps.argmax())
        raise LoopError(f"the phase moves by {steps[at]:.0f} degrees between {frequency[at]:.4g} Hz and "
                        f"{frequency[at + 1]:.4g} Hz, too far to follow; the sweep is too coarse there")
    # a negative return ratio at the lowest frequency is positive feedback, so its phase starts at -180, not +180
    phase -= 360 * math.floor((phase[0] + 270) / 360)
    if gain[-1] >= 0:
        raise LoopError(f"the loop gain is still {gain[-1]:.1f} dB at {frequency[-1]:.3g} Hz, the top of the sweep")
    logf = np.log10(frequency)

    phases, unity = [], math.nan
    for index in np.flatnonzero((gain[:-1] >= 0) & (gain[1:] < 0) | (gain[:-1] < 0) & (gain[1:] >= 0)):
        at, share = _crossing(logf, gain, 0.0, index)
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        # a phase lead at a crossing marks a right-half-plane pole in the ratio, which a bode margin cannot judge, so
        # the lead itself is read as a negative phase margin
        if margin > 180:
            margin = 180 - margin
        phases.append(margin)
        if gain[index] >= 0 and math.isnan(unity):
            unity = 10 ** at
    phase_margin = min(phases, default=180.0)

    gains = []
    if phase[0] <= -90:
        gains.append(-gain[0])
    turns = np.floor((phase + 180) / 360)
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360 * max(turns[index], turns[index + 1]) - 180
        _, share = _crossing(logf, phase, level, index)
        gains.append(-(gain[index] + share * (gain[index + 1] - gain[index])))
    # with no phase crossing in the sweep, the margin is taken at its top, where the gain still falls
    gain_margin = min(gains, default=-gain[-1])
    return Margins(phase_margin, gain_margin, unity)


def _singular(frequency, matrices, what):
    condition = np.linalg.cond(matrices)
    bad = np.flatnonzero(~(condition < SINGULAR))
    if len(bad):
        raise LoopError(f"{what} is singular at {frequency[bad[0]]:.4g} Hz (condition number {condition[bad[0]]:.3g})")


def return_matrix(frequency, sensed_by_voltage, through_by_voltage, sensed_by_current, through_by_current):
    """The return-ratio matrix L = B^-1 F of n wires cut together, from the voltages beyond the cuts and the currents
    through them in the n voltage runs and the n current runs, one column a run."""
    # the rest of the circuit is the 2n-port [i_P; i_Q] = [[Ypp, Ypq], [Yqp, Yqq]] [v_P; v_Q], with P the sending
    # sides, Q the receiving sides and A = Ypp + Ypq + Yqp + Yqq, so that the current runs give A^-1
    _singular(frequency, sensed_by_current, "the matrix of voltages beyond the cuts in the current runs, which an ideal "
              "source on a wire makes zero,")
    total = np.linalg.inv(sensed_by_current)
    reverse = through_by_voltage - through_by_current @ total @ sensed_by_voltage
    sending = -total @ sensed_by_voltage - reverse
    receiving = through_by_current @ total - reverse
    forward = total - sending - receiving - reverse

    # the transpose keeps L at zero for a reciprocal network, and B + F = A keeps det(I + L) = det A / det B
    transposed = np.swapaxes(reverse, -1, -2)
    feedback = forward - transposed
    base = sending + receiving + reverse + transposed
    _singular(frequency, base, "B, which is A with Ypq replaced by the transpose of Yqp,")
    return np.linalg.solve(base, feedback)


def loci(matrices):
    """The eigenvalues at each frequency, one column a locus, followed from the lowest frequency by matching each
    point's eigenvalues to the nearest of the point below. The locus largest at the lowest frequency comes first."""
    values = np.linalg.eigvals(matrices)
    count = values.shape[1]
    values[0] = values[0][np.argsort(-np.abs(values[0]), kind="stable")]
    orders = [list(order) for order in itertools.permutations(range(count))]
    for index in range(1, len(values)):
        below, here = values[index - 1], values[index]
        # the distance of log values, so that a locus far below unity is matched as surely as one above it
        size = np.log(np.maximum(np.abs(here), 1e-300))[:, None] - np.log(np.maximum(np.abs(below), 1e-300))[None, :]
        turn = np.angle(here[:, None] * np.conj(below)[None, :])
        distance = np.hypot(size, turn)
        best = min(orders, key=lambda order: sum(distance[order[locus], locus] for locus in range(count)))
        values[index] = here[best]
    return values


def encirclements(frequency, determinant):
    """The net clockwise encirclements of the origin by det(I + L) over the full contour, counted from the change of
    its phase over positive frequencies, which the negative frequencies mirror."""
    if not abs(determinant[-1] - 1) <= NEAR_ONE:
        raise LoopError(f"det(I + L) is {determinant[-1]:.3g} at {frequency[-1]:.3g} Hz, the top of the sweep, not "
                        f"within {NEAR_ONE} of 1, so its encirclements can't be counted")
    phase = np.unwrap(np.angle(determinant))
    steps = np.abs(np.diff(phase))
    if steps.max() > math.pi / 2:
        at = int(steps.argmax())
        raise LoopError(f"the phase of det(I + L) moves by {math.degrees(steps[at]):.0f} degrees between "
                        f"{frequency[at]:.4g} Hz and {frequency[at + 1]:.4g} Hz, too far to follow; the sweep is too "
                        f"coarse there")
    turns = (phase[0] - phase[-1]) / math.pi
    count = round(turns)
    if abs(turns - count) > 0.25:
        raise LoopError(f"det(I + L) lies {math.degrees(abs(turns - count) * math.pi):.0f} degrees off the real axis "
                        f"at {frequency[0]:.3g} Hz, the bottom of the sweep, so its encirclements can't be counted")
    return count


def _negligible(locus):
    return np.abs(locus).max() < NEGLIGIBLE


def judge(frequency, matrices):
    """The margins of each eigen-locus of L and the encirclements of det(I + L) over one sweep."""
    frequency = np.asarray(frequency, dtype=float)
    matrices = np.asarray(matrices, dtype=complex)
    if matrices.ndim != 3 or matrices.shape[0] != len(frequency) or matrices.shape[1] != matrices.shape[2]:
        raise LoopError("the loop gain needs one square matrix at each frequency")
    if not np.all(np.isfinite(matrices)):
        raise LoopError("the loop gain holds a value that is not a finite number")
    tracked = loci(matrices)
    found = []
    for number, locus in enumerate(tracked.T, 1):
        # a locus under -20 dB throughout, such as the zero eigenvalue of two wires that carry one signal, may have
        # only rounding noise for a phase, so its gain margin is read where it is largest, never above the true one
        if _negligible(locus):
            largest = np.abs(locus).max()
            found.append(Margins(180.0, -20 * math.log10(largest) if largest else math.inf, math.nan))
            continue
        try:
            found.append(margins(frequency, locus))
        except LoopError as error:
            place = f"eigen-locus {number}: " if len(tracked.T) > 1 else ""
            raise LoopError(f"{place}{error}") from None
    determinant = np.linalg.det(np.eye(matrices.shape[1]) + matrices)
    return Reading(found, encirclements(frequency, determinant))


def _read_data(path, probes):
    """The frequency and each probe's complex values from a file of wrdata, whose header names the probes."""
    if not path.is_file():
        raise LoopError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    names = lines[0].lower().split() if lines else []
    expected = ["frequency", *[probe.lower() for probe in probes for _ in "ri"]]
    if names != expected:
        raise LoopError(f"{path.name} names the columns {' '.join(names) or 'nothing'}, not {' '.join(expected)}")
    rows = [line for line in lines[1:] if line.strip()]
    if len(rows) < 3:
        raise LoopError(f"{path.name} holds {len(rows)} rows of data, too few for a sweep")
    try:
        data = np.loadtxt(rows, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path.name} is not a table of numbers ({error})") from None
    if data.shape[1] != len(expected):
        raise LoopError(f"{path.name} has {data.shape[1]} columns, not {len(expected)}")
    if not np.all(np.isfinite(data)):
        row = int(np.flatnonzero(~np.all(np.isfinite(data), axis=1))[0])
        raise LoopError(f"{path.name} holds a value that is not a finite number in row {row + 1}")
    return data[:, 0], data[:, 1::2] + 1j * data[:, 2::2]


def _spice(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise LoopError("ngspice is not installed") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    trouble = [line for line in log.splitlines()
               if re.match(r"\s*(Error|ERROR|Fatal)\b|.*simulation\(s\) aborted|.*Timestep too small|Warning : Nodeset on non-existent", line)]
    if done.returncode or trouble:
        raise LoopError(f"ngspice failed in {name}.sp: {(trouble or [f'exit code {done.returncode}'])[0].strip()}")
    return log


def _inlined(path, seen=()):
    path = Path(path)
    if path in seen:
        raise LoopError(f"{path} includes itself")

    def include(match):
        other = path.parent / match[1]
        if not other.is_file():
            raise LoopError(f"{path}: the included file {match[1]} does not exist")
        return _inlined(other, (*seen, path))

    return re.sub(r"""(?im)^\.include\s+['"]?([^'"\s/][^'"\s]*)['"]?\s*$""", include, path.read_text())


def _split(deck):
    text = _inlined(deck)
    blocks = re.findall(r"(?ims)^\.control\s*$(.*?)^\.endc\s*$", text)
    if len(blocks) != 2:
        raise LoopError(f"{deck} needs two .control blocks, the operating points and the injections; it has {len(blocks)}")
    circuit = re.sub(r"(?ims)^\.control\s*$.*?^\.endc\s*$", "", text)
    circuit = re.sub(r"(?im)^\.end\s*$", "", circuit)
    title, _, body = circuit.partition("\n")
    return title, body.strip(), blocks


@dataclass
class Injections:
    """The voltages beyond the cuts and the currents through them of one loop's wires, as matrices at each frequency
    with one row a wire and one column a run: the voltage runs, then the current runs."""
    frequency: np.ndarray
    sensed_by_voltage: np.ndarray
    through_by_voltage: np.ndarray
    sensed_by_current: np.ndarray
    through_by_current: np.ndarray

    def merged(self, other):
        frequency = np.concatenate([self.frequency, other.frequency])
        order = np.unique(frequency, return_index=True)[1]
        parts = [np.concatenate([getattr(self, name), getattr(other, name)])[order]
                 for name in ("sensed_by_voltage", "through_by_voltage", "sensed_by_current", "through_by_current")]
        return Injections(frequency[order], *parts)

    def ratios(self):
        """L at each frequency, an n x n matrix for n wires; one wire takes Tian's ratio, which the matrix equals at
        n = 1."""
        if self.sensed_by_voltage.shape[1] == 1:
            return return_ratio(self.sensed_by_voltage[:, 0, 0], self.through_by_current[:, 0, 0])[:, None, None]
        return return_matrix(self.frequency, self.sensed_by_voltage, self.through_by_voltage, self.sensed_by_current,
                             self.through_by_current)


def _injected(folder, wires, probes, tag):
    """{wire: (frequency, values)} from the files that one injection run wrote, with the values of every probe in
    the voltage run at the wire and then in its current run."""
    found, frequency = {}, None
    for wire in wires:
        runs = []
        for kind in ("voltage", "current"):
            path = folder / f"{wire}_{kind}.txt"
            swept, values = _read_data(path, probes)
            if frequency is None:
                frequency = swept
            if swept.shape != frequency.shape or np.any(swept != frequency):
                raise LoopError(f"{path.name} is swept over other frequencies than {wires[0]}_voltage.txt")
            runs.append(values)
        found[wire] = (frequency, *runs)
    for wire in wires:
        for kind in ("voltage", "current"):
            (folder / f"{wire}_{kind}.txt").rename(folder / f"{wire}_{kind}_{tag}.txt")
    return found


def _gathered(found, wires, tags):
    """The Injections of one loop, whose wires are tags, from the runs of _injected over wires."""
    columns = [wires.index(tag) for tag in tags]
    sensed = [2 * column for column in columns]
    through = [2 * column + 1 for column in columns]
    frequency = found[tags[0]][0]
    voltage = np.stack([found[tag][1] for tag in tags], axis=-1)
    current = np.stack([found[tag][2] for tag in tags], axis=-1)
    return Injections(frequency, voltage[:, sensed], voltage[:, through], current[:, sensed], current[:, through])


def _followed(gain):
    """How many steps of the sweep matter: those up to the last point above -20 dB."""
    above = np.flatnonzero(gain > -20)
    return above[-1] if len(above) else 0


def coarse_band(frequency, ratio):
    """The frequencies between which the ratio moves by more than 20 degrees or 6 dB a step, or None."""
    gain = 20 * np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    steps = _followed(gain)
    jumps = np.flatnonzero((np.abs(np.diff(phase)) > 20) | (np.abs(np.diff(gain)) > 6))
    jumps = jumps[jumps < steps]
    return (frequency[jumps[0]], frequency[jumps[-1] + 1]) if len(jumps) else None


def loop_band(frequency, matrices):
    """The coarse band of any eigen-locus of L or of det(I + L), or None."""
    bands = [coarse_band(frequency, locus) for locus in loci(matrices).T if not _negligible(locus)]
    bands.append(coarse_band(frequency, np.linalg.det(np.eye(matrices.shape[1]) + matrices)))
    bands = [band for band in bands if band]
    return (min(band[0] for band in bands), max(band[1] for band in bands)) if bands else None


def run(deck, loops, cell, named, folder, header, netlist):
    """Both stages of the loop deck in folder; returns {loop: {point: Reading}}."""
    folder = Path(folder)
    if named not in [loop.name for loop in loops]:
        raise LoopError(f"the named loop {named} is not in the loop table")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise LoopError(f"{path} does not exist")
    (folder / "cut.spice").write_text(cut(Path(netlist).read_text(), cell, loops))
    title, circuit, (operating, injections) = _split(deck)
    top = f"{title}\n.include {Path(header).resolve()}\n.include cut.spice\n"
    instance = re.search(rf"(?im)^(x\S*)\s[^\n]*\s{re.escape(cell)}\s*$", circuit)
    if not instance:
        raise LoopError(f"{deck} places no instance of {cell}")
    prefix = instance[1].lower()

    # the operating points come from the netlist as it is, since the cut's sources change the matrix's order and with
    # it where gmin stepping lands; on the cut netlist it reached states far outside the supplies at -40 C, 1.32 V
    _spice(f"{title}\n.include {Path(header).resolve()}\n.include {Path(netlist).resolve()}\n{circuit}\n"
           f".param point=0\n.control\n{operating}\n.endc\n.end\n", folder, "operating")
    # the deck's own nodesets would fight the settled ones, so only these are kept
    plain = re.sub(r"(?im)^\.nodeset\b.*$", "", circuit)
    results = {loop.name: {} for loop in loops}
    for point in POINTS:
        saved = folder / f"operating_{_label(point)}.txt"
        if not saved.is_file():
            raise LoopError(f"the operating-point stage wrote no {saved.name}")
        voltages = check_operating(saved.read_text(), saved.name)
        nodesets = re.sub(r"(?m)^\.ic\b", ".nodeset", saved.read_text())
        for loop in loops:
            for tag, wire in zip(loop.tags(), loop.wires):
                sensed = f"{prefix}.{wire.net.lower()}"
                if sensed not in voltages:
                    raise LoopError(f"{saved.name} gives no voltage for {sensed}, the net of loop {loop.name}")
                nodesets += f".nodeset v({prefix}.loop_{tag}) = {voltages[sensed]!r}\n"

        def inject(chosen, sweep, tag):
            wires = [wire for loop in chosen for wire in loop.tags()]
            probes = []
            for loop in chosen:
                for name, wire in zip(loop.tags(), loop.wires):
                    probes += [f"v({prefix}.{sensed_net(name, wire)})", f"i(v.{prefix}.vloop_{name})"]
            settings = f"set wires = ( {' '.join(wires)} )\nset probes = ( {' '.join(probes)} )\n"
            settings += f"set sweep = ( {sweep} )\n" if sweep else ""
            _spice(f"{top}{plain}\n.param point={point}\n{nodesets}\n.control\n{settings}.endc\n"
                   f".control\n{injections}\n.endc\n.end\n", folder, f"injection_{tag}")
            found = _injected(folder, wires, probes, tag)
            return {loop.name: _gathered(found, wires, loop.tags()) for loop in chosen}

        def checked(name, action):
            try:
                return action()
            except LoopError as error:
                raise LoopError(f"loop {name} at iin = {point} ib: {error}") from None

        swept = inject(loops, "", _label(point))
        # where a resonance moves a locus too fast for the sweep, the band is swept again 16, 160 and 1600 times finer
        for density in (400, 4000, 40000):
            bands = {}
            for name, data in swept.items():
                if band := checked(name, lambda: loop_band(data.frequency, data.ratios())):
                    bands[name] = band
            if not bands:
                break
            low, high = min(band[0] for band in bands.values()), max(band[1] for band in bands.values())
            # a narrow band still gets 20 points
            count = max(density, math.ceil(20 / math.log10(high / low)))
            finer = inject([loop for loop in loops if loop.name in bands], f"dec {count} {low:.9g} {high:.9g}",
                           f"{_label(point)}_{density}")
            for name, data in finer.items():
                swept[name] = swept[name].merged(data)
        for name, data in swept.items():
            results[name][point] = checked(name, lambda: judge(data.frequency, data.ratios()))
    return results


def check_operating(text, name):
    """The node voltages of an operating point, refused where a node lies outside the supplies, which only a failed
    dc solution gives."""
    voltages = {}
    for line in text.splitlines():
        if not line.startswith(".ic"):
            continue
        match = re.fullmatch(r"\.ic\s+v\(([^)\s]+)\)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*", line)
        if not match:
            raise LoopError(f"{name} has a line that is not a node voltage: {line.strip()!r}")
        voltages[match[1]] = float(match[2])
    if "vdd" not in voltages or "vss" not in voltages:
        raise LoopError(f"{name} gives no voltage for vdd and vss")
    low, high = voltages["vss"] - SUPPLY_MARGIN, voltages["vdd"] + SUPPLY_MARGIN
    outside = {node: value for node, value in voltages.items() if not low <= value <= high}
    if outside:
        node, value = max(outside.items(), key=lambda item: max(low - item[1], item[1] - high))
        raise LoopError(f"{name} holds v({node}) = {value:.6g} V, more than {SUPPLY_MARGIN} V outside the supplies, "
                        f"and {len(outside)} nodes in all; the dc solution is not valid")
    return voltages


def _label(point):
    return {-3: "negative", 0: "zero", 3: "positive"}[point]


def report(results, named):
    lines = []
    for name, points in results.items():
        lines.append(f"phase_margin_{name}_deg = {min(reading.phase_deg for reading in points.values()):.4g}")
        lines.append(f"gain_margin_{name}_db = {min(reading.gain_db for reading in points.values()):.4g}")
    every = [reading for points in results.values() for reading in points.values()]
    lines.append(f"phase_margin_deg = {min(reading.phase_deg for reading in every):.4g}")
    lines.append(f"gain_margin_db = {min(reading.gain_db for reading in every):.4g}")
    unity = results[named][0].unity_hz
    if math.isnan(unity):
        raise LoopError(f"loop {named} has no unity-gain crossing at iin = 0, so its unity-gain frequency is undefined")
    lines.append(f"unity_gain_hz = {unity:.6g}")
    lines.append(f"nyquist_encirclements = {max(abs(reading.encirclements) for reading in every)}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m laidgauss.loop")
    parser.add_argument("deck")
    parser.add_argument("loops")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--named", required=True,
                        help="the loop whose unity-gain frequency at iin = 0 is printed, of its first eigen-locus if it "
                             "has more than one wire")
    arguments = parser.parse_args(argv)
    try:
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise LoopError(f"{', '.join(missing)} is not set; signoff sets them for a command bench")
        results = run(arguments.deck, read_loops(arguments.loops), arguments.cell, arguments.named,
                      os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        print(report(results, arguments.named))
    except LoopError as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
